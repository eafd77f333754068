# Datasheet: outrigger-clamp patch-clamp headstage channel (SKY130)

Status: the CFIA is drawn (DRC clean, LVS matched) and simulated as the project's merged extraction of its
drawing (Magic, capacitance only, parallel fingers as one instance of m = mult = N); chop_ctrl is
synthesised to the kit's hd cells and simulated as their transistors; every other block is a
transistor-level schematic with junction areas. Figures are ngspice on the kit's models from the CI run of
commit 2c09dfe (`.ci/run`, 23 December 2026) unless a line names another run; each row names its view:
**core** is the analog core with PH driven from a bench source through 2 kΩ (no logic), **channel** the
whole channel with chop_ctrl's transistors; rows marked *model* are the real-number model
(model/clamp_model.sv) with parameters from the model bench's block runs at the same corner.

## What it is

One whole-cell patch-clamp channel: a transimpedance headstage (R_f = 12.5 MΩ, eight res_xhigh_po
segments, C_f = 0.4 pF) holds the electrode at V_clamp; a chopper-stabilized current-feedback
instrumentation amplifier with a gain of 2 reads HS − V_clamp, so that

    OUT − VMID = +25 MΩ × I_M        (I_M outward positive, ±20 nA full scale)

## Pins

| pin | direction | what |
|---|---|---|
| IN | analog in/out | the electrode (20 pF to the bath in the benches) |
| VCLAMP | analog in | clamp voltage for the headstage, 0.42–0.58 V |
| VCLAMP_S | analog in | the same clamp voltage, sensed by the CFIA; join it to VCLAMP at the source, not on chip, so that the input chopper's kickback goes into the source |
| CLK_CHOP | digital in | 200 kHz chopper clock, any duty between 45 and 55 %; chop_ctrl's phase flip-flop PH toggles on its rising edges, so each chopper phase lasts one whole clock period (chopping at 100 kHz). It must run whenever the channel is powered |
| RST_N | digital in, asynchronous | low: chop_ctrl reset at once (PH in phase A, VALID low), the bias block's ready gate holds the headstage tail's filter bypassed (FEN low). **Hold it low until the supply is final** (see Using it), and for at least one CLK_CHOP period. Released, PH first toggles at the 3rd rising CLK_CHOP edge after it (two synchroniser edges, then PH) |
| CHOP_EN | digital in, asynchronous | high: chop. Low: PH returns to phase A at the 3rd rising edge after it (a phase B in progress lasts its whole period) and stays there; VALID falls at the same edge |
| TEST | digital in, asynchronous | high: a static test mode; PH goes at the 3rd rising edge to the phase that TEST_B names and holds it (the held gain, 1.9876 at tt in phase A: cfia bench gain_held); VALID falls at the same edge |
| TEST_B | digital in | with TEST high: 0 holds phase A, 1 holds phase B. Set it at least one CLK_CHOP period before TEST rises and hold it until TEST has fallen |
| OUT | analog out | the reading, drives 10 pF |
| VALID | digital out | high once PH has run 32 whole periods since RST_N rose or chopping restarted: at the 66th rising CLK_CHOP edge after RST_N rises (logic bench, RTL and gate netlist; 326.0 µs after the release in a transistor run of chop_ctrl at tt before its clock buffer, its first edge 1 µs after the release); low while RST_N is low, and from the 3rd edge after CHOP_EN falls or TEST rises. Drives 1 pF in the benches |
| VMID | analog out | the reading's reference, VDD/2 buffered; read OUT against it. It sources 4.7–6.2 µA in all (3–4 µA of them to the CFIA's divider) and sinks without a standing current: within 1 % of VDD/2 with 50 µA pushed in (vmid_sink row), as while the headstage holds OUT at VDD and CH2's off switches leak into it |
| VDD, VSS | supply | 1.62–1.98 V |

## Operating conditions

Supply 1.62–1.98 V, 0–85 °C; V_clamp 0.5 V ± 80 mV; bath at 0.5 V. Corners of the sign-off: tt (1.8 V,
27 °C, V_clamp 0.5 V), slow_cold (ss, res and cap high, 1.62 V, 0 °C, V_clamp 0.58 V), fast_hot (ff, res and
cap low, 1.98 V, 85 °C, V_clamp 0.42 V). The crossings between them (slow and cold or fast and hot at the
low supply, passives against transistors, both V_clamp ends) are in "Crossings of the specification's
ranges" (run on Magic's flat extraction of the CFIA, before the merged netlist; not rerun).

## Electrical characteristics

CI run of commit 2c09dfe (`signoff run signoff/clamp.toml`; the CFIA merged-extracted). 3 sigma: about the
mean of 30 fixed-seed mismatch samples.

