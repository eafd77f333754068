* A small extracted netlist for the merge tests: parallel fingers in both orders, near misses, wiring
.subckt a IN OUT g VDD VSS
* three fingers of one device, the second drawn the other way round (its ad is on net b)
X1 a g b VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=10 as=3 ps=30 w=2 l=0.5
X2 b g a VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=50 as=4 ps=40 w=2 l=0.5
C1 a b 1.5e-15
X3 a g b VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=10 as=3 ps=30 w=2 l=0.5
* near misses: another W, another L, another gate, another bulk, another model, another source
X4 a g b VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=10 as=3 ps=30 w=3 l=0.5
X5 a g b VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=10 as=3 ps=30 w=2 l=1
X6 a IN b VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=10 as=3 ps=30 w=2 l=0.5
X7 a g b a sky130_fd_pr__pfet_01v8_lvt ad=1 pd=10 as=3 ps=30 w=2 l=0.5
X8 a g b VDD sky130_fd_pr__pfet_01v8 ad=1 pd=10 as=3 ps=30 w=2 l=0.5
X9 a g OUT VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=10 as=3 ps=30 w=2 l=0.5
* two NMOS fingers, Magic's scale suffix on one area
X10 OUT g VSS VSS sky130_fd_pr__nfet_01v8 ad=2k pd=1 as=1 ps=1 w=1 l=0.15
X11 VSS g OUT VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1
+ ps=1 w=1 l=0.15
* a resistor segment and wiring, kept as written
X12 IN a VSS sky130_fd_pr__res_high_po w=1 l=10
Cw0 OUT VSS 2.5e-15
Rtie0 IN a 1m
.ends a
