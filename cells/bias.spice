* bias: 5 uA into each of four IB pins, from a beta multiplier (PTAT part) summed with a V_GS/R
* current (CTAT part), each about 2.5 uA at tt, with a start-up that turns itself off.
*
* PTAT part, the beta multiplier: NMOS diode M1 (1 unit) against M2A..D (K = 4 units) with R_s in
*   their common source, PMOS 1:1 mirror MP1/MP2 on top (VP = its gate).  The NMOS are in weak
*   inversion (W/L = 40/1 at 2.5 uA), so I_P = n*V_T*ln(K)/R_s.  Alone it gave -21 % at slow_cold and
*   +37 % at fast_hot against tt (res corner and the V_T term add up), outside the +-30 % budget.
* CTAT part: MPB copies I_P into M8; M9 (source follower) holds R3 at V_GS8, so I_C = V_GS8/R3.
*   V_GS8 falls with temperature and with a fast process, R3 is the same res_high_po as R_s: over the
*   corners I_C moves against I_P.  MPC is I_C's PMOS diode (gate VC).
* Outputs: each IB pin is one PMOS unit on VP plus one on VC: 5 uA in all at tt.
* Start-up: while VN is low (core dead) MDP1/2 pull X high and MS pulls VP down and pushes current
*   into VN; once VN is up, MDN holds X at VSS and MS has V_GS = -VN (off).  MDP's bleed is the only
*   start-up current left once running (four long devices in series, gate on VN).
* PMOS units: pfet_01v8_lvt 8/2 (V_SG ~ 0.6 V at 2.5 uA leaves headroom at 1.62 V; L = 2 for low lambda).
* Ready and filter enable (the design review, RV-8): once the core runs (detector X low), a 25 nA copy of I_P
*   charges T (3.2 pF MIM); T past the NAND's threshold means ready. NRDY (NOT ready) holds hs_opamp's input
*   clamp; FEN = ready AND RST_N releases the bypass of the headstage tail's filter (hs_tailf): the filter is
*   bypassed while the bias is not ready or RST_N is low. The delay has to outlast the headstage's own bias
*   (5 uA charging its sinks' gates and PB with the filter's ~110 pF, 20-40 us): FEN rises 109 / 164 / 69 us
*   after the supply is final on a 10 us ramp (tt / slow_cold / fast_hot; startup bench). The first cut (0.8
*   pF, 33 nA: 15 us) let FEN freeze PBF 82 mV off PB (powerup bench, design notes).
*   Slow supply ramps: the timer runs from the core's start (VDD ~0.8-1 V), so on a 1 ms ramp FEN and NRDY
*   rise before the supply is final; see the design notes.
* Ports: four IB outputs, RST_N in (the channel's pin), FEN and NRDY out (to hs_tailf and hs_opamp).
.subckt bias IB_HS IB_CFIA IB_BUF IB_VMID RST_N FEN NRDY VDD VSS
* ---- beta multiplier NMOS, 1 : K = 4, separate instances; 40/1 puts 2.5 uA in weak inversion
XM1  VN  VN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
XM2A VP  VN NS  VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
XM2B VP  VN NS  VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
XM2C VP  VN NS  VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
XM2D VP  VN NS  VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
* ---- R_s: res_high_po (325 ohm/sq), n*V_T*ln4/2.5 uA ~ 20 kohm
XRS  NS  VSS VSS sky130_fd_pr__res_high_po w=1 l=64
* ---- beta multiplier PMOS mirror (diode on M2's side)
XMP1 VN  VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2 VP  VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ---- CTAT part: I_C = V_GS8/R3
* MPB: one PMOS unit, biases M8 with I_P
XMPB D   VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* M8: 40/1, weak inversion at 2.5 uA: V_GS8 falls ~1.5 mV/K and with a fast process (a 4/2 device
*     sat near its zero-TC point and gave no CTAT at all)
XM8  D   G  VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
* M9: lvt follower (low V_GS keeps D = V_GS8 + V_GS9 under MPB's headroom at 1.62 V)
XM9  VC  D  G   VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* R3: res_high_po, V_GS8/R3 ~ 2.5 uA
XR3  G   VSS VSS sky130_fd_pr__res_high_po w=0.5 l=315
* MPC: diode for I_C
XMPC VC  VC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ---- outputs: one unit on VP (I_P) plus one on VC (I_C) each
XMO1P IB_HS   VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO1C IB_HS   VC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO2P IB_CFIA VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO2C IB_CFIA VC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO3P IB_BUF  VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO3C IB_BUF  VC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO4P IB_VMID VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO4C IB_VMID VC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ---- start-up
* MS: injection device, 0.42/1: a few uA with X = VDD lifts VN past V_T at once
XMS  VP  X  VN   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* MDN: detector pull-down on VN, 20/1 (half a core unit: ~1.2 uA capable once running, >> MDP's bleed;
*      a 2/1 device let X float to 1.1 V at fast_hot and MS stayed on)
XMDN X   VN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
* MDP1..8: detector pull-up, gate on VN: strong with VN = 0, weak once running; eight 0.5/15 in series
*      (0.42/20 fails the ss model's parameter check; four in series bled 0.11 uA at fast_hot)
XMDP1 XM1 VN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDP2 XM2 VN XM1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDP3 XM3 VN XM2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDP4 XM4 VN XM3 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDP5 XM5 VN XM4 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDP6 XM6 VN XM5 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDP7 XM7 VN XM6 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDP8 X   VN XM7 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ---- ready timer and filter enable
* MRT: 0.42/12 on VP, about 25 nA at tt (scratch operating point with T held at 0.5 V); MRS (gate X) holds T at VSS while the core is dead
XMRT T   VP  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRS T   X   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* CT: 3.2 pF MIM
XCT  T   VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* FEN = T AND RST_N (NAND, inverter); NRDY = NOT T
XNN1 FB  T   NA  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNN2 NA  RST_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNP1 FB  T   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNP2 FB  RST_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIN1 FEN FB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP1 FEN FB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.42 ps=2.42
XRN1 NRDY T   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRP1 NRDY T   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.42 ps=2.42
.ends bias