| parameter | condition | view | tt | slow_cold | fast_hot | limit |
|---|---|---|---|---|---|---|
| transimpedance | model cell, two clamp levels | channel | 25.00 MΩ | 30.92 MΩ | 18.55 MΩ | 24.75–25.25 at tt; 17.5–32.5 |
| R_f | hs_rf alone | schematic | 12.50 MΩ | 15.42 MΩ | 9.30 MΩ | 12.5 MΩ ± 0.5 % at tt |
| −3 dB bandwidth | 20 pF electrode, no cell | core | 44.8 kHz | 30.6 kHz | 75.6 kHz | ≥ 10 kHz |
| INL, ±20 nA | V_clamp 0.42 / 0.58 V | core | 0.021 / 0.039 % | 0.037 / 0.092 % | 0.136 / 0.066 % | ≤ 0.15 % |
| input noise, 1 Hz–10 kHz | 20 pF, chopped .noise estimate, PH held | core | 3.86 pA | 3.32 pA | 4.90 pA | ≤ 5 pA |
| .noise transfer IN → OUT − VMID | at .noise's own operating point, 10 Hz | core | 24.85 MΩ | 30.80 MΩ | 18.40 MΩ | 17.5–32.5 MΩ (project row) |
| input noise with the cell | 4 MΩ, 150 pF ∥ 15 MΩ | core | 7.40 pA | 6.87 pA | 8.46 pA | reported |
| residual offset | 3 sigma, 30 samples | core | −3.50 … 2.32 pA | −4.08 … 3.57 pA | −3.50 … 0.66 pA | ±4 pA (missed at slow_cold, pending) |
| residual offset, 45 % clock | 3 sigma, 30 samples, PH's B halves 1 ns longer | core | −3.54 … 2.34 pA | −4.12 … 3.59 pA | −3.53 … 0.67 pA | ±4 pA (missed at slow_cold, pending) |
| PA's duty over the offset window | every sample, 50 % / 45 % | core | 0.4996–0.4996 / 0.4995–0.4996 | 0.4994–0.4994 / 0.4993–0.4994 | 0.4997–0.4997 / 0.4996–0.4996 | 0.49–0.51 (project rows) |
| headstage offset | 3 sigma, 30 samples | core | −0.79 … 0.86 mV | −0.74 … 0.81 mV | −0.89 … 0.94 mV | reported |
| OUT − VMID ripple, peak to peak | unfiltered, 30 samples: lowest, mean, highest | core | 12.6, 24.8, 51.3 mV | 4.6, 17.6, 45.1 mV | 29.0, 40.6, 65.4 mV | reported (see Using it) |
| clamp-step shift | 160 mV, no cell, worst of 10 samples | core | 0.39 pA | 0.63 pA | 0.50 pA | ≤ 5 pA |
| step memory | the clamp-step reading's part still decaying with the tail filter, choppers held | core | 0.085 pA | 0.105 pA | 0.093 pA | ≤ 1 pA (project row) |
| supply power | idle, chopping | channel | 0.871 mW | – | – | ≤ 1.3 mW at tt |
| headstage phase margin | 20 pF electrode | core | 68.8° | 74.4° | 58.0° | ≥ 55° |
| CFIA loop phase margin | 10 pF | core | 88.0° | 88.7° | 87.0° | ≥ 55° |
| CFIA gain, choppers running | cfia bench, V_clamp 0.42 / 0.58 V | extracted CFIA | 1.9953 / 2.0045 | 1.9989 / 2.0102 | 1.9909 / 2.0016 | 2 ± 1 % (the specification's cfia_gain); 2 ± 0.3 % budget, missed at slow_cold and fast_hot |
| bias reference | – | schematic | 4.99 µA | 4.28 µA | 6.03 µA | 5 µA ± 30 % |
| start-up | ramps of 10 µs, 1 ms, and one pausing at 1.0 V | schematic | 0.00 µs | 0.64 µs | 0.00 µs | ≤ 50 µs |
| power-up to a settled reading | RST_N released 10 µs after a 10 µs ramp | channel | 126 µs | 192 µs | 82 µs | ≤ 320 µs (project row) |
| power-up to a settled reading | RST_N released 10 µs after a 1 ms ramp | channel | 19 µs | 66 µs | 12 µs | ≤ 320 µs (project row) |
| reading after saturation, a current still flowing: error, outward / inward | the model cell's 160 mV clamp step with 10 nA of membrane current, read 0.90 and 1.38 ms after it; choppers held | core | −0.20 / +0.50 % | +0.25 / +0.31 % | −0.34 / +0.81 % | ±2 % of 20 nA (project rows) |
| reading after an input overload, outward / inward | 10 nA, 100 nA for 20 µs, 10 nA; read 110–130 µs after it; choppers held | core | −0.33 / +0.32 % | −0.26 / +0.21 % | −0.40 / +0.38 % | ±2 % of 20 nA (project rows) |
| reading after power-up with 10 nA at IN, outward / inward | the 10 µs sequence above, read 320–340 µs after RST_N's release; CLK_CHOP held | channel | −0.33 / +0.32 % | −0.11 / +0.08 % | −0.51 / +0.54 % | ±2 % of 20 nA (project rows) |
| the same three at ff, 1.62 V, 85 °C | step, overload, power-up, outward / inward | core, core, channel | – | – | −0.14 / +0.40, −0.25 / +0.19, −0.37 / +0.35 % | ±2 % of 20 nA (project rows) |
| VMID in those read windows | every case above | as above | −0.026 % | −0.034 % | −0.016 % (−0.005 % at 1.62 V) | ±1 % (project rows) |
| VMID error | CH2 divider and ±1 µA | schematic | 0.075 % | 0.072 % | 0.081 % | ±1 % |
| VMID error, sinking | CH2 divider and 50 µA pushed in | schematic | 0.47 % | 0.52 % | 0.47 % | ±1 % (project row) |
| chopper phases | dead time / overlap (PA/PB, QA/QB), CFIA as load | extracted CFIA | 4.1 / 4.2 ns | 6.2 / 6.2 ns | 3.1 / 3.2 ns | 2–8 ns |
| phase sequence | PH against the RTL's edges through reset, start, 45 % duty, stop, hold A, hold B, restart; PA and PB never high together, QA and QB never low together; 30 samples | channel's logic and chopdrv, switches as load | 0 errors | 0 errors | 0 errors | 0 (project row) |
| PH's first toggle after RST_N's release | 30 samples | same | 10.9978–10.9983 µs | 10.9984–10.9991 µs | 10.9976–10.9980 µs | 10.99–11.01 µs (project row) |
| phase balance, 45 % clock | abs(T_A − T_B) of PH, 30 samples | same | 0.066 ns | 0.135 ns | 0.070 ns | ≤ 1 ns |
| SFDR, *model* | 18 nA, 1 kHz, 10 kHz band | model | 82.6 dB | 67.3 dB | 59.4 dB | ≥ 55 dB |
| transimpedance, *model* against transistors | the clamp bench's case | model, core | 0.015 % | 0.070 % | 0.015 % | ≤ 1 % |
| VALID after RST_N rises | CLK_CHOP 200 kHz | Icarus, RTL and netlist | 66th rising edge | – | – | logic bench: failures, unknown outputs 0, 0 (0, 0) |
| chop_ctrl setup / hold slack | the flow's slow and fast corners, 5 % derate | flow | 3997.92 / 0.2065 ns | – | – | ≥ 0 |

### Where the noise comes from

The chopped .noise estimate of the table above, split by block (each block's devices summed in power;
measure/chopped_noise.py, the noise bench's post.log of the same run; core, PH held), pA rms in
1 Hz–10 kHz:

| block | tt | slow_cold | fast_hot |
|---|---|---|---|
| R_f (hs_rf; 4kT/R restored, the kit's res_xhigh_po is silent in .noise) | 3.64 | 3.13 | 4.61 |
| cfia (merged extraction) | 0.94 | 0.77 | 1.29 |
| hs_opamp | 0.83 | 0.78 | 0.96 |
| hs_tailf (the tail's low-pass) | 0.21 | 0.14 | 0.29 |
| bias | 0.14 | 0.11 | 0.26 |
| bench (the electrode's source and bath) | 0.14 | 0.13 | 0.15 |
| outbuf | 0.02 | 0.02 | 0.02 |
| vmid | 0.06 | 0.06 | 0.07 |
| chopdrv | < 0.001 | < 0.001 | < 0.001 |
| all, root sum of squares | 3.86 | 3.32 | 4.90 |

### The drawn CFIA

signoff/cfia.toml in the same CI run: Magic DRC and the kit's KLayout deck clean, netgen LVS match,
extraction passed; chopped gain 2.0000 / 2.0102 / 1.9909 (tt / slow_cold / fast_hot, merged extraction) against
2 ± 1 %: **SIGNOFF PASS**. 179.8 × 277.8 µm (49,951 µm²), not compacted.

![The drawn CFIA: sinks at the bottom, the fold, the inputs (CH2, CH1, the dividers, the Gm array), the tails at the top](img/cfia_layout.png)

## Curves

All at tt from `make plots` (23 December 2026, commit 2c09dfe: the ac, noise, inl and model benches, and
the step and offset benches with no mismatch, each at tt; then doc/plots.py), on the analog core with PH
from a bench source, the CFIA as its merged extraction and every other block on its schematic; the
spectrum is the model's.

![Transimpedance against frequency](img/transimpedance.png)

![Input-referred current noise at tt: the held phase as ngspice gives it (its 1/f is the CFIA's, unchopped), the chopped estimate that the noise row integrates, and R_f's thermal floor](img/noise.png)

![INL against input current at both clamp ends](img/inl.png)

![A 160 mV clamp step with no cell: HS saturates while the electrode charges through R_f, then recovers](img/clamp_step.png)

![OUT − VMID over two chopper periods, unfiltered, no mismatch](img/ripple.png)

![The model's output spectrum for the SFDR case, 18 nA at 1 kHz](img/model_spectrum.png)

The drawn CFIA is pictured above (The drawn CFIA).

## Using it

- **Power-up and reset.** Hold RST_N low while the supply comes up and until it is final (within its
  1.62–1.98 V range), and for at least one CLK_CHOP period; CLK_CHOP must run. With RST_N low, PH holds
  phase A, VALID is low, and the headstage's tail filter stays bypassed (FEN low) so that the tail follows
  the bias. Release RST_N once the supply is final: the bias block's ready timer then releases the filter,
  PH first toggles at the 3rd rising CLK_CHOP edge, and VALID rises at the 66th (326 µs after the
  release). The reading settles within 126 / 192 / 82 µs of the release after a 10 µs ramp and within
  19 / 66 / 12 µs after a 1 ms ramp (powerup bench, channel, tt / slow_cold / fast_hot), both before
  VALID. With 10 nA drawn from or pushed into IN throughout, the reading is within 0.54 % of full scale
  320–340 µs after the release at every corner (powerup_in bench, CLK_CHOP held). Outside this sequence, with RST_N high from the start and a 1 ms ramp, the bias block's ready
  timer starts with its core and not with a supply-good condition: the reading is then still
  35955 / 1362 / −30226 pA from its final value 320 µs after the supply is final (powerup bench, powerup_outside,
  reported), and
  VALID may rise before it has settled; a chop_ctrl register that no reset has reached powers up in
  either state. That use is not supported.
- **VALID.** Read the channel only while VALID is high. VALID counts 32 whole periods of PH (320 µs) of
  running; it falls at the 3rd CLK_CHOP edge after CHOP_EN falls or TEST rises, and at once when RST_N
  falls. A clamp step does not lower VALID: the headstage saturates for tens of µs and the reading then
  settles as the step bench shows (clamp-step rows); leave the readings of that time out.
- **Pipette-offset null.** Null the pipette and headstage offset by moving VCLAMP (not VCLAMP_S) by minus
  the offset read with the pipette in the bath: the residual is then the chopped path's own (residual
  offset row). The headstage offset is −0.79 … 0.86 mV at 3 sigma (tt).
- **The filter ahead of an ADC (the design review, RV-5).** Read OUT against VMID. OUT carries the
  chopper's ripple at 100 kHz and its harmonics: 5–65 mV peak to peak over the sign-off corners
  and 30 mismatch samples (table), mostly the CFIA's chopped input offset as a square wave, plus at each swap a
  dip of a few mV that recovers within tens of ns and a smaller step from CH2's channel charge (the
  model's rip_dip_v and rip_step_v; "The real-number model"). Its mean over a whole chopper period is the
  reading, so either
  - average OUT − VMID over whole chopper periods (an integrating ADC or a decimator whose windows are
    locked to CLK_CHOP, 10 µs each or a multiple), or
  - put a low-pass of at least fourth order with its corner at 20 kHz ahead of the ADC: by calculation
    from the ripple row, a fourth-order Butterworth there passes 10 kHz within 0.02 dB and takes the
    100 kHz fundamental down by 56 dB, 65 mV peak to peak to about 0.1 mV (a 16-bit ADC over ±0.5 V
    has 15 µV steps: sixth order, 84 dB, for under one step); its harmonics fall faster.
  An ADC that samples OUT with neither aliases the ripple into the band; sampling at 100 kHz in step
  with the choppers turns it into an offset of up to half its peak to peak.
- **Test modes.** TEST high with TEST_B low holds phase A, with TEST_B high phase B (set TEST_B before TEST
  rises, clear it after TEST falls). The held gain is 1.9876 in phase A at tt (cfia bench gain_held)
  against 2.0000 chopped: a test mode reads the unchopped path, its offset and its 1/f noise.
- The clamp step saturates the headstage for tens of microseconds while the electrode charges through
  R_f; the reading recovers without latching (step bench), and so it does when an outward or inward
  current still flows once the headstage has left saturation, after a clamp step with a membrane current,
  an input overload or power-up with a current at IN (overload and powerup_in benches, choppers held; the
  same cases chopped at fast_hot read within 0.30 % of 20 nA, design notes).
- Series-resistance and capacitance compensation are not part of this channel.
