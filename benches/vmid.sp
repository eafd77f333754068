* vmid: VMID/VDD with CH2's divider and +-1 uA load, the follower's phase margin, supply current
* x1..x3: vmid with its loads (300 kohm res_high_po to VSS, as CH2's divider, plus 0, +1 uA drawn, -1 uA
* pushed); IB fed 5 uA as the bias block does (an ideal source stands in for the bias outputs here).
* x5: the divider and 50 uA pushed into VMID: what CH2's two off PMOS halves leak into the VMID side while the
* headstage holds OUT at VDD (2 x 18.4 uA at fast_hot with VMID held), with a third to spare; vmid_sink_err_pct.
* x4: the same with 0 external load, for Tian's loop injection: vx sits across the cell's loop-break
* resistor (VMID to the follower's inverting input FB), ix injects at FB; DC path kept (vx = 0 V DC).
.subckt cdiv TOP VSS
* CH2's divider hanging on VMID: ~300 kohm res_high_po to VSS (as the architecture's R_div range gives)
xr1 TOP MID VSS sky130_fd_pr__res_high_po w=1 l=460
xr2 MID VSS VSS sky130_fd_pr__res_high_po w=1 l=460
.ends cdiv
vs s 0 {vdd}
rs s vdd 1
vs2 s2 0 {vdd}
rs2 s2 vdd2 1
ib1 vdd b1 5u
ib2 vdd b2 5u
ib3 vdd b3 5u
ib4 vdd2 b4 5u
ib5 vdd b5 5u
x1 m1 b1 vdd 0 vmid
x2 m2 b2 vdd 0 vmid
x3 m3 b3 vdd 0 vmid
x4 m4 b4 vdd2 0 vmid
x5 m5 b5 vdd 0 vmid
xd1 m1 0 cdiv
xd2 m2 0 cdiv
xd3 m3 0 cdiv
xd4 m4 0 cdiv
xd5 m5 0 cdiv
il2 m2 0 1u
il3 0 m3 1u
il5 0 m5 50u
* Tian's injection on x4
vx x4.fb m4 dc 0 ac 0
ix 0 x4.fb dc 0 ac 0
.control
set num_threads=1
op
let e1 = 100*(v(m1)/{vdd} - 0.5)/0.5
let e2 = 100*(v(m2)/{vdd} - 0.5)/0.5
let e3 = 100*(v(m3)/{vdd} - 0.5)/0.5
let vmid_err_pct = max(abs(e2), abs(e3))
echo "note: err no-load $&e1 pct, +1uA drawn $&e2 pct, 1uA pushed $&e3 pct"
let idd_ua = -i(vs2)*1e6
let vmid_sink_err_pct = 100*(v(m5)/{vdd} - 0.5)/0.5
print vmid_err_pct idd_ua vmid_sink_err_pct
* Tian: run 1 voltage injection, run 2 current injection at FB
alter vx acmag=1
alter ix acmag=0
ac dec 40 10 1g
alter vx acmag=0
alter ix acmag=1
ac dec 40 10 1g
* ac1: T_v = -v(a)/v(b), a = VMID (return side), b = FB (forward side)
let tv = -ac1.v(m4)/ac1.v(x4.fb)
* ac2: i(vx) flows from FB through vx to VMID (return side); the rest into the forward side
let ir = ac2.i(vx)
let ti = -ir/(1 - ir)
let tl = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(tl)
let tph = cph(tl)*180/pi
let above = tmag gt 1
let n = length(tmag)
let idx = vector(n)
let ku = vecmax(above*idx)
let pm_vmid_deg = 180 + tph[ku]
let fu = frequency[ku]
let a0 = db(tmag[0])
echo "note: loop gain at 10 Hz $&a0 dB, unity near $&fu Hz"
print pm_vmid_deg
.endc
.end
