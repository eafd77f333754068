* deadtime: the CFIA's residual offset against the CH1/CH2 dead time and the CH3/CH4 overlap (DR-7), and
* the post-chopper cascode injection (RV-6) against the overlap. A sweep run once, outside CI:
*     ngspice -b benches/deadtime.sp        (from the project's root; tt, 1.8 V, 27 C, no mismatch)
* It is not a sign-off bench (signoff/clamp.toml does not list it): the phases are bench sources with the
* dead time and overlap set by parameters, a test stimulus standing in for chopdrv only here, so that the
* two can be swept apart (chopdrv makes them equal). Edges 0.2 ns. The loop is the cfia bench's: cfia and
* outbuf, 10 pF at OUT, HS = CS = 0.5 V and VMID = 0.9 V through 100 ohm, ideal 5 uA into both IBs.
* Swaps: A -> B at 5 us + k*10 us, B -> A at k*10 us; phase A at the operating point. Printed for each
* point: res_uv = mean(OUT - VMID)/2 over 20-50 us (three whole periods), and for the overlap runs the
* change of res_uv per mV on NMOS pair 1's x-side gate (CGNX), choppers running.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/cfia.spice
.include cells/outbuf.spice
.temp 27
.option seed=1 reltol=1e-4
.param vdd=1.8 dt=4n ov=4n dvn=0
vsup vsupn 0 {vdd}
rsup vsupn vdd 1
vbias vbn 0 {vdd}
ibc vbn ibc 5u
ibo vbn ibo 5u
vcl ncl 0 0.5
rhs ncl hs 100
rcs ncl cs 100
vmd nmd 0 {vdd/2}
rmd nmd vmid 100
* phases: PA/PB break-before-make with dead time dt, QA/QB make-before-break with overlap ov
vpa  pa  0 pulse({vdd} 0 {5u-dt/2} 0.2n 0.2n {5u+dt-0.2n} 10u)
vpab pab 0 pulse(0 {vdd} {5u-dt/2} 0.2n 0.2n {5u+dt-0.2n} 10u)
vpb  pb  0 pulse(0 {vdd} {5u+dt/2} 0.2n 0.2n {5u-dt-0.2n} 10u)
vpbb pbb 0 pulse({vdd} 0 {5u+dt/2} 0.2n 0.2n {5u-dt-0.2n} 10u)
vqa  qa  0 pulse({vdd} 0 {5u+ov/2} 0.2n 0.2n {5u-ov-0.2n} 10u)
vqab qab 0 pulse(0 {vdd} {5u+ov/2} 0.2n 0.2n {5u-ov-0.2n} 10u)
vqb  qb  0 pulse(0 {vdd} {5u-ov/2} 0.2n 0.2n {5u+ov-0.2n} 10u)
vqbb qbb 0 pulse({vdd} 0 {5u-ov/2} 0.2n 0.2n {5u+ov-0.2n} 10u)
xc hs cs oa vmid oc pa pab pb pbb qa qab qb qbb ibc cgnx ibc cbp cbp cbp vdd 0 cfia
vgnx cgnx ibc {dvn}
xo oc oa ibo vdd 0 outbuf
cl oa 0 10p
.control
set num_threads=1
save oa vmid
echo "dead time sweep (CH1/CH2), overlap 4 ns"
foreach d 2n 4n 8n
  alterparam dt = $d
  alterparam ov = 4n
  reset
  tran 5n 50u 0 20n
  let dd = v(oa) - v(vmid)
  meas tran m avg dd from=20u to=50u
  let r = m/2*1e6
  echo "dead $d overlap 4n: res_uv = $&r"
end
echo "overlap sweep (CH3/CH4), dead time 4 ns; injection 1 mV on CGNX"
foreach o 2n 4n 8n
  alterparam dt = 4n
  alterparam ov = $o
  alterparam dvn = 0
  reset
  tran 5n 50u 0 20n
  let dd = v(oa) - v(vmid)
  meas tran m avg dd from=20u to=50u
  let r = m/2*1e6
  set r0 = "$&r"
  alterparam dvn = 1m
  reset
  tran 5n 50u 0 20n
  let dd = v(oa) - v(vmid)
  meas tran m avg dd from=20u to=50u
  let r1 = m/2*1e6
  let inj = r1 - $r0
  echo "dead 4n overlap $o: res_uv = $r0, injection on CGNX = $&inj uV/mV"
end
.endc
.end
