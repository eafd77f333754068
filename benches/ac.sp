* ac: -3 dB bandwidth of the transimpedance, 20 pF electrode, no cell, choppers held in phase A
.include cells/channel.spice
.include benches/rig.spice
.param vpo=0 duty=0.5 chop=0 rst0=1
vsup sup 0 {vdd}
rsup sup vdd 1
vcl  vcl 0 {vclamp}
xr   in out vmid vcl bath vdd rig
* the input: I_M drawn out of IN
iin  in 0 dc 0 ac 1
* phase A held: chop_ctrl's registers have no defined state in an operating point with RST_N high, so
* chopdrv's EN (DEN, from chop_ctrl) is pulled low through 10 Ohm, which overrides the cell driving it
vden den0 0 0
rden den0 xr.xch.xcore.den 10
.control
set num_threads=1
ac dec 40 10 1meg
let tz = abs(v(out) - v(vmid))
wrdata ac_tz.txt tz
let tz_lf_mohm = tz[0]/1e6
echo "tz_lf_mohm = $&tz_lf_mohm"
let edge = tz[0]/sqrt(2)
meas ac f3db when tz=$&edge fall=1
let bw_khz = f3db/1e3
echo "bw_khz = $&bw_khz"
.endc
.end
