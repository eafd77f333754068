* powerup: from the supply's rise to a settled reading, RST_N high from the start, choppers held
* The supply ramps from 0 to {vdd} in 10 us (through 1 Ohm); RST_N is high from the start and CHOP_EN low,
* CLK_CHOP held low (phase A held: a continuous circuit, so the run is cheap). No cell and no input current.
* Sources as the rig's (benches/rig.spice) but with the clock held: V_clamp into VCLAMP and VCLAMP_S through
* 100 Ohm each, the bath at 0.5 V through 100 Ohm, 20 pF from IN to the bath, CLK_CHOP at 0 V through 50 Ohm,
* RST_N at {vdd} through 1 kOhm, CHOP_EN at 0 V through 1 kOhm, OUT loaded with 10 pF.
* The reading (OUT - VMID) is compared with its final value, the mean over the last 100 us of a 40 ms run
* (about 3.3 time constants of the tail filter at slow_cold, its slowest corner, ~12 ms).
* powerup_us: time from VDD reaching 1.62 V until the reading stays within 5 pA (125 uV at OUT) of that
*   value. "VDD reaching 1.62 V" is the source side crossing 1.619 V (at slow_cold 1.62 V is the final value
*   itself). The filter on the headstage tail's gate is bypassed until the bias block raises FEN; its memory,
*   left from the bypass's release, decays with the filter's time constant.
* powerup_drift_pa: the change of the reading from the window 33.9-34 ms to the last one (6 ms, about half
*   the filter's slowest time constant, apart), which shows that the value called final has settled; above
*   0.1 pA it makes powerup_us a failing value (99999).
* fen_us: time from VDD reaching 1.62 V until FEN rises (bypass released).
* in_dev_mv: the electrode's largest departure from V_clamp from then on (what a patched cell would see).
* The same follows for a 1 ms ramp, run to 60 ms (final window 59.9-60 ms, drift window 53.9-54 ms):
* powerup_slow_us, fen_slow_us, in_dev_slow_mv, powerup_slow_drift_pa. These are reported, with no limit:
* the bias block's ready timer runs from the core's start, so on a slow ramp FEN rises (and the input clamp
* lets go) before the supply is final, and the bias current still moves with the supply afterwards.
.include cells/channel.spice
.param tramp=10u
vsup sup 0 pwl(0 0 {tramp} {vdd})
rsup sup vdd 1
vcl  vcl 0 {vclamp}
rcl  vcl vclamp 100
rcls vcl vclamps 100
vbath bath0 0 0.5
rbath bath0 bath 100
cel  in bath 20p
vclk clk0 0 0
rclk clk0 clk 50
vrst rst0 0 {vdd}
rrst rst0 rstn 1k
ven  en0 0 0
ren  en0 chopen 1k
cout out 0 10p
vtst tst0 0 0
rtst tst0 test 1k
rtstb tst0 testb 1k
cval valid 0 1p
xch  in vclamp vclamps clk rstn chopen test testb out valid vmid vdd 0 channel
.control
set num_threads=1
save v(out) v(vmid) v(vcl) v(sup) v(vdd) v(xch.xcore.fen) v(xch.hs) v(in) v(xch.xcore.pbhs) v(xch.xcore.pbfhs)
tran 0.1u 40m 0 5u
let rd = v(out) - v(vmid)
meas tran rfin avg rd from=39.9m to=40m
meas tran rlate avg rd from=33.9m to=34m
meas tran t162 when v(sup)=1.619 rise=1
let fv = (v(xch.xcore.fen) gt 0.5*v(vdd))*(v(vdd) gt 1.0)
let tfen = vecmin(time + 1 - fv)
let fen_us = (tfen - t162)*1e6
let indev = abs(v(in) - v(vcl))*(time gt t162)
let in_dev_mv = vecmax(indev)*1e3
let bad = abs(rd - rfin) gt 125e-6
let tlast = vecmax(time*bad)
let powerup_us = (tlast - t162)*1e6
let powerup_drift_pa = abs(rfin - rlate)/25e6*1e12
if powerup_drift_pa gt 0.1
  let powerup_us = 99999
end
echo "fen_us = $&fen_us"
echo "powerup_drift_pa = $&powerup_drift_pa"
echo "in_dev_mv = $&in_dev_mv"
echo "powerup_us = $&powerup_us"
set filetype=ascii
write powerup.raw rd v(vdd) v(xch.xcore.fen) v(xch.hs) v(in) v(xch.xcore.pbhs) v(xch.xcore.pbfhs)
* the 1 ms ramp
alterparam tramp=1m
reset
tran 0.1u 60m 0 5u
let rd = v(out) - v(vmid)
meas tran rfin_s avg rd from=59.9m to=60m
meas tran rlate_s avg rd from=53.9m to=54m
meas tran t162_s when v(sup)=1.619 rise=1
let fv = (v(xch.xcore.fen) gt 0.5*v(vdd))*(v(vdd) gt 1.0)
let tfen = vecmin(time + 1 - fv)
let fen_slow_us = (tfen - t162_s)*1e6
let indev = abs(v(in) - v(vcl))*(time gt t162_s)
let in_dev_slow_mv = vecmax(indev)*1e3
let bad = abs(rd - rfin_s) gt 125e-6
let tlast = vecmax(time*bad)
let powerup_slow_us = (tlast - t162_s)*1e6
let powerup_slow_drift_pa = abs(rfin_s - rlate_s)/25e6*1e12
if powerup_slow_drift_pa gt 0.1
  let powerup_slow_us = 99999
end
echo "fen_slow_us = $&fen_slow_us"
echo "powerup_slow_drift_pa = $&powerup_slow_drift_pa"
echo "in_dev_slow_mv = $&in_dev_slow_mv"
echo "powerup_slow_us = $&powerup_slow_us"
.endc
.end
