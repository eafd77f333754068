* powerup (view: the whole channel, chop_ctrl as its hd cells, CLK_CHOP held): from the supply's rise to a settled reading
* The datasheet's power-up sequence: RST_N is held low until the supply is final, then released. While RST_N
* is low chop_ctrl holds PH low (phase A) whatever CLK_CHOP does, and the bias block's FEN holds the
* headstage tail filter's bypass; VALID rises only after N_VALID = 32 whole PH periods of running counted
* from RST_N's release (the 66th rising CLK_CHOP edge, 325 us after the first: the logic bench checks it on
* the RTL and on the gate netlist; a transistor run of chop_ctrl at tt put it 326.0 us after the release).
* So the reading must have settled within 320 us of RST_N's release. CLK_CHOP is held low here, so the
* choppers stay in phase A and the circuit is continuous and cheap to run for tens of ms: the reading's
* settling after RST_N is the analog blocks' (bias, ready timer, tail filter, headstage), which chopping
* does not change; the chopped start (PH's first toggle, one to two periods) is the clamp and interface
* benches'. No cell and no input current. Sources as the rig's (benches/rig.spice) with the clock held:
* V_clamp into VCLAMP and VCLAMP_S through 100 Ohm each, the bath at 0.5 V through 100 Ohm, 20 pF from IN to
* the bath, CLK_CHOP at 0 V through 50 Ohm, RST_N through 1 kOhm, CHOP_EN high through 1 kOhm, TEST and
* TEST_B low through 1 kOhm, OUT loaded with 10 pF, VALID with 1 pF.
* Three runs, the reading (OUT - VMID) compared with its final value (the mean over the last 100 us):
*   1. the allowed sequence, 10 us ramp, RST_N released 10 us after the supply is final, run to 40 ms:
*      powerup_us = time from RST_N's release until the reading stays within 5 pA (125 uV at OUT) of its
*      final value; powerup_drift_pa = the change from the window 33.9-34 ms to the last one (6 ms apart,
*      about half the tail filter's slowest time constant, ~12 ms at slow_cold): above 0.1 pA it makes
*      powerup_us a failing value (99999); fen_us = FEN's rise after RST_N's release; in_dev_mv = the
*      electrode's largest departure from V_clamp after RST_N's release.
*   2. the allowed sequence, 1 ms ramp, RST_N released 10 us after the supply is final, run to 41 ms:
*      powerup_slow_us, powerup_slow_drift_pa (windows 34.9-35 ms and 40.9-41 ms), fen_slow_us,
*      in_dev_slow_mv, the same from RST_N's release.
*   3. outside the sequence, reported only: 1 ms ramp with RST_N high from the start, run to 2 ms.
*      out_err_pa = the reading's departure from run 2's final value (the same circuit and supply, both
*      runs end with RST_N high) over 1.32-1.33 ms, 320 us after the supply is final, where a VALID counted
*      from an early reset release could already be high; out_in_dev_mv = the electrode's largest departure
*      from V_clamp after the supply is final.
.include cells/channel.spice
.param tramp=10u trst=20u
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
vrst rst0 0 pwl(0 0 {trst} 0 {trst+10n} {vdd})
rrst rst0 rstn 1k
ven  en0 0 {vdd}
ren  en0 chopen 1k
cout out 0 10p
vtst tst0 0 0
rtst tst0 test 1k
rtstb tst0 testb 1k
cval valid 0 1p
xch  in vclamp vclamps clk rstn chopen test testb out valid vmid vdd 0 channel
.control
set num_threads=1
save v(out) v(vmid) v(vcl) v(sup) v(vdd) v(rst0) v(xch.xcore.xloops.fen) v(xch.xcore.hs) v(in)
* ---- 1. the allowed sequence, 10 us ramp
tran 0.1u 40m 0 5u
let rd = v(out) - v(vmid)
meas tran rfin avg rd from=39.9m to=40m
meas tran rlate avg rd from=33.9m to=34m
let half = v(vdd)[length(v(vdd))-1]/2
meas tran trel when v(rst0)=$&half rise=1
let fv = (v(xch.xcore.xloops.fen) gt 0.5*v(vdd))*(time gt trel)
let tfen = vecmin(time + 1 - fv)
let fen_us = (tfen - trel)*1e6
let indev = abs(v(in) - v(vcl))*(time gt trel)
let in_dev_mv = vecmax(indev)*1e3
let bad = abs(rd - rfin) gt 125e-6
let tlast = vecmax(time*bad)
let powerup_us = (tlast - trel)*1e6
let powerup_drift_pa = abs(rfin - rlate)/25e6*1e12
if powerup_drift_pa gt 0.1
  let powerup_us = 99999
end
echo "fen_us = $&fen_us"
echo "powerup_drift_pa = $&powerup_drift_pa"
echo "in_dev_mv = $&in_dev_mv"
echo "powerup_us = $&powerup_us"
set filetype=ascii
write powerup.raw rd v(vdd) v(xch.xcore.xloops.fen) v(xch.xcore.hs) v(in)
* ---- 2. the allowed sequence, 1 ms ramp
alterparam tramp=1m
alterparam trst=1.01m
reset
tran 0.1u 41m 0 5u
let rd = v(out) - v(vmid)
meas tran rfin_s avg rd from=40.9m to=41m
meas tran rlate_s avg rd from=34.9m to=35m
let half = v(vdd)[length(v(vdd))-1]/2
meas tran trel_s when v(rst0)=$&half rise=1
let fv = (v(xch.xcore.xloops.fen) gt 0.5*v(vdd))*(time gt trel_s)
let tfen = vecmin(time + 1 - fv)
let fen_slow_us = (tfen - trel_s)*1e6
let indev = abs(v(in) - v(vcl))*(time gt trel_s)
let in_dev_slow_mv = vecmax(indev)*1e3
let bad = abs(rd - rfin_s) gt 125e-6
let tlast = vecmax(time*bad)
let powerup_slow_us = (tlast - trel_s)*1e6
let powerup_slow_drift_pa = abs(rfin_s - rlate_s)/25e6*1e12
if powerup_slow_drift_pa gt 0.1
  let powerup_slow_us = 99999
end
echo "fen_slow_us = $&fen_slow_us"
echo "powerup_slow_drift_pa = $&powerup_slow_drift_pa"
echo "in_dev_slow_mv = $&in_dev_slow_mv"
echo "powerup_slow_us = $&powerup_slow_us"
set rfs = "$&rfin_s"
* ---- 3. outside the sequence: RST_N high from the start, 1 ms ramp (reported)
alterparam trst=0
reset
tran 0.1u 2m 0 5u
let rd = v(out) - v(vmid)
meas tran rout avg rd from=1.32m to=1.33m
let out_err_pa = (rout - ($rfs))/25e6*1e12
let indev = abs(v(in) - v(vcl))*(time gt 1m)
let out_in_dev_mv = vecmax(indev)*1e3
echo "out_err_pa = $&out_err_pa"
echo "out_in_dev_mv = $&out_in_dev_mv"
.endc
.end
