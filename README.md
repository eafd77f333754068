# outrigger-clamp: a whole-cell patch-clamp headstage channel in SKY130

One channel per electrode of a planar-patch screening chip. It holds the electrode at V_clamp and reads
the membrane current I_M (outward positive: the current that leaves IN into the electrode), ±20 nA in a
10 kHz band, as

    OUT − VMID = +25 MΩ × I_M        (R_f = 12.5 MΩ times the gain of 2)

from a 1.62–1.98 V supply over 0–85 °C, with no per-die trim. In place of the usual resistive difference
amplifier after the transimpedance stage, a chopper-stabilized current-feedback instrumentation amplifier
(CFIA) takes HS − V_clamp: its offset is chopped away, and the clamp steps do not leak into the reading
through a resistor ratio. Every block is hand-written transistor-level SPICE on the kit's devices
(sky130A, ngspice).

## Block diagram

```
             C_f 0.4 pF ∥ R_f 12.5 MΩ (8 × res_xhigh_po)          CH2 + two ÷2 dividers (res_high_po)
            ┌────────────────/\/\/───────────┐              ┌───────────────────────────────────┐
 IN ────────┤− hs_opamp                      ├── HS ──┐     │                                   │
 (electrode │  (folded-cascode first stage,  │        ▼     ▼                                   │
  20 pF)    │+  Miller second stage)         │      CH1 ─► Gm1 ─┐                               │
 VCLAMP ────┤                                │       ▲    Gm2 ─┴► Σ ─► CH3/CH4 ─► OC ─► outbuf ─► OUT (10 pF)
            └────────────────────────────────┘       │      ▲   (between cascode pairs)  (Miller)
 VCLAMP_S ───────────────────────────────────────────┘      └── VMID ◄── vmid (VDD/2, buffered)
 CLK_CHOP (200 kHz), RST_N, CHOP_EN, TEST, TEST_B ─► chop_ctrl (synchronisers, clock gate, VALID) ─► VALID
                                  └─► chopdrv (÷2: chopping at 100 kHz) ─► PA PAB PB PBB (break-before-make)
                                                                          QA QAB QB QBB (make-before-break)
 bias (beta multiplier + V_GS/R, start-up) ─► 5 µA into each block's IB; a ready timer (FEN, NRDY)
                                              bypasses hs_tailf and holds the headstage's input clamp
```

