* ocslope (view: the analog core, PH from a bench source): the residual offset against OC's resting level (the design review, RV-7), no cell
* The bias block's IB_BUF current is stepped by +-5 % (a bench current into that net, 0.25 uA either way),
* which moves outbuf's V_SG and so OC's resting level against x, the folded cascode's mirror-diode node.
* For each step the channel chops for one period from the operating point and is read over the next 2 whole
* periods (10 us each), as the offset bench: res_pa = mean(OUT - VMID)/25 MOhm and dxoc_mv = mean(V(x) - V(OC)). The figure is
* oc_slope_pa_per_mv, the change of res_pa over the change of V(x) - V(OC) between the +5 % and -5 % runs:
* the held offset (OC - x) / (stage-1 gain) plus whatever the choppers add to it. pa_duty: PA's duty over the
* plain run's read window (about 0.5 while chopping). It reads the cell's inner
* net x by name (labelled once the cell is drawn).
.include cells/channel.spice
.include benches/rig.spice
.param vpo=0 chop=1 phb=0 rst0=0 dib=0
vsup sup 0 {vdd}
rsup sup vdd 1
vcl  vcl 0 {vclamp}
xr   in out vmid vcl bath vdd rig_core
* the step: a current into IB_BUF (0 in the plain run)
ibstep 0 xr.xch.xloops.ibbuf dc {dib}
.control
set num_threads=1
save v(out) v(vmid) v(xr.xch.xloops.xcfia.x) v(xr.xch.xloops.oc) v(xr.xch.xloops.pa) v(vdd)
alterparam dib = 0
reset
tran 50n 35u
let rd = v(out) - v(vmid)
let dx = v(xr.xch.xloops.xcfia.x) - v(xr.xch.xloops.oc)
meas tran rdm avg rd from=15u to=35u
meas tran dxm avg dx from=15u to=35u
let pah = v(xr.xch.xloops.pa) gt 0.5*v(vdd)
meas tran pa_duty avg pah from=15u to=35u
echo "pa_duty = $&pa_duty"
let r = rdm/25e6*1e12
let d = dxm*1e3
set rz = "$&r"
set dz = "$&d"
alterparam dib = 0.25u
reset
tran 50n 35u
let rd = v(out) - v(vmid)
let dx = v(xr.xch.xloops.xcfia.x) - v(xr.xch.xloops.oc)
meas tran rdm avg rd from=15u to=35u
meas tran dxm avg dx from=15u to=35u
let r = rdm/25e6*1e12
let d = dxm*1e3
set ru = "$&r"
set du = "$&d"
alterparam dib = -0.25u
reset
tran 50n 35u
let rd = v(out) - v(vmid)
let dx = v(xr.xch.xloops.xcfia.x) - v(xr.xch.xloops.oc)
meas tran rdm avg rd from=15u to=35u
meas tran dxm avg dx from=15u to=35u
let r = rdm/25e6*1e12
let d = dxm*1e3
set rd = "$&r"
set dd = "$&d"
let res0_pa = $rz
let dxoc0_mv = $dz
let res_up_pa = $ru
let res_dn_pa = $rd
let dxoc_up_mv = $du
let dxoc_dn_mv = $dd
let oc_slope_pa_per_mv = ($ru - $rd)/($du - $dd)
echo "res0_pa = $&res0_pa"
echo "res_up_pa = $&res_up_pa"
echo "res_dn_pa = $&res_dn_pa"
echo "dxoc0_mv = $&dxoc0_mv"
echo "dxoc_up_mv = $&dxoc_up_mv"
echo "dxoc_dn_mv = $&dxoc_dn_mv"
echo "oc_slope_pa_per_mv = $&oc_slope_pa_per_mv"
.endc
.end
