* inl (view: the analog core, PH from a bench source): the reading across -20 ... +20 nA, choppers running, at V_clamp = {vclamp}
* Eleven currents drawn out of IN (outward positive) as a staircase of 4 nA steps (1 us edges), one step
* every 5 chopper periods (50 us), from an operating point at -20 nA. Each level is read over its last 2
* whole periods (20 us); PH (rig_core) toggles from 5 us on. A step that has not quite settled leaves the
* same small part of 4 nA at every level, which moves the line and not its straightness. measure/inl.py takes the end-point line and
* prints inl_pct.
.include cells/channel.spice
.include benches/rig.spice
.param vpo=0 chop=1 phb=0 rst0=0
vsup sup 0 {vdd}
rsup sup vdd 1
vcl  vcl 0 {vclamp}
xr   in out vmid vcl bath vdd rig_core
iin  in 0 pwl(0 -20n 52u -20n 53u -16n 102u -16n 103u -12n 152u -12n 153u -8n 202u -8n 203u -4n
+ 252u -4n 253u 0 302u 0 303u 4n 352u 4n 353u 8n 402u 8n 403u 12n 452u 12n 453u 16n 502u 16n 503u 20n)
.control
set num_threads=1
save v(out) v(vmid) v(xr.xch.xloops.pa) v(vdd)
tran 50n 552u
let rd = v(out) - v(vmid)
let pah = v(xr.xch.xloops.pa) gt 0.5*v(vdd)
* PA's duty over the read windows of the first and last levels (about 0.5 while chopping)
meas tran pa_duty_first avg pah from=32u to=52u
meas tran pa_duty_last avg pah from=532u to=552u
echo "pa_duty_first = $&pa_duty_first"
echo "pa_duty_last = $&pa_duty_last"
let level = 0
while level lt 11
  let t_from = 32e-6 + 50e-6*level
  let t_to = 52e-6 + 50e-6*level
  let current = -20e-9 + 4e-9*level
  meas tran reading avg rd from=$&t_from to=$&t_to
  echo "inl_point $&current $&reading"
  let level = level + 1
end
.endc
.end
