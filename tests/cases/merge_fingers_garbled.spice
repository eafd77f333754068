* A garbled extracted netlist for the merge tests: a MOSFET line cut short in the middle
.subckt a IN OUT g VDD VSS
X1 a g b VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=10 as=3 ps=30 w=2 l=0.5
X2 b g a VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=50 as=4 ps=4
C1 a b 1.5e-15
.ends a
