# chop_ctrl's constraints, for the stock flow and for flow/sta.tcl. Times in ns, loads in pF (the kit's Liberty).
current_design chop_ctrl

# CLK_CHOP, 200 kHz
set clk_period 5000
create_clock -name CLK_CHOP -period $clk_period [get_ports clk]

# RST_N, CHOP_EN, TEST and TEST_B come from the channel's pins, asynchronous to CLK_CHOP: RST_N is the
# registers' asynchronous reset (its release is still timed, as recovery and removal), the others enter
# synchronisers. A fifth of the period outside the block bounds them as if they came from a register on
# CLK_CHOP, which is far more than a pin's buffer and wire take.
set io_pct 0.2
set inputs [get_ports {rst_n chop_en test test_b}]
set_input_delay [expr {$clk_period * $io_pct}] -clock CLK_CHOP $inputs
# driven by an ordinary buffer, clock included (no ideal edges at the ports)
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# ph and valid are registers' outputs (ph straight from its flip-flop): a fifth of the period for the wire and
# the far side. No clock leaves the block and none is generated in it: CLK_CHOP is the only clock.
set_output_delay [expr {$clk_period * $io_pct}] -clock CLK_CHOP [get_ports {ph valid}]
# PH: chopdrv's input inverter (about 2 fF) and the 10 fF wire estimate of cells/channel.spice; VALID: the
# pin's buffer and its wire, about 10 fF
set_load 0.012 [get_ports ph]
set_load 0.010 [get_ports valid]

# 5 % on every cell and net delay, early paths faster and late paths slower, at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
