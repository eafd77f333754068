# The patch-clamp channel: tests, sign-off and the recorded longer runs.
# Every figure is made by ngspice on the kit's models; signoff supplies them per corner.
SIGNOFF ?= signoff
PYTHON  ?= python3
# the Python that has the klayout module (the machine's $PYTHON_EXE)
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
# drawn cells, each built by layout/cfia.py into build/gds
LAYOUTS := cfia
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test pytest signoff layout layout-png typical plots crossings protocol clean synth netlist logic flow interface-ref

# The test command of the README (and of CI): measurement tests, then every configuration, whole.
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@set -e; for config in $(CONFIGS); do echo "== signoff run $$config"; $(SIGNOFF) run $$config; done

# The drawn cells' GDS (never committed); CI builds them before sign-off.
layout: $(LAYOUTS:%=build/gds/%.gds)

build/gds/%.gds: layout/cfia.py
	@mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/cfia.py $* $@

# The layout's picture in docs/img (outside CI).
layout-png: build/gds/cfia.gds
	$(KLAYOUT_PYTHON) layout/png.py $< docs/img/cfia_layout.png 700

# The channel's main job at typical: the model cell under two clamp levels, figures printed.
typical:
	$(SIGNOFF) sim signoff/clamp.toml clamp --corner tt

# The datasheet's curves (outside CI): the ac, noise, step, inl, offset (no mismatch) and model benches at tt,
# then docs/plots.py. A sim exits non-zero when a row misses its limit; the curves are drawn all the same.
# The benches' old folders are removed first, so a sim that wrote nothing stops plots.py instead of leaving
# it an older run.
plots: layout
	$(PYTHON) -m pip install -q matplotlib
	rm -rf build/signoff/clamp.sim.*
	-$(SIGNOFF) sim signoff/clamp.toml ac noise inl model --corner tt -j 4
	-$(SIGNOFF) sim signoff/clamp.toml step offset --corner tt --samples 0 -j 2
	$(PYTHON) docs/plots.py

# The crossings of the specification's ranges outside CI: each block's shortest bench, and the channel's
# loop stability (stab), once at each corner that crossings/crossings.toml adds (slow and cold, fast and hot
# at the low supply, passives against transistors; each at both V_clamp ends). A sim exits non-zero when a
# row misses; every corner is still run. "Crossings of the specification's ranges" records the table with this command.
CROSSINGS := ss_cold_lo,ss_cold_hi,ff_hot_low_lo,ff_hot_low_hi,ff_rhigh_cold_lo,ff_rhigh_cold_hi,ss_rlow_hot_lo,ss_rlow_hot_hi
crossings:
	-$(SIGNOFF) sim crossings/crossings.toml hs hsrf cfia vmid startup chopdrv stab --corner $(CROSSINGS) -j 2

# ---- The chopper control logic (rtl/chop_ctrl.sv) ----
# netlist: Yosys to the kit's hd cells at the tt Liberty (rtl/synth.tcl), into build/synth: the gate-level
# Verilog for the reset test, and the SPICE subcircuit written by rtl/hd_spice.py (build/synth/chop_ctrl.spice).
# synth: the same, then that SPICE copied over the committed cells/chop_ctrl.spice, which the channel
# simulates at transistor level. The logic bench fails while the two differ.
HD_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
netlist:
	@mkdir -p build/synth
	yosys -q -l build/synth/yosys.log -c rtl/synth.tcl
	$(PYTHON) rtl/hd_spice.py build/synth/chop_ctrl.json $(HD_SPICE) build/synth/chop_ctrl.spice

synth: netlist
	cp build/synth/chop_ctrl.spice cells/chop_ctrl.spice

# The logic bench (signoff's command bench "logic"): the reset test on the RTL and on the netlist, and the
# self-checking bench around the model; prints failures and unknown_outputs.
logic:
	sh tb/run_logic.sh

# The interface bench's expected edges: tb/interface_ref.sv runs rtl/chop_ctrl.sv in Icarus under the pins of
# benches/interface.sp and writes benches/interface_expected.txt (committed; the logic bench fails while a fresh
# one differs from it).
interface-ref:
	@mkdir -p build/interface
	iverilog -g2012 -o build/interface/ref.vvp rtl/chop_ctrl.sv tb/interface_ref.sv
	vvp -n build/interface/ref.vvp +out=benches/interface_expected.txt

# The kit's stock OpenROAD flow on chop_ctrl (signoff's command bench "flow"), built under build/flow.
flow:
	bash flow/run.sh

# The clamp-step protocol on the model cell (outside CI): model/tb_protocol.sv in Icarus at the model's nominal
# parameters, ten 80 mV steps about 0.5 V; its table goes to build/model/protocol.txt and is recorded in
# docs/model.md.
protocol:
	@mkdir -p build/model
	iverilog -g2012 -o build/model/tb_protocol.vvp model/clamp_model.sv model/tb_protocol.sv
	vvp -n build/model/tb_protocol.vvp +out=build/model/protocol.txt

clean:
	rm -rf build
