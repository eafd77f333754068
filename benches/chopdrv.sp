* chopdrv: dead time, overlap, phase balance, skew and supply current, chopdrv alone (schematic)
* PH comes from a source through 2 kOhm with 0.2 ns edges, as from a flip-flop's output (an hd dfrtp_1 drives
* with about 1-3 kOhm) over its wire (10 fF); PH toggles every 5 us (one CLK_CHOP period), low first
* (phase A), first rise at 6 us. Each line is loaded with 60 fF (switch gates plus wire estimate); chopdrv
* is on {vdd} through 1 Ohm. Edges 6, 11, ... 36 us are measured, each in a 300 ns window.
* Figures are integrals of 0/1 indicators (B sources in the bench), so no measure can fail:
*   dead  = time with PA and PB both below VDD/2;  overlap = time with QA and QB both above VDD/2;
*   skew  = time with a line and its complement on the same side of VDD/2 (PA/PAB and PB/PBB);
*   duty_err_ns = |T_A - T_B| over two phase periods; phase_a_ok = 1 when PH low holds phase A
*   (PA = QA = 1, PB = QB = 0) from 0.5 to 5.9 us.
.param tp=5u
vdd1 s1 0 {vdd}
rdd1 s1 vdd1 1
vph ph0 0 pulse(0 {vdd} 6u 0.2n 0.2n {tp-0.2n} {2*tp})
rph ph0 ph 2k
cph ph 0 10f
x1 ph pa pab pb pbb qa qab qb qbb vdd1 0 chopdrv
* 60 fF on every line
c1a pa 0 60f
c1b pab 0 60f
c1c pb 0 60f
c1d pbb 0 60f
c1e qa 0 60f
c1f qab 0 60f
c1g qb 0 60f
c1h qbb 0 60f
* ---- indicators (bench only)
bdd dd 0 v = u({vdd/2}-v(pa))*u({vdd/2}-v(pb))
bov ov 0 v = u(v(qa)-{vdd/2})*u(v(qb)-{vdd/2})
bska ska 0 v = u(v(pa)-{vdd/2})*u(v(pab)-{vdd/2}) + u({vdd/2}-v(pa))*u({vdd/2}-v(pab))
bskb skb 0 v = u(v(pb)-{vdd/2})*u(v(pbb)-{vdd/2}) + u({vdd/2}-v(pb))*u({vdd/2}-v(pbb))
bha ha 0 v = u(v(pa)-{vdd/2})
bhb hb 0 v = u(v(pb)-{vdd/2})
* phase A not held: any of PA, QA low or PB, QB high
brv rv 0 v = u({vdd/2}-v(pa)) + u({vdd/2}-v(qa)) + u(v(pb)-{vdd/2}) + u(v(qb)-{vdd/2})
.control
set num_threads=1
save v(dd) v(ov) v(ska) v(skb) v(ha) v(hb) v(rv) i(vdd1)
tran 0.1n 38u 0 5n
let dmin = 1
let dmax = 0
let omin = 1
let omax = 0
let skw = 0
let k = 0
while k lt 7
  let t1 = 6e-6 + k*5e-6 - 20e-9
  let t2 = t1 + 300e-9
  meas tran da integ v(dd) from=$&t1 to=$&t2
  meas tran oa integ v(ov) from=$&t1 to=$&t2
  meas tran s1 integ v(ska) from=$&t1 to=$&t2
  meas tran s2 integ v(skb) from=$&t1 to=$&t2
  let dmin = min(dmin, da)
  let dmax = max(dmax, da)
  let omin = min(omin, oa)
  let omax = max(omax, oa)
  let skw = max(skw, max(s1, s2))
  let k = k + 1
end
* balance: high times of PA and PB over two phase periods (6.5 to 26.5 us), each divided by two
meas tran ta integ v(ha) from=6.5u to=26.5u
meas tran tb integ v(hb) from=6.5u to=26.5u
let derr = abs(ta - tb)/2
meas tran r1 integ v(rv) from=0.5u to=5.9u
let phase_a_ok = 0
if (r1 lt 1n) & (abs(tb - 10u) lt 0.5u)
  let phase_a_ok = 1
end
* supply current averaged over two phase periods
meas tran q1 integ i(vdd1) from=6.5u to=26.5u
let idd_ua = -q1/20u*1e6
let dead_ns_min = dmin*1e9
let dead_ns_max = dmax*1e9
let overlap_ns_min = omin*1e9
let overlap_ns_max = omax*1e9
let duty_err_ns = derr*1e9
let skew_ns = skw*1e9
print dead_ns_min dead_ns_max overlap_ns_min overlap_ns_max duty_err_ns skew_ns phase_a_ok idd_ua
.endc
.end
