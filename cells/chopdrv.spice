* chopdrv: chopper phase generator, no state of its own.  PH comes from chop_ctrl's phase flip-flop
* (rtl/chop_ctrl.sv): low is phase A, high is phase B; it toggles on rising CLK_CHOP edges, so each phase
* lasts one whole clock period whatever the clock's duty.  chopdrv turns PH into two sets:
* PA/PB break-before-make (dead time 2-8 ns) with complements PAB/PBB; QA/QB make-before-break (overlap
* 2-8 ns) with complements QAB/QBB.  PH low: PA = QA = 1, PB = QB = 0.  A bench or a .noise run holds a
* phase by holding PH.
.subckt chopdrv PH PA PAB PB PBB QA QAB QB QBB VDD VSS
* ---- input buffer: PH arrives from a flip-flop's output over ~80 um of wire; a small first inverter
*      (PHB, which is also QSB, the core's "phase A" input) then a stronger one (QS, "phase B").  QS lags
*      QSB by one inverter, a few tens of ps, far inside the delay chains' 2-8 ns
XMNI1 QSB PH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPI1 QSB PH VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNI2 QS QSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPI2 QS QSB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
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
* ---- outputs: each line has its own driver (N 1/0.15, P 2/0.15). In the channel a line carries the CFIA's
*      switch gates and its wire, 98-333 fF at tt (PAB and PBB the most); the interface bench gives 10-90 %
*      rises of 0.61 ns on PA and PB and 0.96-1.02 ns on QA and QB at tt (PAB and PBB are not saved there)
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
