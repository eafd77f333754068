* rig: the bench around one channel, as the architecture's Benches (Sources) sets it. Included by the
* channel decks; each deck drives VDD from {vdd} and VCL from its V_clamp source. Two rigs, one for each view
* of cells/channel.spice:
*   rig       the whole channel (chop_ctrl as its hd cells): CLK_CHOP, RST_N, CHOP_EN, TEST, TEST_B as pins.
*   rig_core  the analog core: PH from a bench source through 2 kOhm with 0.2 ns edges into 10 fF (a flip-flop's
*             output over its wire), toggling every 5 us (one CLK_CHOP period) from 5 us on when {chop} = 1, so
*             that chopping starts at once from the operating point in phase A; {chop} = 0 holds PH at
*             {phb}*VDD (0: phase A, 1: phase B) with no edge in the run. {skew} makes each phase-B half longer
*             than each phase-A half by that much (PH's period stays 10 us)
*             RST_N as in rig.
* Common to both:
*   supply through 1 Ohm (in the deck); V_clamp into VCLAMP and VCLAMP_S through 100 Ohm each, the
*   pipette-offset null {vpo} in the VCLAMP path only (VCLAMP = V_clamp - vpo); the bath at 0.5 V through
*   100 Ohm; the electrode's 20 pF from IN to the bath; RST_N through 1 kOhm, low until 1 us when {rst0} = 0
*   or high from the start when {rst0} = 1; OUT loaded with 10 pF.
* rig only: CLK_CHOP, 200 kHz with 5 ns edges through 50 Ohm, high for {duty} of its period, first rising edge
*   at 2 us; CHOP_EN through 1 kOhm at {chop}*VDD (0 stops on phase A); TEST and TEST_B through 1 kOhm at
*   {tst}*VDD and {tstb}*VDD (both 0 unless a deck sets them on the instance); VALID loaded with 1 pF (a pad's
*   input and its wire). VALID is the rig's inner net valid (v(xr.valid)), PH v(xr.xch.ph).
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

.subckt rig_core IN OUT VMID VCL BATH VDD params: skew=0
vpo   VCL vcp {vpo}
rcl   vcp vclamp 100
rcls  VCL vclamps 100
vbath bath0 0 0.5
rbath bath0 BATH 100
cel   IN BATH 20p
* held ({chop} = 0): the first edge moves to 1 s, past every run, so the source sets no breakpoint (a pulse of
* zero height still cut ngspice's step at each of its edges: stepmem's 40 ms took 175,603 time points)
vph   ph1 0 pulse(0 {chop*vdd} {5u-skew/2+(1-chop)} 0.2n 0.2n {5u+skew/2-0.2n} 10u)
vphb  ph0 ph1 {phb*vdd}
rph   ph0 ph 2k
cph   ph 0 10f
vrst  rst0 0 pwl(0 {rst0*vdd} 1u {rst0*vdd} 1.01u {vdd})
rrst  rst0 rstn 1k
cout  OUT 0 10p
xch   IN vclamp vclamps ph rstn OUT VMID VDD 0 core
.ends rig_core
