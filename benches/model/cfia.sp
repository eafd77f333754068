* model bench, instrumentation amplifier: cfia and outbuf in their loop, 10 pF at OUT, the phases from
* chopdrv, sources as the cfia bench (HS = V_clamp + x and CS = V_clamp through 100 Ohm each, VMID VDD/2
* through 100 Ohm, IB 5 uA each). Held phase A (RST_N low at the operating point) and held phase B (RST_N and
* EN high, chopdrv's QS pulled to VDD through 10 Ohm, which overrides its latch): .dc sweeps of x over
* -0.3 .. 0.3 V for the held gains and the transfer's curvature; an .ac of OUT - VMID over x in phase A for
* the closed loop's -3 dB; then choppers running (CLK_CHOP 200 kHz through 50 Ohm, RST_N released at 1 us):
* x = -0.15 and +0.15 V for the chopped gain over periods 3..5, and x = 0 for the residual offset and the
* waveform of OUT - VMID, from which the swap's step and its recovery are fitted.
.param phb=0
vsup vsupn 0 {vdd}
rsup vsupn vdd 1
vbias vbn 0 {vdd}
ibc vbn ibc 5u
ibo vbn ibo 5u
vcl ncl 0 {vclamp}
vx nhs ncl dc 0 ac 1
rhs nhs hs 100
rcs ncl cs 100
vmd nmd 0 {vdd/2}
rmd nmd vmid 100
vdrv vdrvn 0 {vdd}
rdrv vdrvn vdd_d 1
vclk nclk 0 pulse(0 {vdd} 2.5u 5n 5n 2.495u 5u)
rclk nclk clk 50
vrst nrst 0 pwl(0 {phb*vdd} 1u {phb*vdd} 1.005u {vdd})
rrst nrst rst_n 1k
ven nen 0 {vdd}
ren nen en 1k
xdrv clk rst_n en pa pab pb pbb qa qab qb qbb vdd_d 0 chopdrv
vqsb qsb0 0 {vdd}
rqsb qsb0 xdrv.qs {10 + (1-phb)*1e12}
xc hs cs ob vmid oc pa pab pb pbb qa qab qb qbb ibc ibc ibc cbp cbp cbp vdd 0 cfia
xo oc ob ibo vdd 0 outbuf
cl ob 0 10p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* ---- held phase A
op
let pa0 = v(pa)
echo "pa_in_a = $&pa0"
dc vx -0.3 0.3 0.025
let y = v(ob) - v(vmid)
let xi = v(hs) - v(cs)
wrdata dc_a.txt xi y
ac dec 20 100 10meg
let hr = real((v(ob) - v(vmid))/(v(hs) - v(cs)))
let hi = imag((v(ob) - v(vmid))/(v(hs) - v(cs)))
wrdata ac_a.txt hr hi
* ---- held phase B
alterparam phb = 1
reset
op
let pb0 = v(pb)
echo "pb_in_b = $&pb0"
dc vx -0.3 0.3 0.025
let y = v(ob) - v(vmid)
let xi = v(hs) - v(cs)
wrdata dc_b.txt xi y
* ---- choppers running
alterparam phb = 0
reset
save ob vmid hs cs pa pb
alter vx dc = -0.15
tran 5n 50u 0 20n
let d = v(ob) - v(vmid)
let e = v(hs) - v(cs)
meas tran dm avg d from=20u to=50u
meas tran em avg e from=20u to=50u
set dmv = "$&dm"
set emv = "$&em"
alter vx dc = 0.15
tran 5n 50u 0 20n
let d = v(ob) - v(vmid)
let e = v(hs) - v(cs)
meas tran dp avg d from=20u to=50u
meas tran ep avg e from=20u to=50u
set dpv = "$&dp"
set epv = "$&ep"
let gc = ($dpv - $dmv) / ($epv - $emv)
echo "cfia_g = $&gc"
alter vx dc = 0
* the waveform for the swap's step and dip (tens of uV and a few ns): steps of at most 2 ns
tran 1n 50u 0 2n
let d = v(ob) - v(vmid)
meas tran d0 avg d from=20u to=50u
echo "cfia_vos_v = $&d0"
let pav = v(pa)
wrdata chop0.txt d pav
.endc
.end
