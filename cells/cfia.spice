* cfia: chopper-stabilized current-feedback instrumentation amplifier, gain 2
* Gm1 (HS, CS through CH1) and Gm2 (OUT/2, VMID/2 through CH2 and two dividers) are matched
* pfet_01v8_lvt pairs with split tails and R_d between the sources; their drain currents sum on two
* fold nodes (fa: M1a + M2b, fb: M1b + M2a). NMOS side: sinks -> cascode pair 3 -> cascode pair 2 -> CH3
* (demodulator) -> cascode pair 1 -> x / OC. PMOS side: load mirror -> cascode pair P1 -> CH4 (demodulator)
* -> cascode pair P2 -> x / OC. Each pair after a chopper (N1, P2) sits on a cascode's output resistance
* (N2 over N3, P1 over the mirror), so its V_GS mismatch, which no chopper removes, is divided by that
* cascode's gain; no chopper swaps x or OC, the two high-impedance nodes that carry current.
* Loop: Gm1*(HS - CS) = Gm2*(OUT - VMID)/2, so OUT - VMID = +2*(HS - CS).
* Phase A (PA = QA = 1): HS->g1a, CS->g1b, OUT->divider a, VMID->divider b, ea->sq, eb->sp,
* pam->px (x side), pbm->po (OC side). Phase B swaps all four choppers.
* Injection ports (the design review, RV-6): the gates of the two post-chopper pairs are nets of their own.
* CGNX / CGNO (N1 on the x / OC side) are joined to IB, and CGPX / CGPO (P2) to CBP, by the channel; a
* bench joins them through 0 V or 1 mV sources, so the injection works on the drawn and extracted cell too.
* Currents (tt, IB = 5 uA): 4 tails x 60 uA, sinks 2 x 125 uA, cascode branches 2 x 5.5 uA, one 5 uA bias
* leg from VDD (plus IB itself): about 256 uA from VDD.
* Impedance level (the design review, RV-3): the tails carry 3x the first cut's 19 uA and R_d is a third of
* its 40 kohm (I_t*R_d 0.8 V at tt as before): the noise power of every current source and of R_d, referred
* to the input, falls 3x.
* 56 devices (the drawing budget): CH1 is NMOS-only (no DC current, gate load only), the NMOS cascode gates
* come from resistors in the IB diode's own branch, and the PMOS cascode gates from a resistor under the
* tails' reference diode.
*
* Written as drawn (layout/cfia.py; the design notes, "Layout of the CFIA"), so that it simulates as its
* extraction does: the kit's models are binned by w, so each MOSFET is its finger width w with m = the
* fingers, and each matched ratio is a ratio of whole fingers of one width (IB diode : sinks 1 : 25,
* reference : tails 3 : 36). mult = m as well: ngspice draws one mismatch value for the m copies, and the
* kit's subcircuits divide it by sqrt(mult), so a device of m fingers has the mismatch of m separate
* fingers, as the extraction has (LVS counts m only). Each resistor is its drawn segments in series, equal
* counts on matched halves; each segment carries the model's head (R = n * head + body), so the body
* lengths are set to keep each resistor's value at tt. No ideal element: the extraction brings the wiring.
* Junctions (ad, as, pd, ps per finger): a strip shared by two fingers gives each 0.145 w and w + 0.29 (gate
* edge included), a strip of one finger's own 0.29 w and 2 (w + 0.29); a unit whose end strips are its own
* gets the mean over its fingers.
* Labelled inner nets of the drawing: x (read by the ocslope bench), dta (read by the cfia bench), fa, fb.
.subckt cfia HS CS OUT VMID OC PA PAB PB PBB QA QAB QB QBB IB CGNX CGNO CBP CGPX CGPO VDD VSS

