* rig: the bench around one channel, as the architecture's Benches (Sources) sets it. Included by the
* channel decks; each deck drives VDD from {vdd} and VCL from its V_clamp source.
*   supply through 1 Ohm (in the deck); V_clamp into VCLAMP and VCLAMP_S through 100 Ohm each, the
*   pipette-offset null {vpo} in the VCLAMP path only (VCLAMP = V_clamp - vpo); the bath at 0.5 V through
*   100 Ohm; the electrode's 20 pF from IN to the bath; CLK_CHOP, 200 kHz with 5 ns edges through 50 Ohm,
*   high for {duty} of its period; RST_N through 1 kOhm, low until 1 us when {rst0} = 0 (so the operating
*   point starts in phase A) or high from the start when {rst0} = 1; CHOP_EN through 1 kOhm at {chop}*VDD
*   (0 holds phase A); TEST and TEST_B through 1 kOhm at {tst}*VDD and {tstb}*VDD (both 0 unless a deck sets
*   them on the instance); OUT loaded with 10 pF, VALID with 1 pF (a pad's input and its wire). VALID is the
*   rig's inner net valid (v(xr.valid)).
.subckt rig IN OUT VMID VCL BATH VDD params: tst=0 tstb=0
vpo   VCL vcp {vpo}
rcl   vcp vclamp 100
rcls  VCL vclamps 100
vbath bath0 0 0.5
rbath bath0 BATH 100
cel   IN BATH 20p
vclk  clk0 0 pulse(0 {vdd} 2u 5n 5n {duty*5u-5n} 5u)
rclk  clk0 clk 50
vrst  rst0 0 pwl(0 {rst0*vdd} 1u {rst0*vdd} 1.01u {vdd})
rrst  rst0 rstn 1k
ven   en0 0 {chop*vdd}
ren   en0 chopen 1k
vtst  tst0 0 {tst*vdd}
rtst  tst0 test 1k
vtstb tstb0 0 {tstb*vdd}
rtstb tstb0 testb 1k
cout  OUT 0 10p
cval  valid 0 1p
xch   IN vclamp vclamps clk rstn chopen test testb OUT valid VMID VDD 0 channel
.ends rig
