* stepmem: the memory that the tail filter (hs_tailf) leaves after a 160 mV clamp step, choppers held
* The clamp step of the step bench (0.42 V to 0.58 V on both V_clamp paths, 1 us edge at 42 us, no cell
* current), with CHOP_EN low and CLK_CHOP held low (phase A held; a continuous circuit, so the run can be
* long and cheap), for 40 ms: about 3.3 filter time constants at slow_cold (the longest, ~12 ms) and 8 and
* 13 at tt and fast_hot. The step lifts TAIL by 0.16 V; the tail devices' C_gd kicks the filtered gate PBF,
* the kick decays with the filter's time constant, and while it decays TAIL drifts and the pair's gate
* capacitance turns the drift into a current into IN.
* Sources as the rig's (benches/rig.spice) but with the clock held: V_clamp into VCLAMP and VCLAMP_S through
* 100 Ohm each, the bath at 0.5 V through 100 Ohm, 20 pF from IN to the bath, CLK_CHOP at 0 V through
* 50 Ohm, RST_N high through 1 kOhm (the filter engaged from the operating point), CHOP_EN low through
* 1 kOhm, OUT loaded with 10 pF.
* Figures (reading = OUT - VMID, each window 100 us):
*   step_mem_pa    |reading over 162-182 us (the step row's read window) - reading over 39.9-40 ms| / 25 MOhm:
*                  the part of the clamp_step row's reading that is filter memory still decaying
*   step_late_pa   |reading over 33.9-34 ms - reading over 39.9-40 ms| / 25 MOhm, windows 6 ms apart (about
*                  half the longest time constant): the final window has settled; step_mem_pa is made a
*                  failing value (999) if this exceeds 0.1 pA
*   mem_N_pa       reading at N ms after the step less the final reading, to show the decay (notes)
.include cells/channel.spice
vsup sup 0 {vdd}
rsup sup vdd 1
vcl  vcl 0 pwl(0 0.42 42u 0.42 43u 0.58)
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
* choppers held in phase A: with CLK_CHOP still, chop_ctrl's registers keep the state of the operating
* point, which RST_N high leaves undefined, so chopdrv's EN (DEN, from chop_ctrl) is pulled low through
* 10 Ohm, which overrides the cell driving it
vden den0 0 0
rden den0 xch.xcore.den 10
.control
set num_threads=1
save v(out) v(vmid) v(xch.xcore.pbhs) v(xch.xcore.pbfhs)
tran 1u 40m 0 5u
let rd = v(out) - v(vmid)
meas tran r_before avg rd from=22u to=42u
meas tran r_row avg rd from=162u to=182u
meas tran r_1ms avg rd from=1.0m to=1.1m
meas tran r_3ms avg rd from=3.0m to=3.1m
meas tran r_10ms avg rd from=10.0m to=10.1m
meas tran r_20ms avg rd from=20.0m to=20.1m
meas tran r_late avg rd from=33.9m to=34m
meas tran r_fin avg rd from=39.9m to=40m
meas tran kick_pbf find v(xch.xcore.pbfhs) at=182u
meas tran pb_row find v(xch.xcore.pbhs) at=182u
meas tran pbf_pre find v(xch.xcore.pbfhs) at=40u
meas tran pb_pre find v(xch.xcore.pbhs) at=40u
let kick_uv = ((kick_pbf - pb_row) - (pbf_pre - pb_pre))*1e6
let step_mem_pa = abs(r_row - r_fin)/25e6*1e12
let step_late_pa = abs(r_late - r_fin)/25e6*1e12
let mem_1_pa = (r_1ms - r_fin)/25e6*1e12
let mem_3_pa = (r_3ms - r_fin)/25e6*1e12
let mem_10_pa = (r_10ms - r_fin)/25e6*1e12
let mem_20_pa = (r_20ms - r_fin)/25e6*1e12
let step_shift_held_pa = (r_fin - r_before)/25e6*1e12
if step_late_pa gt 0.1
  let step_mem_pa = 999
end
echo "kick_uv = $&kick_uv"
echo "mem_1_pa = $&mem_1_pa"
echo "mem_3_pa = $&mem_3_pa"
echo "mem_10_pa = $&mem_10_pa"
echo "mem_20_pa = $&mem_20_pa"
echo "step_shift_held_pa = $&step_shift_held_pa"
echo "step_late_pa = $&step_late_pa"
echo "step_mem_pa = $&step_mem_pa"
set filetype=ascii
write stepmem.raw rd v(xch.xcore.pbhs) v(xch.xcore.pbfhs)
.endc
.end
