* channel: one whole-cell patch-clamp headstage channel (top level; the decks include it, the library lists
* only its leaf blocks). Reads I_M, the current that leaves IN into the electrode, as
*     OUT - VMID = +2 * R_f * I_M = +25 MOhm * I_M.
* Two views, one file:
*   channel  the whole channel: the analog core with the chopper control logic chop_ctrl (synthesised kit hd
*            cells, rtl/chop_ctrl.sv). chop_ctrl synchronises RST_N, CHOP_EN, TEST and TEST_B to CLK_CHOP,
*            makes the phase PH (a flip-flop toggling on rising CLK_CHOP edges while running; low is phase
*            A), stops on phase A or holds the test mode's phase, and raises VALID once the reading has
*            settled. The clamp, power, power-up and interface benches run this view.
*   core     the analog core: every analog block, with PH a port (no logic). The offset, step, inl, noise,
*            ac, stab, stepmem and ocslope benches and the model bench's runs drive PH from a bench source
*            through a resistor, with an edge like a flip-flop's output ("Phase generation and simulation
*            views" in the architecture).
* Blocks: hs_opamp + hs_rf hold IN at VCLAMP and make HS = VCLAMP + R_f*I_M; cfia + outbuf, one loop, make
* OUT - VMID = 2*(HS - VCLAMP_S) with four choppers; vmid buffers VDD/2; bias feeds 5 uA into each block's
* IB; chopdrv turns PH into the break-before-make (PA, PB) and make-before-break (QA, QB) phases.
* VCLAMP_S is a pin of its own, joined to VCLAMP only at the source, so that CH1's kickback flows into the
* source and never into the electrode.
.include chop_ctrl.spice
.subckt channel IN VCLAMP VCLAMP_S CLK_CHOP RST_N CHOP_EN TEST TEST_B OUT VALID VMID VDD VSS
xcore IN VCLAMP VCLAMP_S PH RST_N OUT VMID VDD VSS core
xctl  CLK_CHOP RST_N CHOP_EN TEST TEST_B PH VALID VDD VSS chop_ctrl
cw_ph PH VSS 10f       $ wire-load estimate: chop_ctrl's PH flip-flop to chopdrv, ~80 um
.ends channel

* core: the analog core, PH a port (low is phase A, high is phase B).
.subckt core IN VCLAMP VCLAMP_S PH RST_N OUT VMID VDD VSS
xloops IN VCLAMP VCLAMP_S PH RST_N OUT VMID VDD VSS HS HS OUT core_loops
.ends core

* core_loops: the analog core with its two feedback loops' driving points as ports of their own: HSD, the
* headstage op-amp's output, beside HS (R_f and the CFIA's input), and OUTD, outbuf's output, beside OUT.
* The core joins HSD to HS and OUTD to OUT; the stability bench breaks the loops there.
.subckt core_loops IN VCLAMP VCLAMP_S PH RST_N OUT VMID VDD VSS HSD HS OUTD
* headstage: INP = VCLAMP, INN = IN, OUT = HS; R_f from HS back to IN, its segments' capacitance on VSS;
* hs_tailf low-passes the tail's gate (PBHS -> PBFHS), bypassed while FEN is low; NRDY holds the op-amp's
* power-up input clamp
xhs   VCLAMP IN HSD IBHS PBHS PBFHS NRDY VDD VSS hs_opamp
xhsf  PBHS PBFHS FEN VDD VSS hs_tailf
xrf   HS IN VSS hs_rf
* instrumentation amplifier and its output stage (OC is the folded cascode's output)
xcfia HS VCLAMP_S OUT VMID OC PA PAB PB PBB QA QAB QB QBB IBCF IBCF IBCF CBP CBP CBP VDD VSS cfia
xbuf  OC OUTD IBBUF VDD VSS outbuf
* references and phases
xvmid VMID IBVM VDD VSS vmid
* the bias block's ready timer: FEN = ready AND RST_N, NRDY = NOT ready
xbias IBHS IBCF IBBUF IBVM RST_N FEN NRDY VDD VSS bias
* the phases: PH from chop_ctrl (the channel) or from a bench source (the core's benches)
xdrv  PH PA PAB PB PBB QA QAB QB QBB VDD VSS chopdrv
* wire-load estimates between the blocks (about 0.1 fF/um of minimum metal over the routes planned)
cw_hs   HS   VSS 30f   $ wire-load estimate: headstage output to the CFIA's input chopper, ~200 um
cw_in   IN   VSS 15f   $ wire-load estimate: electrode pad to the op-amp's input and R_f, ~100 um
cw_oc   OC   VSS 10f   $ wire-load estimate: folded-cascode output to outbuf, ~60 um
cw_out  OUT  VSS 40f   $ wire-load estimate: outbuf to the CH2 switches and the OUT pin, ~300 um
cw_vmid VMID VSS 40f   $ wire-load estimate: vmid to CH2 and the VMID pin, ~300 um
cw_ib1  IBHS VSS 20f   $ wire-load estimate: bias lines, ~150 um each
cw_ib2  IBCF VSS 20f   $ wire-load estimate
cw_ib3  IBBUF VSS 20f  $ wire-load estimate
cw_ib4  IBVM VSS 20f   $ wire-load estimate
cw_fen  FEN  VSS 20f   $ wire-load estimate: bias block to the tail filter's switch, ~150 um
cw_nrdy NRDY VSS 20f   $ wire-load estimate: bias block to the headstage's input clamp, ~150 um
cw_rst  RST_N VSS 20f  $ wire-load estimate: RST_N pin to the bias block, ~150 um
cw_pbhs PBHS VSS 5f    $ wire-load estimate: headstage PB diode to its tail filter, ~50 um
cw_pbfh PBFHS VSS 5f   $ wire-load estimate: tail filter to the tail's gate, ~50 um
cw_pa   PA   VSS 20f   $ wire-load estimate: phase lines to the CFIA's switches, ~150 um each
cw_pab  PAB  VSS 20f   $ wire-load estimate
cw_pb   PB   VSS 20f   $ wire-load estimate
cw_pbb  PBB  VSS 20f   $ wire-load estimate
cw_qa   QA   VSS 20f   $ wire-load estimate
cw_qab  QAB  VSS 20f   $ wire-load estimate
cw_qb   QB   VSS 20f   $ wire-load estimate
cw_qbb  QBB  VSS 20f   $ wire-load estimate
.ends core_loops
