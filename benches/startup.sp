* startup: bias start-up from a zero-current state on three supply ramps (the design review, DR-10)
* Copies 1..3 of the bias, each with its four IB loads (nfet_01v8 diodes 2/2, as the receiving
* blocks sink them), on its own supply: a 10 us ramp, a 1 ms ramp, and a ramp that pauses at 1.0 V
* for 100 us.  Copy 4 sits at {vdd} with its core nodeset on: its operating point is the forced-on
* reference.  Copies 1..3 start from a nodeset with the core's nodes at the off state (0 V).
* I_ref is read as the current sourced into IB_HS.  settle = time from the supply reaching its final
* value until I_ref stays within 2 % of its value at the end of the run.
* RST_N is tied to each copy's supply (high from the start); FEN, the filter enable that the bias block
* raises once its core has run for its ready delay, drives a 5 x 5 um MIM (about 55 fF, standing in for the
* filter switch's gate and its line; NRDY is left open). The time FEN rises, from the supply reaching its final value, is
* printed per ramp as a note (negative: before the supply is final).
.subckt bload IB_HS IB_CFIA IB_BUF IB_VMID VSS
xd1 IB_HS   IB_HS   VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2 IB_CFIA IB_CFIA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd3 IB_BUF  IB_BUF  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd4 IB_VMID IB_VMID VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bload

* ---- ramp 1: 10 us (final at 10 us)
vs1 s1 0 pwl(0 0 10u {vdd})
rs1 s1 vdd1 1
xb1 a1 c1 d1 e1 vdd1 fen1 nrdy1 vdd1 0 bias
xcf1 fen1 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
vm1 a1 l1 0
xl1 l1 c1 d1 e1 0 bload
* ---- ramp 2: 1 ms (final at 1000 us)
vs2 s2 0 pwl(0 0 1m {vdd})
rs2 s2 vdd2 1
xb2 a2 c2 d2 e2 vdd2 fen2 nrdy2 vdd2 0 bias
xcf2 fen2 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
vm2 a2 l2 0
xl2 l2 c2 d2 e2 0 bload
* ---- ramp 3: to 1.0 V in 10 us, hold 100 us, on to {vdd} in 10 us (final at 120 us)
vs3 s3 0 pwl(0 0 10u 1.0 110u 1.0 120u {vdd})
rs3 s3 vdd3 1
xb3 a3 c3 d3 e3 vdd3 fen3 nrdy3 vdd3 0 bias
xcf3 fen3 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
vm3 a3 l3 0
xl3 l3 c3 d3 e3 0 bload
* ---- forced-on reference at {vdd}
vs4 s4 0 {vdd}
rs4 s4 vdd4 1
xb4 a4 c4 d4 e4 vdd4 fen4 nrdy4 vdd4 0 bias
xcf4 fen4 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
vm4 a4 l4 0
xl4 l4 c4 d4 e4 0 bload

.nodeset v(xb1.vn)=0 v(xb1.vp)=0 v(xb1.vc)=0 v(xb1.d)=0 v(xb1.g)=0 v(xb1.ns)=0
.nodeset v(xb2.vn)=0 v(xb2.vp)=0 v(xb2.vc)=0 v(xb2.d)=0 v(xb2.g)=0 v(xb2.ns)=0
.nodeset v(xb3.vn)=0 v(xb3.vp)=0 v(xb3.vc)=0 v(xb3.d)=0 v(xb3.g)=0 v(xb3.ns)=0
.nodeset v(xb4.vn)=0.5 v(xb4.vp)={vdd-0.6} v(xb4.vc)={vdd-0.6} v(xb4.d)=1.0 v(xb4.g)=0.5

.control
set num_threads=1
* transient: fixed step and stop; the start-up branch is MS (injection) plus the detector's bleed
save i(vm1) i(vm2) i(vm3) i(vm4) v(fen1) v(fen2) v(fen3) v(vdd1) v(vdd2) v(vdd3) v(xb1.t) v(xb1.x) v(xb2.t) v(xb2.x)
save @m.xb1.xms.msky130_fd_pr__nfet_01v8[id] @m.xb2.xms.msky130_fd_pr__nfet_01v8[id] @m.xb3.xms.msky130_fd_pr__nfet_01v8[id]
save @m.xb1.xmdp8.msky130_fd_pr__pfet_01v8[id] @m.xb2.xmdp8.msky130_fd_pr__pfet_01v8[id] @m.xb3.xmdp8.msky130_fd_pr__pfet_01v8[id]
tran 0.1u 1100u 0 1u
let n = length(time) - 1
* forced-on reference: copy 4 at the transient's operating point (core nodeset on)
let i4 = i(vm4)
let iforced = i4[0]
let worst = 0
let dev = 0
let spct = 0
* ramp 1: supply final at 10u
let iv = i(vm1)
let ifin = iv[n]
let mss = @m.xb1.xms.msky130_fd_pr__nfet_01v8[id]
let mdp = @m.xb1.xmdp8.msky130_fd_pr__pfet_01v8[id]
let st = 100*(abs(mss[n]) + abs(mdp[n]))/abs(ifin)
let bad = abs(iv - ifin) gt 0.02*abs(ifin)
let ts = vecmax(time*bad) - 10u
if ts lt 0
  let ts = 0
end
let dv = abs(ifin/iforced - 1)
* first time I_ref passed half its final value (shows where the core started; printed as a note only)
let up = iv gt 0.5*abs(ifin)
let tup = vecmin(time + 1 - up)
let fv = (v(fen1) gt 0.5*v(vdd1))*(v(vdd1) gt 1.0)
let trdy = vecmin(time + 1 - fv) - 10u
echo "note ramp 1: i_final_a $&ifin settle_s $&ts started_at_s $&tup start_pct $&st dev_from_forced $&dv fen_high_from_final_s $&trdy"
if ts gt worst
  let worst = ts
end
if dv gt dev
  let dev = dv
end
if st gt spct
  let spct = st
end
* ramp 2: supply final at 1000u
let iv = i(vm2)
let ifin = iv[n]
let mss = @m.xb2.xms.msky130_fd_pr__nfet_01v8[id]
let mdp = @m.xb2.xmdp8.msky130_fd_pr__pfet_01v8[id]
let st = 100*(abs(mss[n]) + abs(mdp[n]))/abs(ifin)
let bad = abs(iv - ifin) gt 0.02*abs(ifin)
let ts = vecmax(time*bad) - 1000u
if ts lt 0
  let ts = 0
end
let dv = abs(ifin/iforced - 1)
* first time I_ref passed half its final value (shows where the core started; printed as a note only)
let up = iv gt 0.5*abs(ifin)
let tup = vecmin(time + 1 - up)
let fv = (v(fen2) gt 0.5*v(vdd2))*(v(vdd2) gt 1.0)
let trdy = vecmin(time + 1 - fv) - 1000u
echo "note ramp 2: i_final_a $&ifin settle_s $&ts started_at_s $&tup start_pct $&st dev_from_forced $&dv fen_high_from_final_s $&trdy"
if ts gt worst
  let worst = ts
end
if dv gt dev
  let dev = dv
end
if st gt spct
  let spct = st
end
* ramp 3: supply final at 120u
let iv = i(vm3)
let ifin = iv[n]
let mss = @m.xb3.xms.msky130_fd_pr__nfet_01v8[id]
let mdp = @m.xb3.xmdp8.msky130_fd_pr__pfet_01v8[id]
let st = 100*(abs(mss[n]) + abs(mdp[n]))/abs(ifin)
let bad = abs(iv - ifin) gt 0.02*abs(ifin)
let ts = vecmax(time*bad) - 120u
if ts lt 0
  let ts = 0
end
let dv = abs(ifin/iforced - 1)
* first time I_ref passed half its final value (shows where the core started; printed as a note only)
let up = iv gt 0.5*abs(ifin)
let tup = vecmin(time + 1 - up)
let fv = (v(fen3) gt 0.5*v(vdd3))*(v(vdd3) gt 1.0)
let trdy = vecmin(time + 1 - fv) - 120u
echo "note ramp 3: i_final_a $&ifin settle_s $&ts started_at_s $&tup start_pct $&st dev_from_forced $&dv fen_high_from_final_s $&trdy"
if ts gt worst
  let worst = ts
end
if dv gt dev
  let dev = dv
end
if st gt spct
  let spct = st
end
let settle_us = worst*1e6
if dev gt 0.05
  let settle_us = 999
end
if spct gt 1
  let settle_us = 999
end
let iref_ua = abs(iforced)*1e6
print settle_us
print iref_ua
let istart_pct = spct
print istart_pct
.endc
.end
