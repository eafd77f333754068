* offset: residual offset of the chopped path referred to the input current, and the headstage offset
* No cell and no input current. The headstage offset (HS - VCLAMP_S at the operating point) is nulled with
* the pipette offset: VCLAMP is moved by minus it (vpo) in the same mismatch sample, twice, so that HS
* equals VCLAMP_S. The channel then chops for 2 periods and is read over the next 2 whole periods
* (10 us each): res_pa = (OUT - VMID)/25 MOhm. The same follows with CLK_CHOP at 45 % duty (res45_pa).
* ripple_mv (the design review, RV-5): OUT - VMID peak to peak over the same two read periods, unfiltered
* (what an ADC sampling OUT without a filter would see), from the 50 % duty run.
.include cells/channel.spice
.include benches/rig.spice
.param vpo=0 duty=0.5 chop=1 rst0=0
vsup sup 0 {vdd}
rsup sup vdd 1
vcl  vcl 0 {vclamp}
xr   in out vmid vcl bath vdd rig
.control
set num_threads=1
save v(out) v(vmid) v(xr.xch.hs) v(xr.vclamps)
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
tran 50n 42u
let rd = v(out) - v(vmid)
meas tran read50 avg rd from=22u to=42u
let res_pa = read50/25e6*1e12
echo "res_pa = $&res_pa"
meas tran rdmax max rd from=22u to=42u
meas tran rdmin min rd from=22u to=42u
let ripple_mv = (rdmax - rdmin)*1e3
echo "ripple_mv = $&ripple_mv"
* OUT - VMID over the run, for the datasheet's ripple curve (docs/plots.py)
write ripple.raw rd
alterparam duty = 0.45
reset
tran 50n 42u
let rd = v(out) - v(vmid)
meas tran read45 avg rd from=22u to=42u
let res45_pa = read45/25e6*1e12
echo "res45_pa = $&res45_pa"
.endc
.end
