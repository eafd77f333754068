# The patch-clamp channel: tests, sign-off and the recorded longer runs.
# Every figure is made by ngspice on the kit's models; signoff supplies them per corner.
SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test pytest signoff typical plots crossings clean

# The test command of the README (and of CI): measurement tests, then every configuration, whole.
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(CONFIGS); do echo "== signoff run $$config"; $(SIGNOFF) run $$config; done

# The channel's main job at typical: the model cell under two clamp levels, figures printed.
typical:
	$(SIGNOFF) sim signoff/clamp.toml clamp --corner tt

# The datasheet's curves (outside CI): the ac, noise and step benches at tt, then docs/plots.py. A sim
# exits non-zero when a row misses its limit; the curves are drawn all the same. The benches' old folders
# are removed first, so a sim that wrote nothing stops plots.py instead of leaving it an older run.
plots:
	$(PYTHON) -m pip install -q matplotlib
	rm -rf build/signoff/clamp.sim.ac build/signoff/clamp.sim.noise build/signoff/clamp.sim.step
	-$(SIGNOFF) sim signoff/clamp.toml ac --corner tt
	-$(SIGNOFF) sim signoff/clamp.toml noise --corner tt
	-$(SIGNOFF) sim signoff/clamp.toml step --corner tt --samples 0
	$(PYTHON) docs/plots.py

# The crossings of the specification's ranges outside CI: each block's shortest bench, and the channel's
# loop stability (stab), once at each corner that crossings/crossings.toml adds (slow and cold, fast and hot
# at the low supply, passives against transistors; each at both V_clamp ends). A sim exits non-zero when a
# row misses; every corner is still run. docs/crossings.md records the table with this command.
CROSSINGS := ss_cold_lo,ss_cold_hi,ff_hot_low_lo,ff_hot_low_hi,ff_rhigh_cold_lo,ff_rhigh_cold_hi,ss_rlow_hot_lo,ss_rlow_hot_hi
crossings:
	-$(SIGNOFF) sim crossings/crossings.toml hs hsrf cfia vmid startup chopdrv stab --corner $(CROSSINGS) -j 2

clean:
	rm -rf build
