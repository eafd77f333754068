* hs_tailf: low-pass between hs_opamp's PMOS bias diode PB and its tail's gate PBF (sizes in the notes)
.subckt hs_tailf PB PBF FEN VDD VSS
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
XSW  PB  FEN PBF PB  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XCP1 VDD PBF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=400 l=20 ad=116 as=116 pd=800.58 ps=800.58 nf=1
XCP2 VDD PBF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=400 l=20 ad=116 as=116 pd=800.58 ps=800.58 nf=1
XCM1 PBF VDD sky130_fd_pr__cap_mim_m3_1 w=60 l=60
XCM2 PBF VDD sky130_fd_pr__cap_mim_m3_1 w=60 l=60
XCM3 PBF VDD sky130_fd_pr__cap_mim_m3_1 w=60 l=60
XCM4 PBF VDD sky130_fd_pr__cap_mim_m3_1 w=60 l=60
.ends hs_tailf
