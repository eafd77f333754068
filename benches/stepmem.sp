* stepmem (view: the analog core, PH held low by a bench source): the memory that the tail filter (hs_tailf) leaves after a 160 mV clamp step, choppers held
* The clamp step of the step bench (0.42 V to 0.58 V on both V_clamp paths, 1 us edge at 35 us, no cell
* current), with PH held low (phase A held; a continuous circuit, so the run can be
* long and cheap), for 40 ms: about 3.3 filter time constants at slow_cold (the longest, ~12 ms) and 8 and
* 13 at tt and fast_hot. The step lifts TAIL by 0.16 V; the tail devices' C_gd kicks the filtered gate PBF,
* the kick decays with the filter's time constant, and while it decays TAIL drifts and the pair's gate
* capacitance turns the drift into a current into IN.
* Sources as rig_core's (benches/rig.spice) with PH held low: V_clamp into VCLAMP and VCLAMP_S through
* 100 Ohm each, the bath at 0.5 V through 100 Ohm, 20 pF from IN to the bath, RST_N high through 1 kOhm (the
* filter engaged from the operating point), OUT loaded with 10 pF.
* Figures (reading = OUT - VMID, each window 100 us):
*   step_mem_pa    |reading over 155-175 us (the step row's read window) - reading over 39.9-40 ms| / 25 MOhm:
*                  the part of the clamp_step row's reading that is filter memory still decaying
*   step_late_pa   |reading over 33.9-34 ms - reading over 39.9-40 ms| / 25 MOhm, windows 6 ms apart (about
*                  half the longest time constant): the final window has settled; step_mem_pa is made a
*                  failing value (999) if this exceeds 0.1 pA
*   mem_N_pa       reading at N ms after the step less the final reading, to show the decay (notes)
.include cells/channel.spice
.include benches/rig.spice
.param vpo=0 chop=0 phb=0 rst0=1
vsup sup 0 {vdd}
rsup sup vdd 1
vcl  vcl 0 pwl(0 0.42 35u 0.42 36u 0.58)
xr   in out vmid vcl bath vdd rig_core
.control
set num_threads=1
save v(out) v(vmid) v(xr.xch.xloops.pbhs) v(xr.xch.xloops.pbfhs)
tran 1u 40m 0 5u
let rd = v(out) - v(vmid)
meas tran r_before avg rd from=15u to=35u
meas tran r_row avg rd from=155u to=175u
meas tran r_1ms avg rd from=1.0m to=1.1m
meas tran r_3ms avg rd from=3.0m to=3.1m
meas tran r_10ms avg rd from=10.0m to=10.1m
meas tran r_20ms avg rd from=20.0m to=20.1m
meas tran r_late avg rd from=33.9m to=34m
meas tran r_fin avg rd from=39.9m to=40m
meas tran kick_pbf find v(xr.xch.xloops.pbfhs) at=175u
meas tran pb_row find v(xr.xch.xloops.pbhs) at=175u
meas tran pbf_pre find v(xr.xch.xloops.pbfhs) at=33u
meas tran pb_pre find v(xr.xch.xloops.pbhs) at=33u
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
write stepmem.raw rd v(xr.xch.xloops.pbhs) v(xr.xch.xloops.pbfhs)
.endc
.end
