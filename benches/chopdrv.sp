* chopdrv: dead time, overlap, duty, skew, reset and enable, supply current
* Three chopdrv, each line loaded with 60 fF (switch gates plus wire estimate), each on {vdd} through 1 ohm.
*   x1: CLK 200 kHz at 50 % duty; RST_N low until 14.5 us, then high.
*   x2: CLK 200 kHz at 45 % duty; RST_N low until 14.5 us, then high.
*   x3: CLK at 50 % duty with RST_N high; EN low until 14.5 us, then high (enable check).
* CLK: PULSE, 5 ns edges, through 50 ohm; first rising edge at 1 us, period 5 us.  Phases change after
* each rising CLK edge; edges 16, 21, ... 46 us are measured, each in a 300 ns window.
* Figures are integrals of 0/1 indicators (B sources in the bench), so no measure can fail:
*   dead  = time with PA and PB both below VDD/2;  overlap = time with QA and QB both above VDD/2;
*   skew  = time with a line and its complement on the same side of VDD/2 (PA/PAB and PB/PBB).
*   ff_gap = time, at each rising and falling CLK edge, with both latches of the divider's flip-flop
*   opaque (PH1 and PH2 low, PH1B and PH2B high): the phases that keep the flip-flop from racing through
*   must never overlap, so each edge must show a gap.

.param tp=5u tr=5n
vdd1 s1 0 {vdd}
rdd1 s1 vdd1 1
vdd2 s2 0 {vdd}
rdd2 s2 vdd2 1
vdd3 s3 0 {vdd}
rdd3 s3 vdd3 1
* duty at the 50 % points: high time = pw + tr
vck1 c1 0 pulse(0 {vdd} 1u {tr} {tr} {0.50*tp-tr} {tp})
vck2 c2 0 pulse(0 {vdd} 1u {tr} {tr} {0.45*tp-tr} {tp})
vck3 c3 0 pulse(0 {vdd} 1u {tr} {tr} {0.50*tp-tr} {tp})
rck1 c1 clk1 50
rck2 c2 clk2 50
rck3 c3 clk3 50
vrst rst 0 pwl(0 0 14.5u 0 14.51u {vdd})
vhi hi 0 {vdd}

x1 clk1 rst hi pa1 pab1 pb1 pbb1 qa1 qab1 qb1 qbb1 vdd1 0 chopdrv
x2 clk2 rst hi pa2 pab2 pb2 pbb2 qa2 qab2 qb2 qbb2 vdd2 0 chopdrv
x3 clk3 hi rst pa3 pab3 pb3 pbb3 qa3 qab3 qb3 qbb3 vdd3 0 chopdrv
* 60 fF on every line
c1a pa1 0 60f
c1b pab1 0 60f
c1c pb1 0 60f
c1d pbb1 0 60f
c1e qa1 0 60f
c1f qab1 0 60f
c1g qb1 0 60f
c1h qbb1 0 60f
c2a pa2 0 60f
c2b pab2 0 60f
c2c pb2 0 60f
c2d pbb2 0 60f
c2e qa2 0 60f
c2f qab2 0 60f
c2g qb2 0 60f
c2h qbb2 0 60f
c3a pa3 0 60f
c3b pab3 0 60f
c3c pb3 0 60f
c3d pbb3 0 60f
c3e qa3 0 60f
c3f qab3 0 60f
c3g qb3 0 60f
c3h qbb3 0 60f

* ---- indicators (bench only)
bdd1 dd1 0 v = u({vdd/2}-v(pa1))*u({vdd/2}-v(pb1))
bdd2 dd2 0 v = u({vdd/2}-v(pa2))*u({vdd/2}-v(pb2))
bov1 ov1 0 v = u(v(qa1)-{vdd/2})*u(v(qb1)-{vdd/2})
bov2 ov2 0 v = u(v(qa2)-{vdd/2})*u(v(qb2)-{vdd/2})
bska1 ska1 0 v = u(v(pa1)-{vdd/2})*u(v(pab1)-{vdd/2}) + u({vdd/2}-v(pa1))*u({vdd/2}-v(pab1))
bskb1 skb1 0 v = u(v(pb1)-{vdd/2})*u(v(pbb1)-{vdd/2}) + u({vdd/2}-v(pb1))*u({vdd/2}-v(pbb1))
bska2 ska2 0 v = u(v(pa2)-{vdd/2})*u(v(pab2)-{vdd/2}) + u({vdd/2}-v(pa2))*u({vdd/2}-v(pab2))
bskb2 skb2 0 v = u(v(pb2)-{vdd/2})*u(v(pbb2)-{vdd/2}) + u({vdd/2}-v(pb2))*u({vdd/2}-v(pbb2))
bgp1 gp1 0 v = u({vdd/2}-v(x1.ph1))*u(v(x1.ph1b)-{vdd/2})*u({vdd/2}-v(x1.ph2))*u(v(x1.ph2b)-{vdd/2})
bgp2 gp2 0 v = u({vdd/2}-v(x2.ph1))*u(v(x2.ph1b)-{vdd/2})*u({vdd/2}-v(x2.ph2))*u(v(x2.ph2b)-{vdd/2})
bha1 ha1 0 v = u(v(pa1)-{vdd/2})
bhb1 hb1 0 v = u(v(pb1)-{vdd/2})
bha2 ha2 0 v = u(v(pa2)-{vdd/2})
bhb2 hb2 0 v = u(v(pb2)-{vdd/2})
bhb3 hb3 0 v = u(v(pb3)-{vdd/2})
* phase A not held: any of PA, QA low or PB, QB high
brv1 rv1 0 v = u({vdd/2}-v(pa1)) + u({vdd/2}-v(qa1)) + u(v(pb1)-{vdd/2}) + u(v(qb1)-{vdd/2})
brv3 rv3 0 v = u({vdd/2}-v(pa3)) + u({vdd/2}-v(qa3)) + u(v(pb3)-{vdd/2}) + u(v(qb3)-{vdd/2})

