* offset (view: the analog core, PH from a bench source): residual offset of the chopped path referred to the input current, and the headstage offset
* No cell and no input current. The headstage offset (HS - VCLAMP_S at the operating point) is nulled with
* the pipette offset: VCLAMP is moved by minus it (vpo) in the same mismatch sample, twice, so that HS
* equals VCLAMP_S. PH (rig_core) starts toggling at 5 us, so chopping starts at once from the operating
* point; the channel chops for one whole period (5-15 us) and is read over the next 2 whole periods
* (15-35 us): res_pa = (OUT - VMID)/25 MOhm. A window that starts half a period after the first swap gave
* the same figure as later windows to 0.004 pA (the design review of the landed logic, RL-8), so one period
* is more than the settling needs.
* res45_pa: the same with PH's phase-B halves 1 ns longer than its phase-A halves (skew), the most that the
* interface bench's row ph_imbalance allows chop_ctrl's PH with a 45 % CLK_CHOP (PH toggles on rising edges
* only, so a clock's duty reaches the phases only through such an imbalance).
* ripple_mv (the design review, RV-5): OUT - VMID peak to peak over the same two read periods, unfiltered
* (what an ADC sampling OUT without a filter would see), from the first run.
* pa_duty, pa_duty45: PA's duty over each read window (about 0.5 less the dead time while chopping); a
* stuck phase fails the rows on them in its own sample.
.include cells/channel.spice
.include benches/rig.spice
.param vpo=0 chop=1 phb=0 rst0=0 sk=0
vsup sup 0 {vdd}
rsup sup vdd 1
vcl  vcl 0 {vclamp}
xr   in out vmid vcl bath vdd rig_core skew={sk}
.control
set num_threads=1
save v(out) v(vmid) v(xr.xch.hs) v(xr.vclamps) v(xr.xch.xloops.pa) v(vdd)
op
let hs_off = v(xr.xch.hs) - v(xr.vclamps)
let hs_offset_mv = hs_off*1e3
echo "hs_offset_mv = $&hs_offset_mv"
set first = "$&hs_off"
alterparam vpo = $&hs_off
reset
op
let vpo2 = ($first) + v(xr.xch.hs) - v(xr.vclamps)
let null_uv = (v(xr.xch.hs) - v(xr.vclamps))*1e6
echo "null_first_uv = $&null_uv"
alterparam vpo = $&vpo2
reset
tran 50n 35u
let rd = v(out) - v(vmid)
let pah = v(xr.xch.xloops.pa) gt 0.5*v(vdd)
meas tran read50 avg rd from=15u to=35u
meas tran pa_duty avg pah from=15u to=35u
let res_pa = read50/25e6*1e12
echo "res_pa = $&res_pa"
echo "pa_duty = $&pa_duty"
meas tran rdmax max rd from=15u to=35u
meas tran rdmin min rd from=15u to=35u
let ripple_mv = (rdmax - rdmin)*1e3
echo "ripple_mv = $&ripple_mv"
* OUT - VMID over the run, for the datasheet's ripple curve (doc/plots.py)
write ripple.raw rd
alterparam sk = 1n
reset
tran 50n 35u
let rd = v(out) - v(vmid)
let pah = v(xr.xch.xloops.pa) gt 0.5*v(vdd)
meas tran read45 avg rd from=15u to=35u
meas tran pa_duty45 avg pah from=15u to=35u
let res45_pa = read45/25e6*1e12
echo "res45_pa = $&res45_pa"
echo "pa_duty45 = $&pa_duty45"
.endc
.end
