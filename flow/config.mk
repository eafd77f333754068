# chop_ctrl through the kit's stock OpenROAD flow (sky130hd). Read by the flow's Makefile as DESIGN_CONFIG;
# flow/run.sh gives it as an absolute path, so the project's root is found from it.
export PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export PLATFORM    = sky130hd
export DESIGN_NAME = chop_ctrl

# the RTL is SystemVerilog (logic, always_ff, casts): read by slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/chop_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/chop_ctrl.sdc
# the flow would read the SDC's 5000 as picoseconds; ABC's delay target is the 5 us period
export ABC_CLOCK_PERIOD_IN_PS = 5000000

# Slow and fast corners, as the block sign-off's defaults for sky130hd: ss 100 C 1.60 V and ff -40 C 1.95 V.
# Every timing step (repair, CTS, the final report) then sees both; the platform's tt Liberty stays for
# synthesis only.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# hold is repaired to 0.1 ns, not to 0: the routed parasitics differ from the estimates that the repair
# sees. The worst hold paths are the synchroniser hops (Q straight to D) at the fast corner, 0.21 ns after
# routing, so no hold buffer is needed.
export HOLD_SLACK_MARGIN = 0.1

# 42 cells from synthesis (15 flip-flops, 27 gates: 551 um^2); routed with port buffers, the clock tree and
# taps, 694 um^2. A fixed 60 x 60 um die with a 49 x 49 um core on the unithd grid (0.46 x 2.72 um) keeps
# that near 30 %, holds a met4 and a met5 stripe of the platform's grid (27 um pitch) in the core, and leaves
# the 7 pins room on met2/met3.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.40
# below the platform's 0.60: the few cells spread over more of the core, for short routes and no congestion
export PLACE_DENSITY = 0.50

# one thread for every OpenROAD step (the flow takes nproc otherwise)
export NUM_CORES = 1
