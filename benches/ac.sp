* ac (view: the analog core, PH held low by a bench source): -3 dB bandwidth of the transimpedance, 20 pF
* electrode, no cell, choppers held in phase A; no logic acts in a small-signal analysis
.include cells/channel.spice
.include benches/rig.spice
.param vpo=0 chop=0 phb=0 rst0=1
vsup sup 0 {vdd}
rsup sup vdd 1
vcl  vcl 0 {vclamp}
xr   in out vmid vcl bath vdd rig_core
* the input: I_M drawn out of IN
iin  in 0 dc 0 ac 1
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
