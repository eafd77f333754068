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
 CLK_CHOP (200 kHz), RST_N, CHOP_EN, TEST, TEST_B ─► chop_ctrl (synchronisers; PH, the phase flip-flop;
                                                      VALID after 32 periods of PH) ─► VALID
                                                      │ PH (toggles on rising CLK_CHOP edges: 100 kHz)
                                                      ▼
                                 chopdrv (no state) ─► PA PAB PB PBB (break-before-make)
                                                       QA QAB QB QBB (make-before-break)
 bias (beta multiplier + V_GS/R, start-up) ─► 5 µA into each block's IB; a ready timer (FEN, NRDY)
                                              bypasses hs_tailf and holds the headstage's input clamp
```

Blocks, one file each in `cells/`: `hs_opamp`, `hs_tailf` (the low-pass on the headstage tail's gate),
`hs_rf`, `cfia`, `outbuf`, `vmid`, `bias`, `chopdrv`; the chopper control logic `chop_ctrl`
(rtl/chop_ctrl.sv, synthesised to the kit's hd cells in `cells/chop_ctrl.spice`, CLK_CHOP through one
clock buffer to its 15 flip-flops as the stock flow's clock tree gives it). `cells/channel.spice`
holds two views:

- `channel`, the whole channel: the analog core with chop_ctrl's transistors; ports `IN VCLAMP VCLAMP_S
  CLK_CHOP RST_N CHOP_EN TEST TEST_B OUT VALID VMID VDD VSS`. The clamp, power, power-up and interface
  benches run it.
- `core`, the analog core: every analog block, with PH a port (`IN VCLAMP VCLAMP_S PH RST_N OUT VMID VDD
  VSS`). The offset, step, inl, noise, ac, stab, stepmem and ocslope benches and the model bench's runs
  drive PH from a bench source through 2 kΩ with a flip-flop's edge (`benches/rig.spice`, `rig_core`) and
  start chopping at once; a small-signal analysis holds PH, since no logic acts in it.

Each bench's first line names its view. The drawn CFIA is simulated as the project's merged extraction
(`make pex`: Magic's capacitance-only extraction by `signoff extract`, then `layout/merge_fingers.py`,
which writes parallel fingers as one instance of m = mult = N, so that the kit's mismatch,
AGAUSS/sqrt(l·w·mult), is that of the whole device; every capacitor kept). The real-number model of the
channel is `model/clamp_model.sv` (Icarus; "The real-number model" in `doc/model.md`). The benches are
plain ngspice decks in `benches/`; the measurement code is in `measure/`, with its tests in `tests/`.

## Results

From the CI run of commit 2c09dfe (`.ci/run` on a clean clone with an empty HOME, 23 December 2026: `make
test`, that is the tests, then `signoff run` of signoff/cfia.toml and of signoff/clamp.toml side by
side). Every transistor figure is ngspice on the kit's models with the CFIA merged-extracted and every
other block on its schematic; the view column says whether the analog core (PH from a source) or the
whole channel (chop_ctrl's transistors) ran. Rows marked *model* are the real-number model, its
parameters from the model bench's block runs at the same corner. '3 sigma' is the spread about the mean
of 30 fixed-seed mismatch samples.

| row (limit) | view | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| transimpedance at tt (24.75–25.25 MΩ) | channel | 25.00 MΩ | – | – | met |
| transimpedance at every corner (17.5–32.5 MΩ) | channel | 25.00 MΩ | 30.92 MΩ | 18.55 MΩ | met |
| bandwidth (≥ 10 kHz) | core | 44.8 kHz | 30.6 kHz | 75.6 kHz | met |
| INL at V_clamp 0.42 / 0.58 V (≤ 0.15 %) | core | 0.021 / 0.039 % | 0.037 / 0.092 % | 0.136 / 0.066 % | met |
| noise, 1 Hz–10 kHz, 20 pF, chopped .noise estimate (≤ 5 pA) | core, PH held | 3.86 pA | 3.32 pA | 4.90 pA | met |
| .noise's transfer from IN at its own operating point (17.5–32.5 MΩ, project row) | core, PH held | 24.85 MΩ | 30.80 MΩ | 18.40 MΩ | met |
| residual offset, 3 sigma about the mean (±4 pA) | core | −3.50 … 2.32 pA | −4.08 … 3.57 pA | −3.50 … 0.66 pA | pending at slow_cold (one sample of 30: −5.63 pA) |
| residual offset with a 45 % clock (±4 pA) | core | −3.54 … 2.34 pA | −4.12 … 3.59 pA | −3.53 … 0.67 pA | pending at slow_cold (the same sample) |
| clamp step, settled shift, worst of 10 samples (≤ 5 pA) | core | 0.39 pA | 0.63 pA | 0.50 pA | met |
| power (≤ 1.3 mW at tt) | channel | 0.871 mW | – | – | met |
| headstage phase margin (≥ 55°) | core | 68.8° | 74.4° | 58.0° | met |
| CFIA loop phase margin (≥ 55°) | core | 88.0° | 88.7° | 87.0° | met |
| SFDR, *model*, 18 nA at 1 kHz (≥ 55 dB) | model | 82.6 dB | 67.3 dB | 59.4 dB | met |
| model agreement, *model* against transistors (≤ 1 %) | model, core | 0.015 % | 0.070 % | 0.015 % | met |
| power-up, RST_N released after a 10 µs / 1 ms ramp (≤ 320 µs, project rows) | channel | 126 / 19 µs | 192 / 66 µs | 82 / 12 µs | met |
| reading once the headstage has left saturation, a current still flowing, outward / inward, % of 20 nA (±2 %, project rows sat_*; choppers held): the model cell's 160 mV clamp step with 10 nA of membrane current | core | −0.20 / +0.50 % | +0.25 / +0.31 % | −0.34 / +0.81 % | met |
| the same: input overload (10 nA, 100 nA for 20 µs, 10 nA) | core | −0.33 / +0.32 % | −0.26 / +0.21 % | −0.40 / +0.38 % | met |
| the same: power-up in the datasheet's sequence with 10 nA at IN | channel, CLK_CHOP held | −0.33 / +0.32 % | −0.11 / +0.08 % | −0.51 / +0.54 % | met |
| the same three at ff, 1.62 V, 85 °C | core, core, channel | – | – | −0.14 / +0.40, −0.25 / +0.19, −0.37 / +0.35 % | met |
| VMID in those windows (±1 %, project rows) | as above | −0.026 % | −0.034 % | −0.016 % (−0.005 % at 1.62 V) | met |
| interface: phase errors in 30 samples (0, project row) | chop_ctrl and chopdrv, switches as load | 0 | 0 | 0 | met |
| CFIA chopped gain at V_clamp 0.42 / 0.58 V (2 ± 0.3 %, project row) | extracted CFIA | 1.9953 / 2.0045 | 1.9989 / 2.0102 | 1.9909 / 2.0016 | pending at slow_cold and fast_hot |
| logic bench failures, reset test unknown outputs (0, 0) | Icarus, RTL and netlist | 0, 0 | – | – | met (no corner) |
| setup / hold slack at the flow's slow and fast corners, 5 % derate (≥ 0) | flow | 3997.92 / 0.2065 ns | – | – | met (no corner) |

The closing run's verdicts: **SIGNOFF OPEN** on signoff/clamp.toml (not signed off: every row that failed
is on the pending list, `signoff/pending`: the residual offset and its 45 % case at slow_cold, where one
mismatch sample of 30 reads −5.63 pA, and the project's CFIA gain row at slow_cold and fast_hot) and
**SIGNOFF PASS** on signoff/cfia.toml. Only SIGNOFF PASS is signed off. CI took 1849 s (30.8 minutes),
just over its aim of 30 ("CI time": the runs before it took 1768 and 2121 s).

Planted faults (signoff's faults check, each on a patched copy in the same run): R_f with a segment left
out (hsrf bench, rf_value_tt), the drawn CFIA's gate pair swapped (signoff/cfia.toml, caught by LVS),
VALID one PH period early (logic bench: 23 failures by `tb/run_logic.sh` on a patched copy), and pair
1's R_d a tenth of its length, whose build remakes the merged extraction (the model's SFDR: 17.75 dB at
tt against 82.61 on a patched copy, `signoff sim signoff/clamp.toml model --corner tt`). In the closing
run all four were caught: rf_seven_segments by rf_value_tt (10.94 MΩ), valid_early by logic_bench (23
failures), rd_short by sfdr (10.29–25.45 dB at the three corners, against at least 55), and the gate pair
swap by LVS.

The drawn CFIA alone (signoff/cfia.toml, the same CI run): DRC clean in Magic's full rules and the
kit's KLayout deck, LVS match by netgen, its row cfia_gain (chopped gain, 2 ± 1 %) 2.0000 / 2.0102 / 1.9909 at tt /
slow_cold / fast_hot, merged extraction: **SIGNOFF PASS**. Its area is 49,951 µm² (179.8 × 277.8 µm, not
compacted); a picture is in `doc/img/cfia_layout.png`.

The project's own rows (block budgets and the design reviews' cases) are in `signoff/clamp.toml`; of
them only cfia_chopped_gain misses at the sign-off corners, on the pending list with its cause and the
attempts. The crossings of the specification's ranges outside the three corners are in
`doc/crossings.md`, their misses on the pending list too (run on Magic's flat extraction, before the
merged netlist; not rerun). The review table, `doc/design_review.rst`, gives for every finding of the
design reviews its failing case, severity, fix and the run that covers it.

## Power-up

Hold RST_N low until the supply is final, with CLK_CHOP running; release it then. PH first toggles at
the 3rd rising CLK_CHOP edge after the release, and VALID rises at the 66th (326 µs at 200 kHz); the
reading has settled before it at every corner after a 10 µs or a 1 ms supply ramp (power-up rows), and
reads 10 nA drawn from or pushed into IN throughout the sequence within 0.54 % of full scale 320–340 µs
after the release (rows sat_powerup_*, CLK_CHOP held, also at ff, 1.62 V, 85 °C).
RST_N high from the start is outside the datasheet's sequence (reported, not supported).

## Set-up

The sign-off command, ngspice, Magic, netgen, KLayout, Yosys, Icarus Verilog, OpenROAD with the stock flow
($FLOW_HOME) and the sky130A kit ($PDK_ROOT) come with the machine; `.ci/run` checks them. The rest:

    apt-get update && apt-get install -y make python3
    python3 -m pip install pytest numpy

## Commands

    make typical    # the channel's main job at typical: the model cell at two clamp levels, figures printed
                    # (draws the CFIA and builds its merged extraction first, on a fresh clone too)
    make layout     # draws the CFIA (layout/cfia.py, klayout.db under $PYTHON_EXE) into build/gds/cfia.gds
    make pex        # the CFIA's merged extraction, build/pex/cfia.spice, which both configurations simulate
    make test       # the tests: pytest, then `signoff run` on each configuration in signoff/ (CI runs this)
    make logic      # chop_ctrl's reset test and self-checking bench in Icarus, on the RTL and the netlist
    make flow       # chop_ctrl through the kit's stock OpenROAD flow: slack at the slow and fast corners
    make synth      # chop_ctrl to the kit's hd cells (Yosys), written over cells/chop_ctrl.spice
    make interface-ref  # the interface bench's expected edges from the RTL (benches/interface_expected.txt)
    make protocol   # the clamp-step protocol on the model (outside CI; recorded in doc/model.md)

`make plots` redraws the datasheet's curves in `doc/img/`, `make layout-png` the layout's picture, and
`make crossings` runs the crossings of `doc/crossings.md` (all outside CI). `make test` builds the GDS
and the merged extraction before sign-off; neither is committed.

## Sign-off

The project needs the sign-off command `signoff` (installed on the machine; read `signoff help`). It
judges what the project built: it runs the benches at the three corners of `signoff/clamp.limits.toml`
(the specification's limits, an equal copy of the locked file), with fixed-seed mismatch samples where
the rows ask for them, and holds every figure to its limit. `signoff/clamp.toml` includes the limits and
adds the library, the benches and the project's own rows; it simulates the CFIA as the merged
extraction of `build/gds/cfia.gds` (`make pex`). `signoff/cfia.toml` includes the locked `signoff/cfia.limits.toml` and judges the
drawn CFIA alone: DRC, LVS, extraction and its gain. Each run's last line is the verdict: only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the pending list,
`signoff/pending`, which CI prints: every figure not yet met, with its measured value and reason, and
every part of the specification not built yet.

## Documents

All in `doc/`:
- `datasheet.md`: the datasheet, with its curves.
- `design_review.rst`: the review table, one row for each finding of the design reviews: failing case,
  severity, fix, and the run that covers it.
- `design-notes.md`: each design failure met on the way, with its cause and fix.
- `model.md`: the real-number model, its equations and its figures.
- `crossings.md`: the blocks' shortest benches at the crossings of the specification's ranges.
- `ci-time.md`: each bench's budget and measured core-seconds, and CI's wall time.

The reference design that set the targets: P. Weerakoon, F. Sigworth and E. Culurciello, "Integrated
patch-clamp biosensor for high-density screening of cell conductance", Electronics Letters, 2008.
