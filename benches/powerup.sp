* powerup: from the supply's rise to a settled reading, RST_N high from the start, choppers held
* The supply ramps from 0 to {vdd} in 10 us (through the rig's 1 Ohm); RST_N is high from the start
* (rst0 = 1) and CHOP_EN low (chop = 0: phase A held, so the run is continuous and cheap). No cell and no
* input current. The reading (OUT - VMID) is compared with its final value, the mean over the last 100 us
* of a 3 ms run; powerup_us = time from VDD reaching 1.62 V until the reading stays within 5 pA
* (125 uV at OUT) of that value. The filter on the headstage tail's gate is bypassed until the bias
* block raises FEN; its memory, left from the bypass's release, decays with the filter's time constant.
* powerup_drift_pa: the change of the reading from the window 2.8-2.9 ms to the last window, which shows
* that the value called final has settled (a check that can't hold makes powerup_us fail).
* fen_us: time from VDD reaching 1.62 V until FEN rises (bypass released).
.include cells/channel.spice
.include benches/rig.spice
.param vpo=0 duty=0.5 chop=0 rst0=1
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 1
vcl  vcl 0 {vclamp}
xr   in out vmid vcl bath vdd rig
.control
set num_threads=1
save v(out) v(vmid) v(vdd) v(xr.xch.xcore.fen) v(xr.xch.hs) v(in) v(xr.xch.xcore.pbhs) v(xr.xch.xcore.pbfhs)
tran 0.1u 3m 0 1u
let rd = v(out) - v(vmid)
meas tran rfin avg rd from=2.9m to=3m
meas tran rlate avg rd from=2.8m to=2.9m
meas tran t162 when v(vdd)=1.62 rise=1
let fv = (v(xr.xch.xcore.fen) gt 0.5*v(vdd))*(v(vdd) gt 1.0)
let tfen = vecmin(time + 1 - fv)
let fen_us = (tfen - t162)*1e6
let bad = abs(rd - rfin) gt 125e-6
let tlast = vecmax(time*bad)
let powerup_us = (tlast - t162)*1e6
let powerup_drift_pa = abs(rfin - rlate)/25e6*1e12
if powerup_drift_pa gt 1
  let powerup_us = 99999
end
echo "fen_us = $&fen_us"
echo "powerup_drift_pa = $&powerup_drift_pa"
echo "powerup_us = $&powerup_us"
set filetype=ascii
write powerup.raw rd v(vdd) v(xr.xch.xcore.fen) v(xr.xch.hs) v(in) v(xr.xch.xcore.pbhs) v(xr.xch.xcore.pbfhs)
.endc
.end