Blocks, one file each in `cells/`: `hs_opamp`, `hs_tailf` (the low-pass on the headstage tail's gate),
`hs_rf`, `cfia`, `outbuf`, `vmid`, `bias`, `chopdrv`;
`cells/channel.spice` wires them with the chopper control logic `chop_ctrl` (rtl/chop_ctrl.sv, synthesised
to the kit's hd cells in `cells/chop_ctrl.spice`; ports `IN VCLAMP VCLAMP_S CLK_CHOP RST_N CHOP_EN TEST
TEST_B OUT VALID VMID VDD VSS`). The real-number model of the channel is `model/clamp_model.sv` (Icarus;
"The real-number model" in `doc/model.md`).
The benches are plain ngspice decks in `benches/`; `benches/rig.spice` is the bench's sources and loads
around one channel. The measurement code (the chopped noise estimate, the INL) is in `measure/`, with
its tests in `tests/`.

## Results

From the CI run of commit a16f7bc (`.ci/run` on a clean clone with an empty HOME, 22 December 2026:
`make test`, that is the tests, then `signoff run` of signoff/cfia.toml and of signoff/clamp.toml), where
a row names no other run. Every transistor figure is ngspice on the kit's models with **the CFIA
extracted** from its drawing (Magic, capacitance only), chop_ctrl as its synthesised hd cells, and every
other block **on its schematic**. Rows marked *model* are the real-number model, its parameters from the
block runs of the model bench at the same corner. '3 sigma' is the spread about the mean of 30
fixed-seed mismatch samples. Rows marked were not yet reached by that CI run when this page was
written; their figures are from `signoff sim signoff/clamp.toml BENCH --corner ...` runs of the same
code on 22 December 2026.

| row (limit) | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|
| transimpedance at tt (24.75–25.25 MΩ) | 25.00 MΩ | | | met |
| transimpedance at every corner (17.5–32.5 MΩ) | 25.00 MΩ | 30.92 MΩ | 18.55 MΩ | met |
| bandwidth (≥ 10 kHz) | 44.8 kHz | 30.6 kHz | 75.6 kHz | met |
| INL at V_clamp 0.42 / 0.58 V (≤ 0.15 %) | 0.021 / 0.039 % | 0.037 / 0.092 % | 0.136 / 0.066 % | met |
| noise, 1 Hz–10 kHz, 20 pF, chopped .noise estimate (≤ 5 pA) | 3.86 pA | 5.2e11 pA (phase A 3.32) | 6.9e9 pA | pending: .noise's own operating point is wrong at slow_cold (phase B) and fast_hot with chop_ctrl (design notes, chopper control logic, entry 6) |
| noise with the model cell (reported) | 7.40 pA | 6.87 pA | 6.4e9 pA | reported (fast_hot: the same fault) |
| residual offset, 3 sigma about the mean (±4 pA) | −2.25 … 1.22 pA | −2.62 … 2.12 pA | −209 … 234 pA | pending at fast_hot: sample 25 (402.9 pA) chops with PA stuck low; the other 29 −2.04 … −0.04 pA (entry 7) |
| residual offset with a 45 % clock (±4 pA) | −2.26 … 1.23 pA | −2.62 … 2.11 pA | the same sample | pending at fast_hot |
| headstage offset, 3 sigma (reported) | −0.79 … 0.86 mV | −0.74 … 0.81 mV | −0.89 … 0.94 mV | reported |
| clamp step, settled shift, worst of 10 samples (≤ 5 pA) | 0.29 pA | 0.53 pA | 0.46 pA | met |
| OUT − VMID ripple, peak to peak, unfiltered: lowest, mean, highest of 30 (reported) | 12.3, 23.0, 43.5 mV | 4.0, 15.4, 36.6 mV | 21.7, 38.4, 59.0 mV | reported |
| power (≤ 1.3 mW at tt) | 0.869 mW | | | met |
| headstage phase margin (≥ 55°) | 68.8° | 74.4° | 58.0° | met |
| CFIA loop phase margin (≥ 55°) | 88.0° | 88.7° | 87.0° | met |
| step memory (≤ 1 pA, project row) | 0.086 pA | 0.103 pA | 0.094 pA | met |
| SFDR, *model*, 18 nA at 1 kHz (≥ 55 dB) | 82.66 dB | 67.92 dB | not printed | met at tt and slow_cold; pending at fast_hot: the model bench stops at its noise step (the noise deck's wrong operating point) |
| model agreement, *model* against transistors (≤ 1 %) | 0.013 % | 0.21 % | not printed | met at tt and slow_cold; pending at fast_hot, the same stop |
| logic bench failures, reset test unknown outputs (0, 0) | 0, 0 | | | met (no corner) |
| setup / hold slack at the flow's slow and fast corners, 5 % derate (≥ 0) | 3997.05 / 0.2051 ns | | | met (no corner) |
| violations after detailed routing (0) | 0 | | | met (no corner) |

Planted faults (signoff's faults check): R_f with a segment left out (hsrf bench, rf_value_tt), the
drawn CFIA's gate pair swapped (signoff/cfia.toml, caught by LVS), VALID one chopper period early (logic
bench: 21 failures, `tb/run_logic.sh` on a patched copy), and pair 1's R_d a tenth of its length (the
model's SFDR at tt 16.85 dB against 82.66, `signoff sim ... model --corner tt` on a patched copy; with
`--release` only, for CI's time). In the CI run of commit a16f7bc the first three were caught; the R_d fault
was not counted, since the SFDR row already fails at fast_hot without it (the model bench stops there).

The CI run's verdict was **SIGNOFF FAIL** on signoff/clamp.toml: the residual offset at fast_hot (one
mismatch sample in which chopdrv's phase A never rises) was not yet on the pending list; it is now,
with the noise rows at slow_cold and fast_hot and the model's rows at fast_hot, whose noise deck runs on
a wrong operating point with chop_ctrl's cells. Every other locked row was met at every corner.

The drawn CFIA alone (signoff/cfia.toml, the same CI run): DRC clean in Magic's full rules and the
kit's KLayout deck, LVS match by netgen, its row cfia_gain (chopped gain, 2 ± 1 %) 2.0000 / 2.0102 /
1.9909 at tt / slow_cold / fast_hot, extracted: **SIGNOFF PASS**. Its area is 49,951 µm² (179.8 ×
277.8 µm, not compacted); a picture is in `doc/img/cfia_layout.png`.

The project's own rows (block budgets and the design reviews' cases) are in `signoff/clamp.toml`; of
them only cfia_chopped_gain misses at the sign-off corners (2.0102 at slow_cold, 1.9909 at fast_hot,
against 2 ± 0.3 %), on the pending list with its cause. The crossings of the specification's ranges
outside the three corners are in `doc/crossings.md`, their misses on the pending list too. The
review table in `doc/review.md` gives the run behind each finding.

## Set-up

The sign-off command, ngspice, Magic, netgen, KLayout, Yosys, Icarus Verilog, OpenROAD with the stock flow
($FLOW_HOME) and the sky130A kit ($PDK_ROOT) come with the machine; `.ci/run` checks them. The rest:

    apt-get update && apt-get install -y make python3
    python3 -m pip install pytest numpy

## Commands

    make typical    # the channel's main job at typical: the model cell at two clamp levels, figures printed
    make layout     # draws the CFIA (layout/cfia.py, klayout.db under $PYTHON_EXE) into build/gds/cfia.gds
    make test       # the tests: pytest, then `signoff run` on each configuration in signoff/ (CI runs this)
    make logic      # chop_ctrl's reset test and self-checking bench in Icarus, on the RTL and the netlist
    make flow       # chop_ctrl through the kit's stock OpenROAD flow: slack at the slow and fast corners
    make synth      # chop_ctrl to the kit's hd cells (Yosys), written over cells/chop_ctrl.spice
    make protocol   # the clamp-step protocol on the model (outside CI; recorded in doc/model.md)

`make plots` redraws the datasheet's curves in `doc/img/`, `make layout-png` the layout's picture, and
`make crossings` runs the crossings of `doc/crossings.md` (all outside CI). `make test` builds the GDS
before sign-off; it is never committed.

## Sign-off

The project needs the sign-off command `signoff` (installed on the machine; read `signoff help`). It
judges what the project built: it runs the benches at the three corners of `signoff/clamp.limits.toml`
(the specification's limits, an equal copy of the locked file), with fixed-seed mismatch samples where
the rows ask for them, and holds every figure to its limit. `signoff/clamp.toml` includes the limits and
adds the library, the benches and the project's own rows; it simulates the CFIA as extracted from
`build/gds/cfia.gds`. `signoff/cfia.toml` includes the locked `signoff/cfia.limits.toml` and judges the
drawn CFIA alone: DRC, LVS, extraction and its gain. Each run's last line is the verdict: only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the pending list,
`signoff/pending`, which CI prints: every figure not yet met, with its measured value and reason, and
every part of the specification not built yet.

## Documents

- `doc/datasheet.md`: the datasheet, with its curves.
- `doc/review.md`: the review table, one line for each finding of the design reviews and the run that
  shows it.
- `doc/design-notes.md`: each design failure met on the way, with its cause and fix.
- `doc/crossings.md`: the blocks' shortest benches at the crossings of the specification's ranges.
- `doc/ci-time.md`: seconds per chopper period at each corner and CI's time.

The reference design that set the targets: P. Weerakoon, F. Sigworth and E. Culurciello, "Integrated
patch-clamp biosensor for high-density screening of cell conductance", Electronics Letters, 2008.