* ---- bias, from the 5 uA into IB: a self-biased cascoded diode. IB -> RB2 -> vbn3 -> RB1 -> nbg -> XMNBc
* -> nbd -> XMNB. nbg = V_GS(XMNB) is the sinks' gate; vbn3 = nbg + 5 uA*RB1 is the gate of pair 3 and of
* XMNBc (at pair 3's density, so nbd sits where the fold nodes sit and XMNB copies at the sinks' V_DS);
* IB = vbn3 + 5 uA*RB2 is the gate of pair 2 and, through CGNX / CGNO, of pair 1. The fold (the sinks'
* V_DS) is V_GS(XMNB) - V_GS(pair 3) + 5 uA*RB1: XMNB in strong inversion against pair 3 in weak
* inversion, both lvt, so it follows the sinks' V_dsat over corners ----
* IB diode: lvt 12/4, the sinks' unit finger, drawn at the end of the sinks' first row (the sinks are 25 of
* it; one narrower finger put the mirror current at 15-26 uA through the narrow-width shift)
XMNB nbd nbg VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=4 ad={0.145*12} as={0.145*12} pd={12+0.29} ps={12+0.29} nf=1
* its cascode, lvt 75/1 (3 fingers of 25, pair 3's finger) at 5 uA: its V_GS 11 mV above pair 3's at
* 100/1, so nbd sits that far under the fold and the sinks, at the fold's higher V_DS, copy about 0.8 % more
* than 25 x IB (g_ds/I_D 0.6-0.75 /V): the branch current sinks - 2 tails is 5.5 / 6.2 / 4.8 uA (tt /
* slow_cold / fast_hot). At 100/1 it was 4.9 / 5.7 / 4.2 uA once the tails were drawn as whole fingers of
* XMPB's (design notes, "Layout of the CFIA")
XMNBc nbg vbn3 nbd VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad={2*0.29*25/3} as={2*0.29*25/3} pd={(4/3)*(25+0.29)} ps={(4/3)*(25+0.29)} nf=1 m=3 mult=3
* RB1 (0.046 V) puts the fold (0.13-0.18 V) about 0.04 V above the sinks' V_dsat: low, so that Gm1's drain
* stays saturated with its gate at HS = 0.23 V (fast_hot INL); RB2 (0.43 V) sets pair 3's V_DS: 5 uA*RB2 less
* the std - lvt V_GS difference of pairs 2 and 3; res_high_po w 1 (380 ohm a segment + 324.8 ohm/um at tt).
* The bias block's current falls with its res_high_po, so the drops hold over the res corners in the
* channel; with the cfia bench's ideal 5 uA they move with the res corner. RB1 one segment of 28 um
* (9.47 kohm); RB2 eight of 32.975 um (88.7 kohm, as one of 272 um)
XRB1 vbn3 nbg VSS sky130_fd_pr__res_high_po w=1 l=28
XRB2s1 IB rb2_1 VSS sky130_fd_pr__res_high_po w=1 l=32.975
XRB2s2 rb2_1 rb2_2 VSS sky130_fd_pr__res_high_po w=1 l=32.975
XRB2s3 rb2_2 rb2_3 VSS sky130_fd_pr__res_high_po w=1 l=32.975
XRB2s4 rb2_3 rb2_4 VSS sky130_fd_pr__res_high_po w=1 l=32.975
XRB2s5 rb2_4 rb2_5 VSS sky130_fd_pr__res_high_po w=1 l=32.975
XRB2s6 rb2_5 rb2_6 VSS sky130_fd_pr__res_high_po w=1 l=32.975
XRB2s7 rb2_6 rb2_7 VSS sky130_fd_pr__res_high_po w=1 l=32.975
XRB2s8 rb2_7 vbn3 VSS sky130_fd_pr__res_high_po w=1 l=32.975
* 1:1 copy of IB into the tails' reference, cascoded like XMNB so that its V_DS is the sinks' too (the
* cascode branches carry the small difference sinks - 2 tails: a copy error of 1 % moves it by about 20 %;
* 20 mismatch samples gave 5.95 +- 0.87 uA at tt, 6.99 +- 0.99 uA at slow_cold, scratch); XMN2 at the end
* of the sinks' second row
XMN2 n2d nbg VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=4 ad={0.145*12} as={0.145*12} pd={12+0.29} ps={12+0.29} nf=1
XMN2c CBP vbn3 n2d VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad={2*0.29*25/3} as={2*0.29*25/3} pd={(4/3)*(25+0.29)} ps={(4/3)*(25+0.29)} nf=1 m=3 mult=3
* tails' reference diode, std PMOS 66.66/2 (3 fingers of 22.22, the tails' finger) at 5 uA (tails 12x its
* fingers: 60 uA), weak inversion
XMPB vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=22.22 l=2 ad={0.145*22.22} as={0.145*22.22} pd={22.22+0.29} ps={22.22+0.29} nf=1 m=3 mult=3
* RBC under it: CBP = VDD - V_SG(XMPB) - 5 uA*RBC is the PMOS cascodes' gate line. Pair P1 is std PMOS near
* XMPB's density with its n-well on its source (no body effect), so the mirror keeps V_SD of about
* 5 uA*RBC (0.10-0.14 V against its V_dsat 0.05-0.06 V) at every corner; P2, lvt on the same line, takes
* V_SG(std) - V_SG(lvt) from P1 and leaves itself the rest of the mirror's V_SG. RBC three segments of
* 26.22 um (26.7 kohm, as one of 81 um)
XRBCs1 vbp rbc_1 VSS sky130_fd_pr__res_high_po w=1 l=26.22
XRBCs2 rbc_1 rbc_2 VSS sky130_fd_pr__res_high_po w=1 l=26.22
XRBCs3 rbc_2 CBP VSS sky130_fd_pr__res_high_po w=1 l=26.22

