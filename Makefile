# The patch-clamp channel: tests, sign-off and the recorded longer runs.
# Every figure is made by ngspice on the kit's models; signoff supplies them per corner.
SIGNOFF ?= signoff
PYTHON  ?= python3
# the Python that has the klayout module (the machine's $PYTHON_EXE)
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
# drawn cells, each built by layout/cfia.py into build/gds
LAYOUTS := cfia
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test pytest signoff layout pex layout-png typical plots crossings protocol clean synth netlist logic flow interface-ref

# The test command of the README (and of CI): measurement tests, then every configuration, whole.
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side (the channel's is the long one); each one's output is printed whole
# when both have ended, and the target fails if either run exits non-zero.
signoff: pex
	@mkdir -p build/ci; for config in $(CONFIGS); do name=$$(basename $$config .toml); \
	  ( $(SIGNOFF) run $$config > build/ci/$$name.log 2>&1; echo $$? > build/ci/$$name.rc ) & done; wait; \
	status=0; for config in $(CONFIGS); do name=$$(basename $$config .toml); echo "== signoff run $$config"; \
	  cat build/ci/$$name.log; rc=$$(cat build/ci/$$name.rc 2>/dev/null || echo missing); \
	  [ "$$rc" = 0 ] || { echo "== signoff run $$config exited $$rc"; status=1; }; done; exit $$status

# The drawn cells' GDS (never committed); CI builds them before sign-off.
layout: $(LAYOUTS:%=build/gds/%.gds)

build/gds/%.gds: layout/cfia.py
	@mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/cfia.py $* $@

# The merged extraction that both configurations simulate (their cfia [[cell]]'s extracted): Magic's flat
# extraction by signoff, with the configuration's [vars] pex emptied so that signoff extracts the GDS itself
# and does not hand back this netlist, then layout/merge_fingers.py (parallel fingers as one instance of
# m = mult = N). The merge refuses an extraction older than the GDS; neither is committed.
pex: $(LAYOUTS:%=build/pex/%.spice)

build/extracted/%.spice: build/gds/%.gds cells/%.spice
	$(SIGNOFF) extract signoff/cfia.toml $* -D pex= -j 1

build/pex/%.spice: build/extracted/%.spice build/gds/%.gds layout/merge_fingers.py
	$(PYTHON) layout/merge_fingers.py $< build/gds/$*.gds $@

# Magic's flat extraction stays beside the merged one (make removes an intermediate file otherwise): the
# design notes compare the two.
.SECONDARY: $(LAYOUTS:%=build/extracted/%.spice)

# The layout's picture in doc/img (outside CI).
layout-png: build/gds/cfia.gds
	$(KLAYOUT_PYTHON) layout/png.py $< doc/img/cfia_layout.png 700

# The channel's main job at typical: the model cell under two clamp levels, figures printed. The channel
# simulates the drawn CFIA's merged extraction, built first.
typical: pex
	$(SIGNOFF) sim signoff/clamp.toml clamp --corner tt

# The datasheet's curves (outside CI): the ac, noise, step, inl, offset (no mismatch) and model benches at tt,
# then doc/plots.py. A sim exits non-zero when a row misses its limit; the curves are drawn all the same.
# The benches' old folders are removed first, so a sim that wrote nothing stops plots.py instead of leaving
# it an older run.
plots: pex
	$(PYTHON) -m pip install -q matplotlib
	rm -rf build/signoff/clamp.sim.*
	-$(SIGNOFF) sim signoff/clamp.toml ac noise inl model --corner tt -j 4
	-$(SIGNOFF) sim signoff/clamp.toml step offset --corner tt --samples 0 -j 2
	$(PYTHON) doc/plots.py

# The crossings of the specification's ranges outside CI: each block's shortest bench, and the channel's
# loop stability (stab), once at each corner that crossings/crossings.toml adds (slow and cold, fast and hot
# at the low supply, passives against transistors; each at both V_clamp ends). A sim exits non-zero when a
# row misses; every corner is still run. "Crossings of the specification's ranges" records the table with this command.
CROSSINGS := ss_cold_lo,ss_cold_hi,ff_hot_low_lo,ff_hot_low_hi,ff_rhigh_cold_lo,ff_rhigh_cold_hi,ss_rlow_hot_lo,ss_rlow_hot_hi
crossings: pex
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
# doc/model.md.
protocol:
	@mkdir -p build/model
	iverilog -g2012 -o build/model/tb_protocol.vvp model/clamp_model.sv model/tb_protocol.sv
	vvp -n build/model/tb_protocol.vvp +out=build/model/protocol.txt

clean:
	rm -rf build