.control
set num_threads=1
save v(gp1) v(gp2) v(dd1) v(dd2) v(ov1) v(ov2) v(ska1) v(skb1) v(ska2) v(skb2) v(ha1) v(hb1) v(ha2) v(hb2) v(hb3) v(rv1) v(rv3) i(vdd1)
tran 0.1n 48u 0 5n
let dmin = 1
let dmax = 0
let omin = 1
let omax = 0
let skw = 0
let gmin = 1
let k = 0
while k lt 7
  let t1 = 16e-6 + k*5e-6
  let t2 = t1 + 300e-9
  meas tran da integ v(dd1) from=$&t1 to=$&t2
  meas tran db integ v(dd2) from=$&t1 to=$&t2
  meas tran oa integ v(ov1) from=$&t1 to=$&t2
  meas tran ob integ v(ov2) from=$&t1 to=$&t2
  meas tran s1 integ v(ska1) from=$&t1 to=$&t2
  meas tran s2 integ v(skb1) from=$&t1 to=$&t2
  meas tran s3 integ v(ska2) from=$&t1 to=$&t2
  meas tran s4 integ v(skb2) from=$&t1 to=$&t2
  let dmin = min(dmin, min(da, db))
  let dmax = max(dmax, max(da, db))
  let omin = min(omin, min(oa, ob))
  let omax = max(omax, max(oa, ob))
  let skw = max(skw, max(max(s1, s2), max(s3, s4)))
  meas tran ga integ v(gp1) from=$&t1 to=$&t2
  meas tran gb integ v(gp2) from=$&t1 to=$&t2
  let gmin = min(gmin, min(ga, gb))
  if k lt 6
*   the falling edge after this rising one (the last rising edge has none in the run)
    let t3 = t1 + 2.5e-6
    let t4 = t3 + 300e-9
    meas tran gc integ v(gp1) from=$&t3 to=$&t4
    let t3 = t1 + 2.25e-6
    let t4 = t3 + 300e-9
    meas tran gd integ v(gp2) from=$&t3 to=$&t4
    let gmin = min(gmin, min(gc, gd))
  end
  let k = k + 1
end
* duty: high times of PA and PB over two chopper periods (16.5 to 36.5 us), each divided by two
meas tran ta1 integ v(ha1) from=16.5u to=36.5u
meas tran tb1 integ v(hb1) from=16.5u to=36.5u
meas tran ta2 integ v(ha2) from=16.5u to=36.5u
meas tran tb2 integ v(hb2) from=16.5u to=36.5u
let derr = max(abs(ta1 - tb1), abs(ta2 - tb2))/2
* reset and enable: phase A held from 0.5 to 14.5 us (CLK running), then phase B present afterwards
meas tran r1 integ v(rv1) from=0.5u to=14.5u
meas tran r3 integ v(rv3) from=0.5u to=14.5u
meas tran b3 integ v(hb3) from=16.5u to=36.5u
let rst_ok = 0
if (r1 lt 1n) & (r3 lt 1n) & (abs(tb1 - 10u) lt 0.5u) & (abs(b3 - 10u) lt 0.5u)
  let rst_ok = 1
end
echo "note: reset violation $&r1 s, enable violation $&r3 s, PB high $&tb1 s and $&b3 s of 20 us"
* supply current of x1 (50 % duty) averaged over two chopper periods
meas tran q1 integ i(vdd1) from=16.5u to=36.5u
let idd_ua = -q1/20u*1e6
let dead_ns_min = dmin*1e9
let dead_ns_max = dmax*1e9
let overlap_ns_min = omin*1e9
let overlap_ns_max = omax*1e9
let duty_err_ns = derr*1e9
let skew_ns = skw*1e9
let ff_gap_ns = gmin*1e9
print ff_gap_ns
print dead_ns_min dead_ns_max overlap_ns_min overlap_ns_max duty_err_ns skew_ns rst_ok idd_ua
.endc
.end
