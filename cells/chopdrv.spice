* chopdrv: chopper phase generator.  CLK (200 kHz, any duty) is divided by two in a toggle flip-flop,
* so each phase lasts one whole clock period (phases A and B equal whatever the clock's duty).
* PA/PB break-before-make (dead time 2-8 ns) with complements PAB/PBB; QA/QB make-before-break (overlap
* 2-8 ns) with complements QAB/QBB.  RST_N low or EN low holds phase A (PA = QA = 1, PB = QB = 0).
* Divider state: QS (0 = phase A, 1 = phase B), QSB its complement.  To hold phase B in a .noise run
* (EN and RST_N high, CLK held low): .nodeset v(X.QS)=VDD v(X.SA)=VDD v(X.MA)=VDD v(X.QSB)=0 v(X.MB)=0
* (X = the instance); with CLK held low the slave latch keeps QS and the master follows it.
.subckt chopdrv CLK RST_N EN PA PAB PB PBB QA QAB QB QBB VDD VSS
* ---- input buffer: CLK arrives through 50 ohm with 5 ns edges; a small first inverter (its crowbar
*      current lasts the edge) then a stronger one; CK and CKB feed the flip-flop's phase generator
XMNI1 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPI1 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNI2 CK CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPI2 CK CKB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* ---- RI = RST_N AND EN: low resets the divider to phase A (QS = 0) asynchronously
XMNRNa RIB RST_N rn_x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNRNb rn_x EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPRNa RIB RST_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPRNb RIB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNRI RI RIB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPRI RI RIB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ---- the flip-flop's two clock phases, non-overlapping: PH2 (master transparent) while CLK is low, PH1
*      (slave transparent) while CLK is high, each starting only after the other has ended (a cross-coupled
*      NOR pair, each NOR fed back from the other's buffered output). With CK and CKB driving both latches
*      directly, CKB rose one inverter before CK fell at every falling CLK edge: for that moment both latches
*      were transparent, and in one mismatch sample of the channel's offset runs the state raced through and
*      the divider toggled on a falling edge too (design notes, chopdrv)
*      N1 = NOR(CKB, PH2): high once CLK is high and PH2 has fallen; N2 = NOR(CK, PH1) likewise
XMNF1a N1 CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNF1b N1 PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPF1a n1_x CKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPF1b N1 PH2 n1_x VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNF2a N2 CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNF2b N2 PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPF2a n2_x CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPF2b N2 PH1 n2_x VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
*      buffers: PH1B = NOT N1, PH1 = NOT PH1B (and PH2 likewise); each phase drives two TGs and a NOR.
*      L = 0.5 (not 0.15) slows them so that the gap, NOR plus buffer, is a few hundred ps at fast_hot and
*      not the 60 ps of minimum-length buffers (chopdrv bench, ff_gap_ns)
XMNH1B PH1B N1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPH1B PH1B N1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNH1 PH1 PH1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPH1 PH1 PH1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNH2B PH2B N2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPH2B PH2B N2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNH2 PH2 PH2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPH2 PH2 PH2B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ---- toggle flip-flop, TG master-slave, advances as PH1 rises (after CLK rises); D = QS
*      master: transparent while PH2 is high (TM), holds through MF/TMF otherwise
XMNTM MA PH2 QS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPTM MA PH2B QS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNM1 MB MA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPM1 MB MA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
*      master keeper: weak (L = 0.5) so TM overrides it
XMNM2 MF MB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPM2 MF MB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNTMF MA PH2B MF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPTMF MA PH2 MF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*      slave: transparent while PH1 is high (TS); QSB = NAND(SA, RI) forces QS = 0 in reset
XMNTS SA PH1 MB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPTS SA PH1B MB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNS1a QSB SA s1_x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNS1b s1_x RI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPS1a QSB SA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPS1b QSB RI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNS2 QS QSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPS2 QS QSB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNTSF SA PH1B QS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPTSF SA PH1 QS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- break-before-make core: cross-coupled NORs, each fed back through a non-inverting delay
*      nA = NOR(QS, dB), nB = NOR(QSB, dA): nA high = phase A; dead time = delay chain + one NOR
XMNNAa NA QS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNNAb NA DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPNAa na_x QS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPNAb NA DB na_x VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNNBa NB QSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNNBb NB DA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPNBa nb_x QSB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPNBb NB DA nb_x VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
*      delay chains: four inverters with long channels (W/L 0.42/1.4 N, 0.42/1.4 P) set ~4 ns at tt,
*      inside 2-8 ns from ff/1.98 V/85 C to ss/1.62 V/0 C
XMNDA1 DA1 NA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPDA1 DA1 NA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNDA2 DA2 DA1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPDA2 DA2 DA1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNDA3 DA3 DA2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPDA3 DA3 DA2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNDA4 DA DA3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPDA4 DA DA3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNDB1 DB1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPDB1 DB1 NB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNDB2 DB2 DB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPDB2 DB2 DB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNDB3 DB3 DB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPDB3 DB3 DB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNDB4 DB DB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPDB4 DB DB3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- outputs: each line has its own driver (N 1/0.15, P 2/0.15: ~0.2 ns edges into 60 fF)
*      true lines take two inversions (small inverter + driver), complement lines one inversion behind an
*      always-on TG that stands in for the small inverter's delay, so a line and its complement switch together
*      PA = QBB = nA, PAB = QB = NOT nA, PB = QAB = nB, PBB = QA = NOT nB: the QA/QB overlap is the PA/PB dead time
XMNSPA YPA NA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPSPA YPA NA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNOPA PA YPA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPOPA PA YPA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNGPAB YPAB VDD NA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPGPAB YPAB VSS NA VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNOPAB PAB YPAB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPOPAB PAB YPAB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNSPB YPB NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPSPB YPB NB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNOPB PB YPB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPOPB PB YPB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNGPBB YPBB VDD NB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPGPBB YPBB VSS NB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNOPBB PBB YPBB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPOPBB PBB YPBB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNSQBB YQBB NA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPSQBB YQBB NA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNOQBB QBB YQBB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPOQBB QBB YQBB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNGQB YQB VDD NA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPGQB YQB VSS NA VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNOQB QB YQB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPOQB QB YQB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNSQAB YQAB NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPSQAB YQAB NB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNOQAB QAB YQAB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPOQAB QAB YQAB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNGQA YQA VDD NB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPGQA YQA VSS NB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNOQA QA YQA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPOQA QA YQA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends chopdrv
