* vmid: buffered mid-rail, VMID = VDD/2.
* Divider RT/RB (two equal res_high_po, ~300 kohm each) sets TAP = VDD/2; a two-stage follower copies it to
* VMID: PMOS-lvt pair (MI1 on TAP, MI2 on FB) with an NMOS mirror load (diode on MI2's side), then an NMOS
* common-source stage MN against a PMOS source MP; Miller C_c with nulling R_z.  VMID carries MIM decoupling
* C_L.  FB is joined to VMID through RF, a short res_high_po: no DC flows in it (it only feeds a gate); it is
* the follower's loop-break point, where a bench can place its injection source across RF (Tian's method).
* Load: CH2's ~300 kohm divider to VSS (3-4 uA) plus 1 uA either way (DR-2), which MP's 4.7-6.2 uA sources
* (class A in the sourcing direction); and, while the headstage holds OUT at VDD, CH2's two off PMOS halves
* between the OUT side and the VMID side, which leak into VMID: 18.3-18.5 uA each at ff, 85 C, 1.98 V with
* VMID held (the pfet_01v8_lvt at L = 0.35 has V_th 0.12 V there at V_SD = 1 V), 0.1 uA at tt. MN sinks it
* without a standing current: its gate rises with the loop's error; with the divider and 100 uA pushed in,
* VMID stays within 0.9 % of VDD/2 at the three sign-off corners (design notes, "The channel stuck after a
* saturating outward current"). A class-A sink of 2.5 uA let that leak lift VMID to 1.85 V, and with OUT
* at the rail the state held.
* Bias: 5 uA into IB from the bias block, sunk by diode MB; MR copies a quarter of it by width into the PMOS
* diode MPD, whose units set the tail (2 units) and MP (5 units). At the operating point (vmid bench's x1,
* tt / slow_cold / fast_hot) the narrow MR copies 1.07 / 0.94 / 1.24 uA, so the tail carries 2.1 / 1.8 /
* 2.5 uA and MP 5.3 / 4.7 / 6.2 uA; MN keeps 2.3 / 2.2 / 2.5 uA with the divider on VMID.
.subckt vmid VMID IB VDD VSS
* ---- divider: w = 0.5 (wider than minimum for matching), l = 450: ~300 kohm, 3 uA at 1.8 V
XRT  VDD TAP VSS sky130_fd_pr__res_high_po w=0.5 l=450
XRB  TAP VSS VSS sky130_fd_pr__res_high_po w=0.5 l=450
* ---- bias diode: 4/2 carries the 5 uA from IB
XMB  IB  IB  VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* copy into the PMOS side: 1/2, a quarter of MB by width (0.94-1.24 uA: the narrow device copies low)
XMR  NPD IB  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- PMOS unit 8/2 (std): MPD its diode at about 1 uA (moderate inversion, V_dsat 0.085-0.11 V)
XMPD NPD NPD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* tail: 2 units; V_SD 0.14 V at TAP = 0.81 V (slow_cold: 1.62 V, ss, 0 C) against its V_dsat of 0.085 V
XMT  NT  NPD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ---- input pair: pfet lvt 8/2, n-well on the common source NT (no body effect: the lowest V_SG, the tail's
*      headroom at 1.62 V), about 1 uA each, gm 14 uS
XMI1 O1  TAP NT  NT  sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMI2 NM  FB  NT  NT  sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ---- mirror load: nfet 2/2 (1.25 uA each); diode on MI2's side, so O1 rises when FB rises above TAP
XML1 O1  NM  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML2 NM  NM  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- output stage: MN nfet 3 units of the mirror's 2/2 (3.75 uA at the mirror's V_GS; MP less the load
*      leaves it 2-3 uA, so the systematic offset is small); at 100 uA sunk O1 is 1.12-1.14 V, under NT (1.37-1.48 V)
XMN  VMID O1  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* source: 5 units of MPD (4.7-6.2 uA): the divider's 3-4 uA and 1 uA drawn, with MN still on
XMP  VMID NPD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 m=5 mult=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ---- compensation: C_c 5 pF (loop unity 0.34-0.42 MHz, vmid bench, below MN's pole gm_n/C_L); R_z ~ 20 kohm > 1/gm_n
*      puts the zero in the left half plane
XCC  O1  NZ  sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XRZ  NZ  VMID VSS sky130_fd_pr__res_high_po w=1 l=60
* ---- decoupling on VMID: 5 pF MIM against CH2's charge packets
XCL  VMID VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* ---- loop-break resistor between VMID and the inverting input (~1.5 kohm, carries no DC)
XRF  VMID FB VSS sky130_fd_pr__res_high_po w=1 l=4
.ends vmid
