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
* Currents (tt, IB = 5 uA): 4 tails x 58-60 uA, sinks 2 x 125 uA, cascode branches 2 x 6.3 uA, one 5 uA bias
* leg from VDD (plus IB itself): about 255 uA from VDD.
* Impedance level (the design review, RV-3): the tails carry 3x the first cut's 19 uA and R_d is a third of
* its 40 kohm (I_t*R_d 0.8 V at tt as before): the noise power of every current source and of R_d, referred
* to the input, falls 3x.
* 56 devices (the drawing budget): CH1 is NMOS-only (no DC current, gate load only), the NMOS cascode gates
* come from resistors in the IB diode's own branch, and the PMOS cascode gates from a resistor under the
* tails' reference diode. The inner net x (the mirror's diode node) is read by the ocslope bench: label it
* when the cell is drawn.
.subckt cfia HS CS OUT VMID OC PA PAB PB PBB QA QAB QB QBB IB CGNX CGNO CBP CGPX CGPO VDD VSS

* ---- bias, from the 5 uA into IB: a self-biased cascoded diode. IB -> RB2 -> vbn3 -> RB1 -> nbg -> XMNBc
* -> nbd -> XMNB. nbg = V_GS(XMNB) is the sinks' gate; vbn3 = nbg + 5 uA*RB1 is the gate of pair 3 and of
* XMNBc (at pair 3's density, so nbd sits where the fold nodes sit and XMNB copies at the sinks' V_DS);
* IB = vbn3 + 5 uA*RB2 is the gate of pair 2 and, through CGNX / CGNO, of pair 1. The fold (the sinks'
* V_DS) is V_GS(XMNB) - V_GS(pair 3) + 5 uA*RB1: XMNB in strong inversion against pair 3 in weak
* inversion, both lvt, so it follows the sinks' V_dsat over corners ----
* IB diode: lvt 12/4, the sinks' unit finger (the sinks are 25 of it; one narrower finger put the mirror
* current at 15-26 uA through the narrow-width shift)
XMNB nbd nbg VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=4 ad={12*0.29} as={12*0.29} pd={2*(12+0.29)} ps={2*(12+0.29)} nf=1
* its cascode, lvt 100/1 at 5 uA: near pair 3's density (100/1 at 6.3 uA)
XMNBc nbg vbn3 nbd VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad={100*0.29} as={100*0.29} pd={2*(100+0.29)} ps={2*(100+0.29)} nf=1
* RB1 (0.046 V) puts the fold (0.13-0.18 V) about 0.04 V above the sinks' V_dsat: low, so that Gm1's drain
* stays saturated with its gate at HS = 0.23 V (fast_hot INL); RB2 (0.43 V) sets pair 3's V_DS: 5 uA*RB2 less
* the std - lvt V_GS difference of pairs 2 and 3; res_high_po w 1 (300 + 317.7 ohm/um). The bias block's
* current falls with its res_high_po, so the drops hold over the res corners in the channel; with the cfia
* bench's ideal 5 uA they move with the res corner
XRB1 vbn3 nbg VSS sky130_fd_pr__res_high_po w=1 l=28
XRB2 IB vbn3 VSS sky130_fd_pr__res_high_po w=1 l=272
* 1:1 copy of IB into the tails' reference, cascoded like XMNB so that its V_DS is the sinks' too (the
* cascode branches carry the small difference sinks - 2 tails: a copy error of 1 % moves it by about 20 %;
* 20 mismatch samples gave 5.95 +- 0.87 uA at tt, 6.99 +- 0.99 uA at slow_cold, scratch)
XMN2 n2d nbg VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=4 ad={12*0.29} as={12*0.29} pd={2*(12+0.29)} ps={2*(12+0.29)} nf=1
XMN2c CBP vbn3 n2d VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad={100*0.29} as={100*0.29} pd={2*(100+0.29)} ps={2*(100+0.29)} nf=1
* tails' reference diode, std PMOS 66.67/2 at 5 uA (tails 12x its W: 60 uA), weak inversion
XMPB vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=66.67 l=2 ad={66.67*0.29} as={66.67*0.29} pd={2*(66.67+0.29)} ps={2*(66.67+0.29)} nf=1
* RBC under it: CBP = VDD - V_SG(XMPB) - 5 uA*RBC is the PMOS cascodes' gate line. Pair P1 is std PMOS near
* XMPB's density with its n-well on its source (no body effect), so the mirror keeps V_SD of about
* 5 uA*RBC (0.10-0.14 V against its V_dsat 0.05-0.06 V) at every corner; P2, lvt on the same line, takes
* V_SG(std) - V_SG(lvt) from P1 and leaves itself the rest of the mirror's V_SG
XRBC vbp CBP VSS sky130_fd_pr__res_high_po w=1 l=81
Cbc CBP VSS 10f $ wire-load estimate

