* interface bench, schematic view: chop_ctrl as its synthesised hd cells (transistors) into chopdrv, the CFIA's switches as load
* chop_ctrl (cells/chop_ctrl.spice, the kit's sky130_fd_sc_hd cells from rtl/chop_ctrl.sv) drives PH over its
* 10 fF wire into chopdrv (cells/chopdrv.spice); each of chopdrv's eight lines carries the gates of the
* CFIA's chopper switches that cells/cfia.spice puts on it (same devices and sizes, their channels on DC
* sources at the channel's operating point) and the 20 fF wire estimate of cells/channel.spice.
* Pins as the rig drives them (benches/rig.spice): CLK_CHOP 200 kHz, 5 ns edges, through 50 Ohm, first
* rising edge at 2 us; RST_N, CHOP_EN, TEST and TEST_B through 1 kOhm with 10 ns edges; VALID into 1 pF;
* the supply through 1 Ohm. Rising clock edge k starts at 2 + 5k us; each pin moves 1 us after an edge.
* The sequence (edge numbers k; a pin acts at the third edge after it moves: two synchroniser stages):
*   reset      RST_N low until 1 us, CHOP_EN high: PH first toggles at k = 2
*   45 % duty  clock cycles k = 3 .. 5 high for 2.25 us (falls 0.25 us early); rising edges unmoved
*   stop       CHOP_EN low after k = 5: PH stays in A from k = 8
*   start      CHOP_EN high after k = 8: PH toggles from k = 11
*   hold A     TEST high after k = 12 (TEST_B low): PH stays in A from k = 15; TEST low after k = 16
*   hold B     TEST_B high after k = 18, TEST high after k = 19: PH stays in B from k = 22
*   restart    TEST low after k = 23 (PH toggles from k = 26), TEST_B low after k = 26
*   reset      RST_N low at 138 us (PH in B: A at once), high at 140 us: PH toggles from k = 30
* Each mode is entered where running would have toggled PH the other way, and held for three edges.
* The run ends at 160 us. VALID, which rises at the 66th edge of running (325 us), stays low throughout:
* its count is the logic bench's, on the RTL and on the gate netlist (a 535 us run of this bench's first
* sequence at tt, on transistors and before chop_ctrl's clock buffer, had it 326.0 us after RST_N's
* release). The expected edges are the RTL's under the same pins (tb/interface_ref.sv writes
* benches/interface_expected.txt, make interface-ref); measure/interface.py compares this run's waveform
* (interface.raw) with them and prints phase_errors, ph_first_us, ph_imbalance_ns, valid_us and
* valid_errors.
.include cells/chop_ctrl.spice
.include cells/chopdrv.spice
* KLU: the same transient at about 0.7 of the time with the default solver (no .noise here, which KLU lacks).
* Device bypass (a device whose terminal voltages moved less than the tolerances keeps its last currents):
* a run of the first 185 us sequence at tt took 69 s of CPU in place of about 93 s, with the same edges.
* reltol stays the configuration's 1e-4: with ngspice's default 1e-3 (and trtol=1), synchroniser stages took a pin one clock edge early at tt
* (12 phase errors; design notes, the interface bench)
.options klu
.options bypass=1

vsup sup 0 {vdd}
rsup sup vdd 1

