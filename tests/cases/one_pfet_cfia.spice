* A one-device cfia for the chopped-noise tests: its device XM1 has its drain on oc (a kept net)
.subckt cfia a b oc vdd
XM1 oc a b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
.ends cfia
