* cfia_tc: the test cell of the CFIA's layout flow, drawn by layout/cfia.py (draw_testcell): the CFIA's front
* end in small, in the devices and arrangements that the CFIA's drawing will use. It is written as it is drawn,
* so that it simulates as its extraction does: each MOSFET as its fingers (w = one finger, m = their number; the
* kit's models are binned by w, and a 2 um finger is not an eighth of a 16 um device), each resistor as its
* segments in series (each segment carries the model's head resistance). m copies share one mismatch draw,
* where the extraction's fingers draw their own. Shared-diffusion junctions as Magic reports them: 0.145 w
* each side, perimeter w + 0.29.
.subckt cfia_tc I1 I2 DT TB VBP NB FA FB PA PAB PB PBB VDD VSS
* CH1: four transmission gates, single fingers (a, b on phase A; c, d on phase B)
XS1an G1A PA I1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XS1ap G1A PAB I1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XS1bn G1B PA I2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XS1bp G1B PAB I2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XS1cn G1B PB I1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XS1cp G1B PBB I1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XS1dn G1A PB I2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XS1dp G1A PBB I2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* tails: one diffusion, drains A B C D D C B A, a dummy finger at each end
XMT1a S1A VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.29 as=0.29 pd=2.29 ps=2.29 nf=1 m=4
XMT1b S1B VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.29 as=0.29 pd=2.29 ps=2.29 nf=1 m=4
XMT2a S2A VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.29 as=0.29 pd=2.29 ps=2.29 nf=1 m=4
XMT2b S2B VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.29 as=0.29 pd=2.29 ps=2.29 nf=1 m=4
* input pairs, bulk = source: 8 units of 2 fingers each, each unit in its own nwell, rows
* A B C D D C B A over B A D C C D A B with a dummy unit at each end
XM1a FA G1A S1A S1A sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.29 as=0.29 pd=2.29 ps=2.29 nf=1 m=8
XM1b FB G1B S1B S1B sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.29 as=0.29 pd=2.29 ps=2.29 nf=1 m=8
XM2a FB TA S2A S2A sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.29 as=0.29 pd=2.29 ps=2.29 nf=1 m=8
XM2b FA TB S2B S2B sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.29 as=0.29 pd=2.29 ps=2.29 nf=1 m=8
* R_d pair: 4 segments of 6 um each, A B B A A B B A between dummy segments
XRd1s0 S1A XRd1_1 VSS sky130_fd_pr__res_high_po w=2 l=6
XRd1s1 XRd1_1 XRd1_2 VSS sky130_fd_pr__res_high_po w=2 l=6
XRd1s2 XRd1_2 XRd1_3 VSS sky130_fd_pr__res_high_po w=2 l=6
XRd1s3 XRd1_3 S1B VSS sky130_fd_pr__res_high_po w=2 l=6
XRd2s0 S2A XRd2_1 VSS sky130_fd_pr__res_high_po w=2 l=6
XRd2s1 XRd2_1 XRd2_2 VSS sky130_fd_pr__res_high_po w=2 l=6
XRd2s2 XRd2_2 XRd2_3 VSS sky130_fd_pr__res_high_po w=2 l=6
XRd2s3 XRd2_3 S2B VSS sky130_fd_pr__res_high_po w=2 l=6
* divider: upper 4 x 4 um, lower 4 x 4.015 um (0.4 % longer), U L L U U L L U between dummies
XRus0 DT XRu_1 VSS sky130_fd_pr__res_high_po w=0.69 l=4
XRus1 XRu_1 XRu_2 VSS sky130_fd_pr__res_high_po w=0.69 l=4
XRus2 XRu_2 XRu_3 VSS sky130_fd_pr__res_high_po w=0.69 l=4
XRus3 XRu_3 TA VSS sky130_fd_pr__res_high_po w=0.69 l=4
XRls0 TA XRl_1 VSS sky130_fd_pr__res_high_po w=0.69 l=4.015
XRls1 XRl_1 XRl_2 VSS sky130_fd_pr__res_high_po w=0.69 l=4.015
XRls2 XRl_2 XRl_3 VSS sky130_fd_pr__res_high_po w=0.69 l=4.015
XRls3 XRl_3 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=4.015
* sinks: one diffusion, drains A B B A, a dummy finger at each end
XMSa FA NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29 nf=1 m=4
XMSb FB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29 nf=1 m=4
.ends cfia_tc