* ---- pins ----
* CLK_CHOP: a 50 % clock, and under it a train of 3 pulses that takes each high time 0.25 us short in
* cycles 3 .. 5 (the two sources' 5 ns ramps at 2.5 us cancel, so the clock falls once, at 2.25 us)
vclk  clk0 0 pulse(0 {vdd} 2u 5n 5n 2.495u 5u)
vc45  clk1 clk0 pulse(0 {-vdd} 19.25u 5n 5n 245n 5u 3)
rclk  clk1 clk 50
vrst  rst0 0 pwl(0 0 1u 0 1.01u {vdd} 138u {vdd} 138.01u 0 140u 0 140.01u {vdd})
rrst  rst0 rstn 1k
ven   en0 0 pwl(0 {vdd} 28u {vdd} 28.01u 0 43u 0 43.01u {vdd})
ren   en0 chopen 1k
vtst  tst0 0 pwl(0 0 63u 0 63.01u {vdd} 83u {vdd} 83.01u 0 98u 0 98.01u {vdd} 118u {vdd} 118.01u 0)
rtst  tst0 test 1k
vtstb tstb0 0 pwl(0 0 93u 0 93.01u {vdd} 133u {vdd} 133.01u 0)
rtstb tstb0 testb 1k
cw_rst rstn 0 20f        $ wire-load estimate of cells/channel.spice: RST_N pin to the blocks
cval  valid 0 1p         $ the rig's VALID load: a pad's input and its wire

* ---- the logic and the phase generator, wired as in cells/channel.spice ----
xctl  clk rstn chopen test testb ph valid vdd 0 chop_ctrl
cw_ph ph 0 10f           $ wire-load estimate: chop_ctrl's PH flip-flop to chopdrv, ~80 um
xdrv  ph pa pab pb pbb qa qab qb qbb vdd 0 chopdrv

* ---- the CFIA's switches on each line, as cells/cfia.spice has them; each channel on a DC source at
* the node voltage of the channel's operating point (phase A held, analog core): CH1 at V_clamp (HS, CS,
* g1a, g1b), CH2 at VDD/2 (OUT, VMID, the divider tops), CH3 at 0.46 V (ea, eb, sq, sp: 0.43-0.52 V over
* the corners), CH4 at VDD - 0.57 V (pad, pbd, px, po: 0.49-0.64 V under VDD over the corners)
vs1 s1 0 {vclamp}
vs2 s2 0 {vdd/2}
vs3 s3 0 0.46
vs4 s4 0 {vdd-0.57}
* CH1, NMOS lvt 2/0.15: PA (S1a, S1b), PB (S1c, S1d)
XS1a s1 pa s1 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad={0.29*2} as={0.29*2} pd={2*(2+0.29)} ps={2*(2+0.29)} nf=1
XS1b s1 pa s1 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad={0.29*2} as={0.29*2} pd={2*(2+0.29)} ps={2*(2+0.29)} nf=1
XS1c s1 pb s1 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad={0.29*2} as={0.29*2} pd={2*(2+0.29)} ps={2*(2+0.29)} nf=1
XS1d s1 pb s1 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad={0.29*2} as={0.29*2} pd={2*(2+0.29)} ps={2*(2+0.29)} nf=1
* CH2, TGs: NMOS lvt 2 x 21/0.15 on PA, PB; PMOS lvt 10 x 17/0.35 on PAB, PBB
XS2an s2 pa s2 0 sky130_fd_pr__nfet_01v8_lvt w=21 l=0.15 ad={0.145*21} as={0.29*21} pd={21+0.29} ps={2*(21+0.29)} nf=1 m=2 mult=2
XS2bn s2 pa s2 0 sky130_fd_pr__nfet_01v8_lvt w=21 l=0.15 ad={0.145*21} as={0.29*21} pd={21+0.29} ps={2*(21+0.29)} nf=1 m=2 mult=2
XS2cn s2 pb s2 0 sky130_fd_pr__nfet_01v8_lvt w=21 l=0.15 ad={0.145*21} as={0.29*21} pd={21+0.29} ps={2*(21+0.29)} nf=1 m=2 mult=2
XS2dn s2 pb s2 0 sky130_fd_pr__nfet_01v8_lvt w=21 l=0.15 ad={0.145*21} as={0.29*21} pd={21+0.29} ps={2*(21+0.29)} nf=1 m=2 mult=2
XS2ap s2 pab s2 vdd sky130_fd_pr__pfet_01v8_lvt w=17 l=0.35 ad={0.145*17} as={6*0.29*17/10} pd={17+0.29} ps={1.2*(17+0.29)} nf=1 m=10 mult=10
XS2bp s2 pab s2 vdd sky130_fd_pr__pfet_01v8_lvt w=17 l=0.35 ad={0.145*17} as={6*0.29*17/10} pd={17+0.29} ps={1.2*(17+0.29)} nf=1 m=10 mult=10
XS2cp s2 pbb s2 vdd sky130_fd_pr__pfet_01v8_lvt w=17 l=0.35 ad={0.145*17} as={6*0.29*17/10} pd={17+0.29} ps={1.2*(17+0.29)} nf=1 m=10 mult=10
XS2dp s2 pbb s2 vdd sky130_fd_pr__pfet_01v8_lvt w=17 l=0.35 ad={0.145*17} as={6*0.29*17/10} pd={17+0.29} ps={1.2*(17+0.29)} nf=1 m=10 mult=10
* CH3, NMOS 4 x 16/0.15: QA (S3a, S3b), QB (S3c, S3d)
XS3a s3 qa s3 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad={1.5*0.29*16/2} as={0.145*16} pd={1.5*(16+0.29)} ps={16+0.29} nf=1 m=4 mult=4
XS3b s3 qa s3 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad={1.5*0.29*16/2} as={0.145*16} pd={1.5*(16+0.29)} ps={16+0.29} nf=1 m=4 mult=4
XS3c s3 qb s3 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad={1.5*0.29*16/2} as={0.145*16} pd={1.5*(16+0.29)} ps={16+0.29} nf=1 m=4 mult=4
XS3d s3 qb s3 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad={1.5*0.29*16/2} as={0.145*16} pd={1.5*(16+0.29)} ps={16+0.29} nf=1 m=4 mult=4
* CH4, PMOS lvt 2 x 16/0.35: QAB (S4a, S4b), QBB (S4c, S4d)
XS4a s4 qab s4 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad={0.29*16} as={0.145*16} pd={2*(16+0.29)} ps={16+0.29} nf=1 m=2 mult=2
XS4b s4 qab s4 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad={0.29*16} as={0.145*16} pd={2*(16+0.29)} ps={16+0.29} nf=1 m=2 mult=2
XS4c s4 qbb s4 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad={0.29*16} as={0.145*16} pd={2*(16+0.29)} ps={16+0.29} nf=1 m=2 mult=2
XS4d s4 qbb s4 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad={0.29*16} as={0.145*16} pd={2*(16+0.29)} ps={16+0.29} nf=1 m=2 mult=2
* wire-load estimates of cells/channel.spice: phase lines to the CFIA's switches, ~150 um each
cw_pa  pa  0 20f
cw_pab pab 0 20f
cw_pb  pb  0 20f
cw_pbb pbb 0 20f
cw_qa  qa  0 20f
cw_qab qab 0 20f
cw_qb  qb  0 20f
cw_qbb qbb 0 20f

.control
set num_threads=1
save v(vdd) v(clk) v(rstn) v(chopen) v(test) v(testb) v(ph) v(valid) v(pa) v(pb) v(qa) v(qb)
* steps of at most 50 ns, as the channel's decks: with 0.5 us allowed, a step of 0.4 us that ended at a clock
* edge's breakpoint flipped a synchroniser's Q while CLK_CHOP was low (fast_hot and every tt sample tried)
tran 50n 160u 0 50n
set filetype=ascii
write interface.raw v(vdd) v(clk) v(rstn) v(chopen) v(test) v(testb) v(ph) v(valid) v(pa) v(pb) v(qa) v(qb)
.endc
.end