* ---- CH1: HS / CS into Gm1, NMOS lvt only (break-before-make PA / PB). No DC flows through CH1, so its
* R_on sets only the gate's settling (R_on about 20 kohm at HS = 0.89 V, slow_cold, against a 5 us phase);
* its charge mismatch is far under the offset budget (about 1 fC x 200 kHz into 100 ohm, est.) ----
XS1a g1a PA HS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad={0.29*2} as={0.29*2} pd={2*(2+0.29)} ps={2*(2+0.29)} nf=1
XS1b g1b PA CS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad={0.29*2} as={0.29*2} pd={2*(2+0.29)} ps={2*(2+0.29)} nf=1
XS1c g1b PB HS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad={0.29*2} as={0.29*2} pd={2*(2+0.29)} ps={2*(2+0.29)} nf=1
XS1d g1a PB CS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad={0.29*2} as={0.29*2} pd={2*(2+0.29)} ps={2*(2+0.29)} nf=1

* ---- CH2: OUT / VMID onto the divider tops (lvt TGs) ----
* W sized against Delta R_on over OUT = 0.16 .. 1.46 V (budget 0.03 % of 2 R_div = 90 ohm; the cfia bench
* prints it as dron_pct: 0.029 % at slow_cold with 42/170 um, 0.049 % with 25/100 um). The PMOS halves'
* channel charge steps OUT at every swap (the design notes, RV-5). NMOS 2 fingers of 21, PMOS 10 of 17, the
* divider's side on the inner strips
XS2an dta PA OUT VSS sky130_fd_pr__nfet_01v8_lvt w=21 l=0.15 ad={0.145*21} as={0.29*21} pd={21+0.29} ps={2*(21+0.29)} nf=1 m=2 mult=2
XS2ap dta PAB OUT VDD sky130_fd_pr__pfet_01v8_lvt w=17 l=0.35 ad={0.145*17} as={6*0.29*17/10} pd={17+0.29} ps={1.2*(17+0.29)} nf=1 m=10 mult=10
XS2bn dtb PA VMID VSS sky130_fd_pr__nfet_01v8_lvt w=21 l=0.15 ad={0.145*21} as={0.29*21} pd={21+0.29} ps={2*(21+0.29)} nf=1 m=2 mult=2
XS2bp dtb PAB VMID VDD sky130_fd_pr__pfet_01v8_lvt w=17 l=0.35 ad={0.145*17} as={6*0.29*17/10} pd={17+0.29} ps={1.2*(17+0.29)} nf=1 m=10 mult=10
XS2cn dtb PB OUT VSS sky130_fd_pr__nfet_01v8_lvt w=21 l=0.15 ad={0.145*21} as={0.29*21} pd={21+0.29} ps={2*(21+0.29)} nf=1 m=2 mult=2
XS2cp dtb PBB OUT VDD sky130_fd_pr__pfet_01v8_lvt w=17 l=0.35 ad={0.145*17} as={6*0.29*17/10} pd={17+0.29} ps={1.2*(17+0.29)} nf=1 m=10 mult=10
XS2dn dta PB VMID VSS sky130_fd_pr__nfet_01v8_lvt w=21 l=0.15 ad={0.145*21} as={0.29*21} pd={21+0.29} ps={2*(21+0.29)} nf=1 m=2 mult=2
XS2dp dta PBB VMID VDD sky130_fd_pr__pfet_01v8_lvt w=17 l=0.35 ad={0.145*17} as={6*0.29*17/10} pd={17+0.29} ps={1.2*(17+0.29)} nf=1 m=10 mult=10

