* A small two-cell netlist for the netlist tests: the devices on x and oc are m2, m3 and m5 in cell amp
.subckt amp in out x oc vdd vss
XM1 f in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1
XM2 x vb f vss sky130_fd_pr__nfet_01v8 w=2
+ l=0.5
XM3 oc vb g vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XR1 x oc vss sky130_fd_pr__res_high_po w=1 l=10
M5 vdd x OC vdd pmos_somefet w=1 l=1
.ends amp
.subckt other a x
XM9 x a x x sky130_fd_pr__nfet_01v8 w=1 l=1
.ends other
