# Synthesis of chop_ctrl to the kit's sky130_fd_sc_hd cells at the typical Liberty (tt, 25 C, 1.80 V).
# Run from the project's root as `yosys -c rtl/synth.tcl` (make synth). Writes build/synth/chop_ctrl.v (the
# gate-level netlist for the Icarus reset test) and build/synth/chop_ctrl.json (read by rtl/hd_spice.py,
# which writes the SPICE subcircuit cells/chop_ctrl.spice).
yosys -import

set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
file mkdir build/synth

# the kit's cells as black boxes, so that the checks below know their pins' directions
read_liberty -lib $lib
read_slang rtl/chop_ctrl.sv --top chop_ctrl
hierarchy -check -top chop_ctrl
synth -top chop_ctrl -flatten
# flip-flops and gates from the kit; the same cells as the stock flow's sky130hd platform leaves out
# (probe cells with metal on every layer, lpflow cells for other power domains)
dfflibmap -liberty $lib -dont_use *probe* -dont_use *lpflow*
abc -liberty $lib -dont_use *probe* -dont_use *lpflow*
opt_clean -purge
# CLK_CHOP through one clock buffer to every flip-flop, as the stock flow's clock tree gives it: on the pin's
# own 5 ns edge, with mismatch, a synchroniser's second stage took its first stage's new output at the same
# edge in three of 90 interface-bench runs (design notes); the buffer gives every flip-flop one sharp edge
# (the kit cells are black boxes, selected with =; their flip-flops' CLK pins are the clock sinks)
setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__df*/w:CLK
clkbufmap -buf sky130_fd_sc_hd__clkbuf_8 X:A
opt_clean -purge
# constants (the reset synchroniser's first stage takes a 1) from a tie cell, not a net on a rail
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
# readable names for the SPICE and Verilog netlists, from the wires that each cell drives
autoname
check -assert
tee -o build/synth/stat.txt stat -liberty $lib
write_verilog -noattr -noexpr build/synth/chop_ctrl.v
write_json build/synth/chop_ctrl.json