* ---- dividers: 2 x R_div each, R_div = 150 kohm; res_high_po w 0.69 (526 ohm a segment + 471.0 ohm/um at
* tt), eight segments a half, the four halves interleaved. The lower halves' bodies are 5.1 um (1.6 %)
* longer: tap ratio 0.504, which takes back what the taps' re-settling after each swap adds to the chopped
* gain (cfia bench: gain_chop - gain_held = +0.6 %). The drawn taps carry about 80 fF of wiring each (mostly
* the Gm2 gate fingers' coupling to their own source and drain strips), which adds 0.2 % more, so the trim
* is centred on the extracted cell: gain_chop 2.000 at tt there, 1.996 on this netlist alone; +0.5 % at
* slow_cold and -0.45 % at fast_hot (Gm1's and Gm2's common modes, design notes). Upper 8 x 39.585 um
* (153.4 kohm, as one segment of 324.5 um), lower 8 x 40.225 um (155.8 kohm) ----
XRuas1 dta rua_1 VSS sky130_fd_pr__res_high_po w=0.69 l=39.585
XRuas2 rua_1 rua_2 VSS sky130_fd_pr__res_high_po w=0.69 l=39.585
XRuas3 rua_2 rua_3 VSS sky130_fd_pr__res_high_po w=0.69 l=39.585
XRuas4 rua_3 rua_4 VSS sky130_fd_pr__res_high_po w=0.69 l=39.585
XRuas5 rua_4 rua_5 VSS sky130_fd_pr__res_high_po w=0.69 l=39.585
XRuas6 rua_5 rua_6 VSS sky130_fd_pr__res_high_po w=0.69 l=39.585
XRuas7 rua_6 rua_7 VSS sky130_fd_pr__res_high_po w=0.69 l=39.585
XRuas8 rua_7 ta VSS sky130_fd_pr__res_high_po w=0.69 l=39.585
XRlas1 ta rla_1 VSS sky130_fd_pr__res_high_po w=0.69 l=40.225
XRlas2 rla_1 rla_2 VSS sky130_fd_pr__res_high_po w=0.69 l=40.225
XRlas3 rla_2 rla_3 VSS sky130_fd_pr__res_high_po w=0.69 l=40.225
XRlas4 rla_3 rla_4 VSS sky130_fd_pr__res_high_po w=0.69 l=40.225
XRlas5 rla_4 rla_5 VSS sky130_fd_pr__res_high_po w=0.69 l=40.225
XRlas6 rla_5 rla_6 VSS sky130_fd_pr__res_high_po w=0.69 l=40.225
XRlas7 rla_6 rla_7 VSS sky130_fd_pr__res_high_po w=0.69 l=40.225
XRlas8 rla_7 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=40.225
XRubs1 dtb rub_1 VSS sky130_fd_pr__res_high_po w=0.69 l=39.585
XRubs2 rub_1 rub_2 VSS sky130_fd_pr__res_high_po w=0.69 l=39.585
XRubs3 rub_2 rub_3 VSS sky130_fd_pr__res_high_po w=0.69 l=39.585
XRubs4 rub_3 rub_4 VSS sky130_fd_pr__res_high_po w=0.69 l=39.585
XRubs5 rub_4 rub_5 VSS sky130_fd_pr__res_high_po w=0.69 l=39.585
XRubs6 rub_5 rub_6 VSS sky130_fd_pr__res_high_po w=0.69 l=39.585
XRubs7 rub_6 rub_7 VSS sky130_fd_pr__res_high_po w=0.69 l=39.585
XRubs8 rub_7 tb VSS sky130_fd_pr__res_high_po w=0.69 l=39.585
XRlbs1 tb rlb_1 VSS sky130_fd_pr__res_high_po w=0.69 l=40.225
XRlbs2 rlb_1 rlb_2 VSS sky130_fd_pr__res_high_po w=0.69 l=40.225
XRlbs3 rlb_2 rlb_3 VSS sky130_fd_pr__res_high_po w=0.69 l=40.225
XRlbs4 rlb_3 rlb_4 VSS sky130_fd_pr__res_high_po w=0.69 l=40.225
XRlbs5 rlb_4 rlb_5 VSS sky130_fd_pr__res_high_po w=0.69 l=40.225
XRlbs6 rlb_5 rlb_6 VSS sky130_fd_pr__res_high_po w=0.69 l=40.225
XRlbs7 rlb_6 rlb_7 VSS sky130_fd_pr__res_high_po w=0.69 l=40.225
XRlbs8 rlb_7 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=40.225

* ---- tails: 4 x 60 uA (12 x XMPB: 36 fingers of 22.22 each), std PMOS L = 2 for output resistance (DR-11),
* W/L 400 for weak inversion (V_dsat 0.07-0.09 V): V_SD is lowest, 0.25 V (margin 0.18 V), at HS = 0.89 V
* (slow_cold). Below about 0.2 V their current falls with V_SD, unequally for Gm1 and Gm2 (the slow_cold
* INL, design notes). Drawn in one n-well, rows of A B C D D C B A units ----
XMT1a s1a vbp VDD VDD sky130_fd_pr__pfet_01v8 w=22.22 l=2 ad={0.145*22.22} as={0.145*22.22} pd={22.22+0.29} ps={22.22+0.29} nf=1 m=36 mult=36
XMT1b s1b vbp VDD VDD sky130_fd_pr__pfet_01v8 w=22.22 l=2 ad={0.145*22.22} as={0.145*22.22} pd={22.22+0.29} ps={22.22+0.29} nf=1 m=36 mult=36
XMT2a s2a vbp VDD VDD sky130_fd_pr__pfet_01v8 w=22.22 l=2 ad={0.145*22.22} as={0.145*22.22} pd={22.22+0.29} ps={22.22+0.29} nf=1 m=36 mult=36
XMT2b s2b vbp VDD VDD sky130_fd_pr__pfet_01v8 w=22.22 l=2 ad={0.145*22.22} as={0.145*22.22} pd={22.22+0.29} ps={22.22+0.29} nf=1 m=36 mult=36

* ---- Gm1 and Gm2: matched lvt PMOS, bulk tied to source (own n-well: no body effect, Gm1 and Gm2 alike
* at different common modes), W/L 960 at L = 0.5, weak inversion for the lowest V_SG (Gm1 tails' headroom
* at HS = 0.89 V, slow_cold; Gm1 drain's at HS = 0.23 V, fast_hot). L = 1 halved the gain's change between
* corners (their output conductance at Gm1's and Gm2's different V_SD) but its higher V_SG at ss, 0 C sent
* the slow_cold INL at V_clamp 0.58 V to 0.28-0.52 % (design notes). Drawn as 4 units of 6 fingers of 20
* each, every unit in its own n-well tied to its source, one common-centroid array ----
XM1a fa g1a s1a s1a sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad={0.145*20} as={4*0.29*20/6} pd={20+0.29} ps={(8*20+2.32)/6} nf=1 m=24 mult=24
XM1b fb g1b s1b s1b sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad={0.145*20} as={4*0.29*20/6} pd={20+0.29} ps={(8*20+2.32)/6} nf=1 m=24 mult=24
XM2a fb ta s2a s2a sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad={0.145*20} as={4*0.29*20/6} pd={20+0.29} ps={(8*20+2.32)/6} nf=1 m=24 mult=24
XM2b fa tb s2b s2b sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad={0.145*20} as={4*0.29*20/6} pd={20+0.29} ps={(8*20+2.32)/6} nf=1 m=24 mult=24
* R_d (w 2: 201 ohm a segment + 162.3 ohm/um at tt): I_t*R_d = 0.8 V at tt. Four segments of 19.775 um each,
* A B B A A B B A (13.64 kohm, as one of 82.8 um)
XRd1s1 s1a rd1_1 VSS sky130_fd_pr__res_high_po w=2 l=19.775
XRd1s2 rd1_1 rd1_2 VSS sky130_fd_pr__res_high_po w=2 l=19.775
XRd1s3 rd1_2 rd1_3 VSS sky130_fd_pr__res_high_po w=2 l=19.775
XRd1s4 rd1_3 s1b VSS sky130_fd_pr__res_high_po w=2 l=19.775
XRd2s1 s2a rd2_1 VSS sky130_fd_pr__res_high_po w=2 l=19.775
XRd2s2 rd2_1 rd2_2 VSS sky130_fd_pr__res_high_po w=2 l=19.775
XRd2s3 rd2_2 rd2_3 VSS sky130_fd_pr__res_high_po w=2 l=19.775
XRd2s4 rd2_3 s2b VSS sky130_fd_pr__res_high_po w=2 l=19.775

* ---- sinks: 2 x 125 uA (25 x XMNB, 25 fingers of 12/4), drawn in two rows with XMNB and XMN2: 2 tails plus
* the 6 uA of the cascode branch. lvt at V_dsat 0.10-0.14 V: the kit's NMOS white noise is about 2 x 4kT*g_m
* (gamma near 2, against 0.7 for its PMOS), so a sink at 2.5x a tail's current made ten times a tail's noise
* power; the lvt model and a g_m/I_D of 12-14 (against 15) take some of it back; L = 4 for its chopped 1/f
* residual. Their V_dsat and the fold level trade the fast_hot INL (a low fold) against the post-chopper
* injection (the sinks' r_o under the cascodes): 16/4 units gave INL 0.10 % and injection 2.2 uV/mV at
* fast_hot, 8/4 units 0.28 % and 1.4 ----
XMSa fa nbg VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=4 ad={0.145*12} as={0.145*12} pd={12+0.29} ps={12+0.29} nf=1 m=25 mult=25
XMSb fb nbg VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=4 ad={0.145*12} as={0.145*12} pd={12+0.29} ps={12+0.29} nf=1 m=25 mult=25

* ---- cascode pair 3, lvt on vbn3 (before CH3: chopped), weak inversion (W/L 100; 2 units of 2 fingers of
* 25 each, A B B A, the fold nodes on the end strips). With pair 2 it makes the impedance under CH3
* gm*r_o x gm*r_o x r_fold, on which pair 1 sits (RV-6: 1 mV on a pair-1 gate moved the held offset by
* 26-39 uV with pair 2 alone under it, 0.2-0.3 uV with pair 3 added) ----
XMC3a ga vbn3 fa VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad={0.145*25} as={0.29*25} pd={25+0.29} ps={2*(25+0.29)} nf=1 m=4 mult=4
XMC3b gb vbn3 fb VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad={0.145*25} as={0.29*25} pd={25+0.29} ps={2*(25+0.29)} nf=1 m=4 mult=4
* ---- cascode pair 2, standard NMOS on IB (before CH3: chopped); its V_DS is V_GS(std) - V_GS(lvt) of
* pairs 2 and 1 on the same gate line. 2 units of one finger of 5 each, A B B A ----
XMC2a ea IB ga VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad={0.29*5} as={0.29*5} pd={2*(5+0.29)} ps={2*(5+0.29)} nf=1 m=2 mult=2
XMC2b eb IB gb VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad={0.29*5} as={0.29*5} pd={2*(5+0.29)} ps={2*(5+0.29)} nf=1 m=2 mult=2

* ---- CH3: demodulator, NMOS on QA / QB (make-before-break). W 64 (4 fingers of 16, ea / eb on the end
* strips): pair 1's chopped injection fell with the width of these current-carrying switches (1 / 2 / 8 /
* 32 um: 1.54 / 1.51 / 1.32 / 0.96 uV/mV at tt) ----
XS3a ea QA sq VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad={1.5*0.29*16/2} as={0.145*16} pd={1.5*(16+0.29)} ps={16+0.29} nf=1 m=4 mult=4
XS3b eb QA sp VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad={1.5*0.29*16/2} as={0.145*16} pd={1.5*(16+0.29)} ps={16+0.29} nf=1 m=4 mult=4
XS3c ea QB sp VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad={1.5*0.29*16/2} as={0.145*16} pd={1.5*(16+0.29)} ps={16+0.29} nf=1 m=4 mult=4
XS3d eb QB sq VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad={1.5*0.29*16/2} as={0.145*16} pd={1.5*(16+0.29)} ps={16+0.29} nf=1 m=4 mult=4

* ---- cascode pair 1, lvt 20/1 (after CH3; 2 units of one finger of 10 each, A B B A), gates CGNX / CGNO
* (joined to IB in the channel); drains x (mirror side) and OC; pair 2 keeps V_GS(std 10/1) - V_GS(lvt
* 20/1), 0.13-0.15 V ----
XMC1p x CGNX sp VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad={0.29*10} as={0.29*10} pd={2*(10+0.29)} ps={2*(10+0.29)} nf=1 m=2 mult=2
XMC1q OC CGNO sq VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad={0.29*10} as={0.29*10} pd={2*(10+0.29)} ps={2*(10+0.29)} nf=1 m=2 mult=2

* ---- PMOS load mirror, 5-6 uA each, gates on x: standard PMOS (V_SG 0.82-1.01 V, against 0.72-0.97 V of
* the first landing's lvt 10/4, of which 0.3-0.38 V was its own V_dsat): under its V_SG the stack mirror + P1
* + CH4 + P2 fits at fast_hot; W/L 200 (weak inversion) keeps x at 0.61 V at slow_cold for the NMOS stack.
* 12 fingers of 16.665 each, interdigitated in pairs a b b a on one diffusion (XML*: instance names are
* case-blind) ----
XMLa pam x VDD VDD sky130_fd_pr__pfet_01v8 w=16.665 l=1 ad={0.145*16.665} as={0.145*16.665} pd={16.665+0.29} ps={16.665+0.29} nf=1 m=12 mult=12
XMLb pbm x VDD VDD sky130_fd_pr__pfet_01v8 w=16.665 l=1 ad={0.145*16.665} as={0.145*16.665} pd={16.665+0.29} ps={16.665+0.29} nf=1 m=12 mult=12
* ---- cascode pair P1, std PMOS near XMPB's density (66.66/2 at 5-6 uA, 2 units of 2 fingers of 16.665, A B
* B A, each unit in an n-well on its source), on CBP, before CH4: chopped with the mirror ----
XMPCa pad CBP pam pam sky130_fd_pr__pfet_01v8 w=16.665 l=2 ad={0.145*16.665} as={0.29*16.665} pd={16.665+0.29} ps={2*(16.665+0.29)} nf=1 m=4 mult=4
XMPCb pbd CBP pbm pbm sky130_fd_pr__pfet_01v8 w=16.665 l=2 ad={0.145*16.665} as={0.29*16.665} pd={16.665+0.29} ps={2*(16.665+0.29)} nf=1 m=4 mult=4

* ---- CH4: demodulator, lvt PMOS on QAB / QBB (make-before-break), between P1's drains and P2's sources:
* the overlap ties pad to pbd and px to po, which rest within a few mV of each other. W 32 (2 fingers of 16,
* P1's side on the end strips): P2's chopped injection 0.62 / 0.48 / 0.67 uV/mV at 8 / 32 / 64 um (tt) ----
XS4a pad QAB px VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad={0.29*16} as={0.145*16} pd={2*(16+0.29)} ps={16+0.29} nf=1 m=2 mult=2
XS4b pbd QAB po VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad={0.29*16} as={0.145*16} pd={2*(16+0.29)} ps={16+0.29} nf=1 m=2 mult=2
XS4c pad QBB po VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad={0.29*16} as={0.145*16} pd={2*(16+0.29)} ps={16+0.29} nf=1 m=2 mult=2
XS4d pbd QBB px VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad={0.29*16} as={0.145*16} pd={2*(16+0.29)} ps={16+0.29} nf=1 m=2 mult=2

* ---- cascode pair P2, lvt 40/1 (after CH4; 2 units of one finger of 20 each, A B B A), gates CGPX / CGPO
* (joined to CBP in the channel); drains x and OC ----
XMPDx x CGPX px VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad={0.29*20} as={0.29*20} pd={2*(20+0.29)} ps={2*(20+0.29)} nf=1 m=2 mult=2
XMPDo OC CGPO po VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad={0.29*20} as={0.29*20} pd={2*(20+0.29)} ps={2*(20+0.29)} nf=1 m=2 mult=2

.ends cfia