* ---- CH1: HS / CS into Gm1, NMOS lvt only (break-before-make PA / PB). No DC flows through CH1, so its
* R_on sets only the gate's settling (R_on about 20 kohm at HS = 0.89 V, slow_cold, against a 5 us phase);
* its charge mismatch is far under the offset budget (about 1 fC x 200 kHz into 100 ohm, est.) ----
XS1a g1a PA HS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} nf=1
XS1b g1b PA CS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} nf=1
XS1c g1b PB HS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} nf=1
XS1d g1a PB CS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} nf=1

* ---- CH2: OUT / VMID onto the divider tops (lvt TGs) ----
* W sized against Delta R_on over OUT = 0.16 .. 1.46 V (budget 0.03 % of 2 R_div = 90 ohm; the cfia bench
* prints it as dron_pct: 0.029 % at slow_cold with 42/170 um, 0.049 % with 25/100 um). The PMOS halves'
* channel charge steps OUT at every swap (the design notes, RV-5)
XS2an dta PA OUT VSS sky130_fd_pr__nfet_01v8_lvt w=42 l=0.15 ad={42*0.29} as={42*0.29} pd={2*(42+0.29)} ps={2*(42+0.29)} nf=1
XS2ap dta PAB OUT VDD sky130_fd_pr__pfet_01v8_lvt w=170 l=0.35 ad={170*0.29} as={170*0.29} pd={2*(170+0.29)} ps={2*(170+0.29)} nf=1
XS2bn dtb PA VMID VSS sky130_fd_pr__nfet_01v8_lvt w=42 l=0.15 ad={42*0.29} as={42*0.29} pd={2*(42+0.29)} ps={2*(42+0.29)} nf=1
XS2bp dtb PAB VMID VDD sky130_fd_pr__pfet_01v8_lvt w=170 l=0.35 ad={170*0.29} as={170*0.29} pd={2*(170+0.29)} ps={2*(170+0.29)} nf=1
XS2cn dtb PB OUT VSS sky130_fd_pr__nfet_01v8_lvt w=42 l=0.15 ad={42*0.29} as={42*0.29} pd={2*(42+0.29)} ps={2*(42+0.29)} nf=1
XS2cp dtb PBB OUT VDD sky130_fd_pr__pfet_01v8_lvt w=170 l=0.35 ad={170*0.29} as={170*0.29} pd={2*(170+0.29)} ps={2*(170+0.29)} nf=1
XS2dn dta PB VMID VSS sky130_fd_pr__nfet_01v8_lvt w=42 l=0.15 ad={42*0.29} as={42*0.29} pd={2*(42+0.29)} ps={2*(42+0.29)} nf=1
XS2dp dta PBB VMID VDD sky130_fd_pr__pfet_01v8_lvt w=170 l=0.35 ad={170*0.29} as={170*0.29} pd={2*(170+0.29)} ps={2*(170+0.29)} nf=1

* ---- dividers: 2 x R_div each, R_div = 150 kohm (w 0.69: 409 + 460.7 ohm/um) ----
* lower halves 3.8 um (1.2 %) longer: tap ratio 0.503, gain 2 / 1.006, which takes back what the taps'
* re-settling after each swap adds to the chopped gain (cfia bench: gain_chop - gain_held = +0.85 %); the
* chopped gain is 2.000 at tt, +0.49 % at slow_cold and -0.43 % at fast_hot (Gm1's and Gm2's common modes,
* design notes)
XRua dta ta VSS sky130_fd_pr__res_high_po w=0.69 l=324.5
XRla ta VSS VSS sky130_fd_pr__res_high_po w=0.69 l=328.3
XRub dtb tb VSS sky130_fd_pr__res_high_po w=0.69 l=324.5
XRlb tb VSS VSS sky130_fd_pr__res_high_po w=0.69 l=328.3
Cta ta VSS 5f $ wire-load estimate
Ctb tb VSS 5f $ wire-load estimate

