* power (view: the whole channel, chop_ctrl as its hd cells): supply power of the whole channel, idle,
* choppers running, averaged over the 4 whole chopper periods from 22 to 62 us, after chop_ctrl has released
* its reset and PH has chopped for at least one whole period (ph_first_us after RST_N rises at 1 us).
* pa_duty: PA's duty over that window (about 0.5 while chopping).
.include cells/channel.spice
.include benches/rig.spice
.param vpo=0 duty=0.5 chop=1 rst0=0
vsup sup 0 {vdd}
rsup sup vdd 1
vcl  vcl 0 {vclamp}
xr   in out vmid vcl bath vdd rig
.control
set num_threads=1
save v(sup) i(vsup) v(xr.xch.ph) v(xr.xch.xcore.xloops.pa) v(vdd)
tran 50n 62u
let pw = -v(sup)*i(vsup)
meas tran pavg avg pw from=22u to=62u
let total_mw = pavg*1e3
echo "total_mw = $&total_mw"
let half = v(vdd)[0]/2
meas tran tph when v(xr.xch.ph)=$&half rise=1
let ph_first_us = (tph - 1e-6)*1e6
echo "ph_first_us = $&ph_first_us"
let pah = v(xr.xch.xcore.xloops.pa) gt 0.5*v(vdd)
meas tran pa_duty avg pah from=22u to=62u
echo "pa_duty = $&pa_duty"
.endc
.end
