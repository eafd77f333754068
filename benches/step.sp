* step (view: the analog core, PH from a bench source): a 160 mV clamp step (0.42 V to 0.58 V on both V_clamp paths, 1 us edge) with no cell current
* PH (rig_core) toggles from 5 us on. The reading (OUT - VMID) is averaged over 2 whole chopper periods
* before the step (15-35 us; the step starts at 35 us) and over 2 whole periods once the channel has
* recovered (155-175 us; the headstage saturates while the 20 pF electrode charges through R_f);
* shift_pa = |after - before|/25 MOhm. step_drift_pa compares the last two 2-period windows (135-155 and
* 155-175 us): a settled reading moves little between them. pa_duty_before and pa_duty_after: PA's duty
* over the two read windows (about 0.5 while chopping).
.include cells/channel.spice
.include benches/rig.spice
.param vpo=0 chop=1 phb=0 rst0=0
vsup sup 0 {vdd}
rsup sup vdd 1
vcl  vcl 0 pwl(0 0.42 35u 0.42 36u 0.58)
xr   in out vmid vcl bath vdd rig_core
.control
set num_threads=1
set filetype=ascii
save v(out) v(vmid) v(xr.xch.hs) v(vcl) v(xr.xch.xloops.pa) v(vdd)
tran 50n 175u
let rd = v(out) - v(vmid)
let hs = v(xr.xch.hs)
let vclamp = v(vcl)
write step.raw rd hs vclamp
let pah = v(xr.xch.xloops.pa) gt 0.5*v(vdd)
meas tran before avg rd from=15u to=35u
meas tran late avg rd from=135u to=155u
meas tran after avg rd from=155u to=175u
meas tran pa_duty_before avg pah from=15u to=35u
meas tran pa_duty_after avg pah from=155u to=175u
let shift_pa = abs(after - before)/25e6*1e12
let step_drift_pa = abs(after - late)/25e6*1e12
echo "shift_pa = $&shift_pa"
echo "step_drift_pa = $&step_drift_pa"
echo "pa_duty_before = $&pa_duty_before"
echo "pa_duty_after = $&pa_duty_after"
meas tran hs_max max v(xr.xch.hs) from=35u to=175u
.endc
.end