* ---- tails: 4 x 60 uA (12 x XMPB), std PMOS L = 2 for output resistance (DR-11), W/L 400 for weak
* inversion (V_dsat 0.07-0.09 V): V_SD is lowest, 0.25 V (margin 0.18 V), at HS = 0.89 V (slow_cold). Below
* about 0.2 V their current falls with V_SD, unequally for Gm1 and Gm2 (the slow_cold INL, design notes) ----
XMT1a s1a vbp VDD VDD sky130_fd_pr__pfet_01v8 w=800 l=2 ad={800*0.29} as={800*0.29} pd={2*(800+0.29)} ps={2*(800+0.29)} nf=1
XMT1b s1b vbp VDD VDD sky130_fd_pr__pfet_01v8 w=800 l=2 ad={800*0.29} as={800*0.29} pd={2*(800+0.29)} ps={2*(800+0.29)} nf=1
XMT2a s2a vbp VDD VDD sky130_fd_pr__pfet_01v8 w=800 l=2 ad={800*0.29} as={800*0.29} pd={2*(800+0.29)} ps={2*(800+0.29)} nf=1
XMT2b s2b vbp VDD VDD sky130_fd_pr__pfet_01v8 w=800 l=2 ad={800*0.29} as={800*0.29} pd={2*(800+0.29)} ps={2*(800+0.29)} nf=1

* ---- Gm1 and Gm2: matched lvt PMOS, bulk tied to source (own n-well: no body effect, Gm1 and Gm2 alike
* at different common modes), W/L 960 at L = 0.5, weak inversion for the lowest V_SG (Gm1 tails' headroom
* at HS = 0.89 V, slow_cold; Gm1 drain's at HS = 0.23 V, fast_hot). L = 1 halved the gain's change between
* corners (their output conductance at Gm1's and Gm2's different V_SD) but its higher V_SG at ss, 0 C sent
* the slow_cold INL at V_clamp 0.58 V to 0.28-0.52 % (design notes) ----
XM1a fa g1a s1a s1a sky130_fd_pr__pfet_01v8_lvt w=480 l=0.5 ad={480*0.29} as={480*0.29} pd={2*(480+0.29)} ps={2*(480+0.29)} nf=1
XM1b fb g1b s1b s1b sky130_fd_pr__pfet_01v8_lvt w=480 l=0.5 ad={480*0.29} as={480*0.29} pd={2*(480+0.29)} ps={2*(480+0.29)} nf=1
XM2a fb ta s2a s2a sky130_fd_pr__pfet_01v8_lvt w=480 l=0.5 ad={480*0.29} as={480*0.29} pd={2*(480+0.29)} ps={2*(480+0.29)} nf=1
XM2b fa tb s2b s2b sky130_fd_pr__pfet_01v8_lvt w=480 l=0.5 ad={480*0.29} as={480*0.29} pd={2*(480+0.29)} ps={2*(480+0.29)} nf=1
* R_d = 13.3 kohm (w 2: 160 + 158.8 ohm/um): I_t*R_d = 0.8 V at tt
XRd1 s1a s1b VSS sky130_fd_pr__res_high_po w=2 l=82.8
XRd2 s2a s2b VSS sky130_fd_pr__res_high_po w=2 l=82.8

* ---- sinks: 2 x 125 uA (25 x XMNB, 300/4): 2 tails plus the 6 uA of the cascode branch. lvt at V_dsat
* 0.10-0.14 V: the kit's NMOS white noise is about 2 x 4kT*g_m (gamma near 2, against 0.7 for its PMOS), so
* a sink at 2.5x a tail's current made ten times a tail's noise power; the lvt model and a g_m/I_D of 12-14
* (against 15) take some of it back; L = 4 for its chopped 1/f residual. Their V_dsat and the fold level
* trade the fast_hot INL (a low fold) against the post-chopper injection (the sinks' r_o under the
* cascodes): 16/4 units gave INL 0.10 % and injection 2.2 uV/mV at fast_hot, 8/4 units 0.28 % and 1.4 ----
XMSa fa nbg VSS VSS sky130_fd_pr__nfet_01v8_lvt w=300 l=4 ad={300*0.29} as={300*0.29} pd={2*(300+25*0.29)} ps={2*(300+25*0.29)} nf=25
XMSb fb nbg VSS VSS sky130_fd_pr__nfet_01v8_lvt w=300 l=4 ad={300*0.29} as={300*0.29} pd={2*(300+25*0.29)} ps={2*(300+25*0.29)} nf=25
Cfa fa VSS 20f $ wire-load estimate
Cfb fb VSS 20f $ wire-load estimate

* ---- cascode pair 3, lvt on vbn3 (before CH3: chopped), weak inversion (W/L 100). With pair 2 it makes
* the impedance under CH3 gm*r_o x gm*r_o x r_fold, on which pair 1 sits (RV-6: 1 mV on a pair-1 gate moved
* the held offset by 26-39 uV with pair 2 alone under it, 0.2-0.3 uV with pair 3 added) ----
XMC3a ga vbn3 fa VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad={100*0.29} as={100*0.29} pd={2*(100+0.29)} ps={2*(100+0.29)} nf=1
XMC3b gb vbn3 fb VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad={100*0.29} as={100*0.29} pd={2*(100+0.29)} ps={2*(100+0.29)} nf=1
* ---- cascode pair 2, standard NMOS on IB (before CH3: chopped); its V_DS is V_GS(std) - V_GS(lvt) of
* pairs 2 and 1 on the same gate line ----
XMC2a ea IB ga VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)} nf=1
XMC2b eb IB gb VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)} nf=1

