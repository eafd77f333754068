# Datasheet: outrigger-clamp patch-clamp headstage channel (SKY130)

Status: the CFIA is drawn (DRC clean, LVS matched) and simulated from its extraction (capacitance only);
chop_ctrl is synthesised to the kit's hd cells and simulated as their transistors; every other block is a
transistor-level schematic with junction areas. Figures are ngspice on the kit's models from the CI run of
commit a16f7bc (`make test`, 22 December 2026) unless a line names another run ("extracted CFIA" is that
mix); rows marked *model* are the real-number model (model/clamp_model.sv) with parameters from the model
bench's block runs at the same corner.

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
| CLK_CHOP | digital in | 200 kHz chopper clock, any duty cycle (divided by two in chopdrv: chopping at 100 kHz); it runs whenever the channel is powered |
| RST_N | digital in, asynchronous | low: chop_ctrl reset (phase A held, VALID low at once), the bias block's ready gate holds the headstage tail's filter bypassed (FEN low); hold it low for at least one CLK_CHOP period. Released, the first edge that chopdrv sees is the 4th rising CLK_CHOP edge after it (two edges of the synchroniser, one of the driver's enable) |
| CHOP_EN | digital in, asynchronous | high: chop. Low: chopping stops after a whole chopper period, in phase A, within 6 CLK_CHOP edges; VALID falls at the 3rd edge |
| TEST | digital in, asynchronous | high: a static test mode; chopping stops on the phase that TEST_B names and holds it (the held gain, 1.9876 at tt in phase A: cfia bench gain_held); VALID falls at the 3rd edge |
| TEST_B | digital in | with TEST high: 0 holds phase A, 1 holds phase B. Set it before TEST rises and hold it until TEST has fallen |
| OUT | analog out | the reading, drives 10 pF |
| VALID | digital out | high once the channel has chopped for 32 whole chopper periods since RST_N rose or chopping was restarted: at the 67th rising CLK_CHOP edge after RST_N rises (330–335 µs at 200 kHz); low while RST_N is low, and from the 3rd CLK_CHOP edge after CHOP_EN falls or TEST rises. Drives 1 pF in the benches |
| VMID | analog out | the reading's reference, VDD/2 buffered; read OUT against it |
| VDD, VSS | supply | 1.62–1.98 V |

## Operating conditions

Supply 1.62–1.98 V, 0–85 °C; V_clamp 0.5 V ± 80 mV; bath at 0.5 V. Corners of the sign-off: tt (1.8 V,
27 °C, V_clamp 0.5 V), slow_cold (ss, res and cap high, 1.62 V, 0 °C, V_clamp 0.58 V), fast_hot (ff, res and
cap low, 1.98 V, 85 °C, V_clamp 0.42 V). The crossings between them (slow and cold or fast and hot at the
low supply, passives against transistors, both V_clamp ends) are in "Crossings of the specification's ranges".

## Electrical characteristics

Extracted CFIA, CI run of commit a16f7bc (`signoff run signoff/clamp.toml`) where a row names no other
run; marks a figure from `signoff sim` of the same code on 22 December 2026 that the CI run had not
reached when this page was written. 3 sigma: about the mean of 30 fixed-seed mismatch samples.

| parameter | condition | tt | slow_cold | fast_hot | limit |
|---|---|---|---|---|---|
| transimpedance | model cell, two clamp levels | 25.00 MΩ | 30.92 MΩ | 18.55 MΩ | 24.75–25.25 at tt; 17.5–32.5 |
| R_f | hs_rf alone | 12.50 MΩ | 15.42 MΩ | 9.30 MΩ | 12.5 MΩ ± 0.5 % at tt |
| −3 dB bandwidth | 20 pF electrode, no cell | 44.8 kHz | 30.6 kHz | 75.6 kHz | ≥ 10 kHz |
| INL, ±20 nA | V_clamp 0.42 / 0.58 V | 0.021 / 0.039 % | 0.037 / 0.092 % | 0.136 / 0.066 % | ≤ 0.15 % |
| input noise, 1 Hz–10 kHz | 20 pF, chopped .noise estimate | 3.86 pA | 3.32 pA (phase A; phase B's .noise not valid) | not valid (4.90 pA before chop_ctrl, CI run of 614dcb6) | ≤ 5 pA; pending: .noise's own operating point with chop_ctrl (design notes, chopper control logic, entry 6) |
| input noise, as ngspice gives it | choppers held, 1/f unchopped | 4.60 pA | 3.86 pA (phase A) | not valid (6.01 pA before chop_ctrl) | – |
| input noise with the cell | 4 MΩ, 150 pF ∥ 15 MΩ | 7.40 pA | 6.87 pA | not valid (8.46 pA before chop_ctrl) | reported |
| residual offset | 3 sigma, 30 samples | −2.25 … 1.22 pA | −2.62 … 2.12 pA | −209 … 234 pA: one sample, 402.9 pA, chops with PA stuck low; the other 29 −2.04 … −0.04 pA | ±4 pA; pending at fast_hot (entry 7) |
| residual offset, 45 % clock | 3 sigma, 30 samples | −2.26 … 1.23 pA | −2.62 … 2.11 pA | the same sample | ±4 pA; pending at fast_hot |
| headstage offset | 3 sigma, 30 samples | −0.79 … 0.86 mV | −0.74 … 0.81 mV | −0.89 … 0.94 mV | reported |
| OUT − VMID ripple, peak to peak | unfiltered, 30 samples: lowest, mean, highest | 12.3, 23.0, 43.5 mV | 4.0, 15.4, 36.6 mV | 21.7, 38.4, 59.0 mV | reported (see Using it) |
| clamp-step shift | 160 mV, no cell, worst of 10 samples | 0.29 pA | 0.53 pA | 0.46 pA | ≤ 5 pA |
| step memory | the clamp-step reading's part still decaying with the tail filter, against the reading 40 ms later, choppers held | 0.086 pA | 0.103 pA | 0.094 pA | ≤ 1 pA (project row) |
| supply power | idle, chopping | 0.869 mW | – | – | ≤ 1.3 mW at tt |
| headstage phase margin | 20 pF electrode | 68.8° | 74.4° | 58.0° | ≥ 55° |
| CFIA loop phase margin | 10 pF | 88.0° | 88.7° | 87.0° | ≥ 55° |
| CFIA gain, choppers running | cfia bench | 2.0000 | 2.0102 | 1.9909 | 2 ± 1 % (the specification's cfia_gain); 2 ± 0.3 % budget, missed at slow_cold and fast_hot |
| bias reference | – | 4.99 µA | 4.28 µA | 6.03 µA | 5 µA ± 30 % |
| start-up | ramps of 10 µs, 1 ms, and one pausing at 1.0 V | 0 µs | 0.61 µs | 0 µs | ≤ 50 µs |
| power-up to a settled reading | 10 µs ramp, RST_N high from the start, chopping held | 136 µs | 203 µs | 93 µs | ≤ 320 µs (project row) |
| VMID error | CH2 divider and ±1 µA | 0.068 % | 0.066 % | 0.089 % | ±1 % |
| chopper phases | dead time / overlap (PA/PB, QA/QB) | 4.1 / 4.2 ns | 6.2 / 6.2 ns | 3.1 / 3.2 ns | 2–8 ns |
| phase balance, 45 % and 50 % clock | abs(T_A − T_B) | 0.16 ns | 0.31 ns | 0.09 ns | ≤ 1 ns |
| SFDR, *model* | 18 nA, 1 kHz, 10 kHz band | 82.66 dB | 67.92 dB | not printed | ≥ 55 dB |
| transimpedance, *model* against transistors | the clamp bench's case | 0.013 % | 0.21 % | not printed | ≤ 1 % |
| VALID after RST_N rises | CLK_CHOP 200 kHz | 67th rising edge, 330–335 µs | – | – | logic bench (Icarus, RTL and netlist): 0 failures |
| outputs unknown after reset | Icarus reset test, RTL and netlist | 0 | – | – | 0 |
| chop_ctrl setup / hold slack | the flow's slow and fast corners, 5 % derate | 3997.05 / 0.2051 ns | – | – | ≥ 0 |

### Where the noise comes from

The chopped .noise estimate of the table above, split by block (each block's devices summed in power;
measure/chopped_noise.py, the noise bench's post.log of the same run), pA rms in 1 Hz–10 kHz:

| block | tt | slow_cold | fast_hot |
|---|---|---|---|
| R_f (hs_rf; 4kT/R restored, the kit's res_xhigh_po is silent in .noise) | 3.64 | 3.13 | 4.61 |
| cfia (extracted) | 0.94 | 0.77 | 1.29 |
| hs_opamp | 0.83 | 0.78 | 0.96 |
| hs_tailf (the tail's low-pass) | 0.21 | 0.14 | 0.29 |
| bias | 0.14 | 0.11 | 0.26 |
| bench (the electrode's source and bath) | 0.14 | 0.13 | 0.15 |
| outbuf | 0.02 | 0.02 | 0.02 |
| vmid | 0.02 | 0.02 | 0.02 |
| chopdrv | < 0.001 | < 0.001 | < 0.001 |
| all, root sum of squares | 3.86 | 3.32 | 4.90 |

### The drawn CFIA

signoff/cfia.toml in the same CI run: Magic DRC and the kit's KLayout deck clean, netgen LVS "Circuits
match uniquely", 4.83 pF of extracted wiring in all; chopped gain 2.0000 / 2.0102 / 1.9909 (tt /
slow_cold / fast_hot) against 2 ± 1 %. 179.8 × 277.8 µm (49,951 µm²), not compacted.

![The drawn CFIA: sinks at the bottom, the fold, the inputs (CH2, CH1, the dividers, the Gm array), the tails at the top](img/cfia_layout.png)

## Curves

All at tt from `make plots` (22 December 2026: the ac, noise, inl and model benches, and the step and
offset benches with no mismatch, each at tt; then doc/plots.py), with the CFIA extracted and every other
block on its schematic, chop_ctrl's hd cells included; the spectrum is the model's.

![Transimpedance against frequency](img/transimpedance.png)

![Input-referred current noise at tt: the held phase as ngspice gives it (its 1/f is the CFIA's, unchopped), the chopped estimate that the noise row integrates, and R_f's thermal floor](img/noise.png)

![INL against input current at both clamp ends](img/inl.png)

![A 160 mV clamp step with no cell: HS saturates while the electrode charges through R_f, then recovers](img/clamp_step.png)

![OUT − VMID over two chopper periods, unfiltered, no mismatch](img/ripple.png)

![The model's output spectrum for the SFDR case, 18 nA at 1 kHz](img/model_spectrum.png)

The drawn CFIA is pictured above (The drawn CFIA).

## Using it

- **Power-up and reset.** Hold RST_N low while the supply comes up and for at least one CLK_CHOP period
  after; CLK_CHOP must run. With RST_N low the choppers hold phase A, VALID is low, and the headstage's
  tail filter stays bypassed (FEN low) so that the tail follows the bias. Release RST_N once the supply is
  good: the bias block's ready timer then releases the filter, chopping starts at the 4th CLK_CHOP edge,
  and VALID rises at the 67th (330–335 µs at 200 kHz). With RST_N high from the start, a 10 µs supply ramp
  gives a settled reading 93–203 µs after VDD reaches 1.62 V (powerup bench, table). The ready timer starts
  with its core, not with a supply-good condition, so a slower ramp is not covered with RST_N high: a
  1 ms ramp leaves the reading unsettled for 13.5 ms (fast_hot) to 19.7 ms (tt), over 60 ms at
  slow_cold, with the electrode up to 1.16 V off V_clamp meanwhile (powerup bench, powerup_slow_us and
  in_dev_slow_mv, reported). Holding RST_N low through such a ramp was not simulated.
- **VALID.** Read the channel only while VALID is high. VALID counts 32 whole chopper periods (320 µs)
  of running, the project's bound (320 µs) on the power-up bench's settling (93–203 µs, above); it falls
  at the 3rd CLK_CHOP edge after CHOP_EN falls or TEST rises, and at once when RST_N falls. A clamp step
  does not lower VALID: the headstage saturates for tens of µs and the reading then settles as the step
  bench shows (clamp-step rows); leave the readings of that time out.
- **Pipette-offset null.** Null the pipette and headstage offset by moving VCLAMP (not VCLAMP_S) by minus
  the offset read with the pipette in the bath: the residual is then the chopped path's own (residual
  offset row). The headstage offset is −0.79 … 0.86 mV at 3 sigma (tt).
- **The filter ahead of an ADC (the design review, RV-5).** Read OUT against VMID. OUT carries the
  chopper's ripple at 100 kHz and its harmonics: 4–59 mV peak to peak over the sign-off corners and 30
  mismatch samples (table), mostly the CFIA's chopped input offset as a square wave, plus at each swap a
  dip of a few mV that recovers within tens of ns and a smaller step from CH2's channel charge (the
  model's rip_dip_v and rip_step_v; "The real-number model"). Its mean over a whole chopper period is the
  reading, so either
  - average OUT − VMID over whole chopper periods (an integrating ADC or a decimator whose windows are
    locked to CLK_CHOP, 10 µs each or a multiple), or
  - put a low-pass of at least fourth order with its corner at 20 kHz ahead of the ADC: by calculation
    from the ripple row, a fourth-order Butterworth there passes 10 kHz within 0.02 dB and takes the
    100 kHz fundamental down by 56 dB, 59 mV peak to peak to about 0.1 mV (a 16-bit ADC over ±0.5 V
    has 15 µV steps: sixth order, 84 dB, for under one step); its harmonics fall faster.
  An ADC that samples OUT with neither aliases the ripple into the band; sampling at 100 kHz in step
  with the choppers turns it into an offset of up to half its peak to peak.
- **Test modes.** TEST high with TEST_B low holds phase A, with TEST_B high phase B (set TEST_B before TEST
  rises, clear it after TEST falls). The held gain is 1.9876 in phase A at tt (cfia bench gain_held)
  against 2.0000 chopped: a test mode reads the unchopped path, its offset and its 1/f noise.
- The clamp step saturates the headstage for tens of microseconds while the electrode charges through
  R_f; the reading recovers without latching (step bench).
- Series-resistance and capacitance compensation are not part of this channel.
