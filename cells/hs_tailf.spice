* hs_tailf: low-pass between hs_opamp's PMOS bias diode PB and its tail's gate PBF, with a bypass.
* Why (the design review, RV-2): the tail current's fractional noise (the bias block's reference, the IB
*   mirror, the PB diode) moved TAIL by dI_T/(2 gm1), and the pair's ~20 pF of gate capacitance at INN turned
*   that into input current rising with f: 3.5 pA of the channel's 6.46 pA at fast_hot. Filtered here, the
*   bias block and this cell give 0.26 and 0.29 pA there (noise bench, chopped estimate; CI run of commit
*   614dcb6, the CFIA extracted, these cells on their schematics).
* The formula in the noise paragraph below reads I_rms = C_gg (gm/I)_T/(gm/I)_1 sqrt(8 pi kT B f_c/C) at a
*   fixed corner f_c: the review's 0.3 pA x sqrt(100 pF/C).
* R: 30 pfet_01v8_lvt 0.42/20 in series, gates on VSS: each in triode at V_DS ~ 0 (the filter carries no DC
*   current), 18.4 / 32.8 / 103 MOhm in all (fast_hot / tt / slow_cold; hs bench, part C). A MOS because
*   res_high_po would need ~60,000 squares and res_xhigh_po makes no noise in ngspice's .noise; the MOS's
*   thermal noise is there, at 0.91-0.93 of 4kT Re(Z) (the kit's BSIM4 noise model at V_DS = 0; the hs
*   bench's known answer). Their n-well is on PB, not VDD: with it on VDD every one of the 60 junctions was
*   reverse biased by V_SG and ngspice's gmin across each fed ~1.5 pA into the chain; at slow_cold that put
*   PBF 2.2 mV above PB (tail current -2.5 %) and the hs CMRR fell from 81.8 to 72.5 dB. On PB, every
*   junction sits at the chain's own few-uV drop.
* C (PBF to VDD, so the tail's V_SG ignores supply movement): two pfet_01v8_lvt 400/20 as MOS capacitors
*   (4.4-5.0 fF/um^2 at the tail's V_SG, 70-80 pF) and four 60 x 60 MIM above them (29 pF): 106-110 pF in
*   the cell, whose corner is 79 / 45 / 14.5 Hz (fast_hot / tt / slow_cold; hs bench, part C). In the
*   channel the tail's gates add ~36 pF: time constant 3.0 / 4.9 / 12 ms (the decay in the stepmem bench).
* Noise of R above the corner: its current sqrt(4kT/R) into C moves PBF by sqrt(4kT/R)/(w C); the tail's
*   fraction by (gm/I)_T times that; TAIL by the fraction over (gm/I)_1; the input current by w C_gg times
*   TAIL: white, i = C_gg (gm/I)_T/(gm/I)_1 sqrt(4kT/R)/C, and over B = 10 kHz (f_c << B)
*   I_rms = C_gg (gm/I)_T/(gm/I)_1 sqrt(4kT B/R)/C. At fast_hot (C_gg 23 pF, (gm/I)_T 8.7, (gm/I)_1 14.1,
*   R 18.4 MOhm, C 146 pF with the tail's gates) that is 0.32 pA, against 0.29 pA from the noise bench (0.31
*   with the model's thermal noise restored to 4kT/R).
* Memory (RV-8): a 160 mV clamp step lifts TAIL; the tail's C_gd kicks PBF by 28-40 uV, which decays with the
*   time constant: 0.09-0.12 pA of the clamp step's reading (stepmem bench).
* Bypass XSW (pfet_01v8_lvt 1/0.5, in the PB well; 4/0.5 kicked PBF by 58 uV on opening, 1/0.5 by 15 uV):
*   on while FEN is low, that is while the bias block's ready
*   timer runs or RST_N is low; PBF then follows PB within microseconds instead of 3-12 ms. FEN's rising
*   edge leaves PBF within 0.1 mV of PB (powerup bench, tt: 0.05 mV).
.subckt hs_tailf PB PBF FEN VDD VSS
* R: 30 x 0.42/20, gates on VSS, n-well on PB
XR1   PB   VSS r1   PB  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XR2   r1   VSS r2   PB  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XR3   r2   VSS r3   PB  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XR4   r3   VSS r4   PB  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XR5   r4   VSS r5   PB  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XR6   r5   VSS r6   PB  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XR7   r6   VSS r7   PB  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XR8   r7   VSS r8   PB  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XR9   r8   VSS r9   PB  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XR10  r9   VSS r10  PB  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XR11  r10  VSS r11  PB  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XR12  r11  VSS r12  PB  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XR13  r12  VSS r13  PB  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XR14  r13  VSS r14  PB  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XR15  r14  VSS r15  PB  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XR16  r15  VSS r16  PB  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XR17  r16  VSS r17  PB  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XR18  r17  VSS r18  PB  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XR19  r18  VSS r19  PB  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XR20  r19  VSS r20  PB  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XR21  r20  VSS r21  PB  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XR22  r21  VSS r22  PB  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XR23  r22  VSS r23  PB  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XR24  r23  VSS r24  PB  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XR25  r24  VSS r25  PB  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XR26  r25  VSS r26  PB  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XR27  r26  VSS r27  PB  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XR28  r27  VSS r28  PB  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XR29  r28  VSS r29  PB  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XR30  r29  VSS PBF  PB  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
* bypass, on while FEN is low
XSW  PB  FEN PBF PB  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* C: MOS capacitors (gate PBF; source, drain and well VDD) and MIM above them
XCP1 VDD PBF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=400 l=20 ad=116 as=116 pd=800.58 ps=800.58 nf=1
XCP2 VDD PBF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=400 l=20 ad=116 as=116 pd=800.58 ps=800.58 nf=1
XCM1 PBF VDD sky130_fd_pr__cap_mim_m3_1 w=60 l=60
XCM2 PBF VDD sky130_fd_pr__cap_mim_m3_1 w=60 l=60
XCM3 PBF VDD sky130_fd_pr__cap_mim_m3_1 w=60 l=60
XCM4 PBF VDD sky130_fd_pr__cap_mim_m3_1 w=60 l=60
.ends hs_tailf