* ---- CH3: demodulator, NMOS on QA / QB (make-before-break). W 64: pair 1's chopped injection fell with the
* width of these current-carrying switches (1 / 2 / 8 / 32 um: 1.54 / 1.51 / 1.32 / 0.96 uV/mV at tt) ----
XS3a ea QA sq VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 ad={64*0.29} as={64*0.29} pd={2*(64+0.29)} ps={2*(64+0.29)} nf=1
XS3b eb QA sp VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 ad={64*0.29} as={64*0.29} pd={2*(64+0.29)} ps={2*(64+0.29)} nf=1
XS3c ea QB sp VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 ad={64*0.29} as={64*0.29} pd={2*(64+0.29)} ps={2*(64+0.29)} nf=1
XS3d eb QB sq VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 ad={64*0.29} as={64*0.29} pd={2*(64+0.29)} ps={2*(64+0.29)} nf=1

* ---- cascode pair 1, lvt 20/1 (after CH3), gates CGNX / CGNO (joined to IB in the channel); drains x
* (mirror side) and OC; pair 2 keeps V_GS(std 10/1) - V_GS(lvt 20/1), 0.13-0.15 V ----
XMC1p x CGNX sp VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)} nf=1
XMC1q OC CGNO sq VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)} nf=1

* ---- PMOS load mirror, 6.3 uA each, gates on x: standard PMOS (V_SG 0.82-1.01 V, against 0.72-0.97 V of
* the first landing's lvt 10/4, of which 0.3-0.38 V was its own V_dsat): under its V_SG the stack mirror + P1
* + CH4 + P2 fits at fast_hot; W/L 200 (weak inversion) keeps x at 0.61 V at slow_cold for the NMOS stack
* (XML*: instance names are case-blind) ----
XMLa pam x VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=1 ad={200*0.29} as={200*0.29} pd={2*(200+0.29)} ps={2*(200+0.29)} nf=1
XMLb pbm x VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=1 ad={200*0.29} as={200*0.29} pd={2*(200+0.29)} ps={2*(200+0.29)} nf=1
* ---- cascode pair P1, std PMOS at XMPB's density (66.67/2 at 5 uA), n-well on its source, on CBP, before
* CH4: chopped with the mirror ----
XMPCa pad CBP pam pam sky130_fd_pr__pfet_01v8 w=66.67 l=2 ad={66.67*0.29} as={66.67*0.29} pd={2*(66.67+0.29)} ps={2*(66.67+0.29)} nf=1
XMPCb pbd CBP pbm pbm sky130_fd_pr__pfet_01v8 w=66.67 l=2 ad={66.67*0.29} as={66.67*0.29} pd={2*(66.67+0.29)} ps={2*(66.67+0.29)} nf=1

* ---- CH4: demodulator, lvt PMOS on QAB / QBB (make-before-break), between P1's drains and P2's sources:
* the overlap ties pad to pbd and px to po, which rest within a few mV of each other. W 32: P2's chopped
* injection 0.62 / 0.48 / 0.67 uV/mV at 8 / 32 / 64 um (tt) ----
XS4a pad QAB px VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad={32*0.29} as={32*0.29} pd={2*(32+0.29)} ps={2*(32+0.29)} nf=1
XS4b pbd QAB po VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad={32*0.29} as={32*0.29} pd={2*(32+0.29)} ps={2*(32+0.29)} nf=1
XS4c pad QBB po VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad={32*0.29} as={32*0.29} pd={2*(32+0.29)} ps={2*(32+0.29)} nf=1
XS4d pbd QBB px VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad={32*0.29} as={32*0.29} pd={2*(32+0.29)} ps={2*(32+0.29)} nf=1

* ---- cascode pair P2, lvt 40/1 (after CH4), gates CGPX / CGPO (joined to CBP in the channel); drains x and
* OC ----
XMPDx x CGPX px VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)} nf=1
XMPDo OC CGPO po VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)} nf=1
Coc OC VSS 20f $ wire-load estimate

.ends cfia
