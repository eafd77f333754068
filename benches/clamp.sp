* clamp (view: the whole channel, chop_ctrl as its hd cells): the channel reads the model cell; transimpedance from its settled currents at two clamp levels
* Model cell: 4 MOhm pipette, 150 pF membrane || 15 MOhm, to the bath at 0.5 V. At V_clamp 0.42 V and
* 0.58 V the channel starts from an operating point (membrane settled) with RST_N low; chop_ctrl releases
* its reset on CLK_CHOP and PH first toggles at ph_first_us after RST_N rises (1 us); the channel is read
* over the 4 whole periods from 22 to 62 us (10 us each), after at least one whole chopped period. I_M is measured in the pipette (vim, outward positive);
* its change, 0.16 V / 19 MOhm = 8.42 nA, is the known answer. tz_mohm = change of (OUT - VMID) over
* change of I_M. pa_duty_lo, pa_duty_hi: PA's duty over each read window (about 0.5 while chopping).
.include cells/channel.spice
.include benches/rig.spice
.param vpo=0 duty=0.5 chop=1 rst0=0 vclev=0.42
vsup sup 0 {vdd}
rsup sup vdd 1
vcl  vcl 0 {vclev}
xr   in out vmid vcl bath vdd rig
vim  in pip 0
rpip pip cell 4meg
cmem cell bath 150p
rmem cell bath 15meg
.control
set num_threads=1
save v(out) v(vmid) i(vim) v(xr.xch.ph) v(xr.xch.xcore.xloops.pa) v(vdd)
tran 50n 62u
let rd = v(out) - v(vmid)
meas tran read_lo avg rd from=22u to=62u
meas tran im_lo avg i(vim) from=22u to=62u
let half = v(vdd)[0]/2
meas tran tph when v(xr.xch.ph)=$&half rise=1
let ph_first_us = (tph - 1e-6)*1e6
echo "ph_first_us = $&ph_first_us"
let pah = v(xr.xch.xcore.xloops.pa) gt 0.5*v(vdd)
meas tran pa_duty_lo avg pah from=22u to=62u
echo "pa_duty_lo = $&pa_duty_lo"
set rlo = "$&read_lo"
set ilo = "$&im_lo"
alterparam vclev = 0.58
reset
tran 50n 62u
let rd = v(out) - v(vmid)
meas tran read_hi avg rd from=22u to=62u
meas tran im_hi avg i(vim) from=22u to=62u
let pah = v(xr.xch.xcore.xloops.pa) gt 0.5*v(vdd)
meas tran pa_duty_hi avg pah from=22u to=62u
echo "pa_duty_hi = $&pa_duty_hi"
let dim = im_hi - ($ilo)
let tz = (read_hi - ($rlo))/dim
let tz_mohm = tz/1e6
let dim_na = dim*1e9
echo "tz_mohm = $&tz_mohm"
echo "dim_na = $&dim_na"
.endc
.end
