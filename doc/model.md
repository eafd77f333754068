# The real-number model

`model/clamp_model.sv` is the channel as equations, in SystemVerilog with real numbers, for Icarus
(`iverilog -g2012`). Its header states the equations and how each section is advanced over a fixed step;
this page says where its parameters come from, what it is used for, what it leaves out, and what was run.

## What it models

- The headstage: HS/I_M = R_f A0/(1 + A0) over the closed loop's pole pair D(s) (hs_f0_hz, hs_q); the
  electrode follows VCLAMP through (1 + s R_f C_f)/D(s) and stands off it by the loop's error over A0;
  the headstage offset hs_vos_v.
- The electrode's 20 pF to the bath and, with `CELL = 1`, the specification's model cell (R_pip 4 MΩ,
  C_m 150 pF, R_m 15 MΩ).
- The CFIA with outbuf as one loop: y = G x + a2 x² + a3 x³ + V_os over a single pole at f_u, with G the
  chopped gain while the choppers run and the held phase's gain (cfia_ga, cfia_gb) when a phase is held
  (the test modes, chopping stopped).
- The ripple at OUT (the design review, RV-5): at each swap a step that is opposite at the two swaps and
  decays with rip_tau_s (CH2's channel charge), a dip that is the same at both and recovers with
  rip_dip_tau_s, and the chopped input offset as a square wave of ±rip_sq_v.
- The input-referred noise current, white plus 1/f, S(f) = in_white_a2hz + in_flicker_a2/f, from a fixed
  seed.

The phase comes in as a pin (`phase_b`), from chop_ctrl and a stand-in for chopdrv's divider in the
logic bench, or from a divider in the model's own benches.

## Where the parameters come from

signoff's command bench `model` (`measure/model_bench.py`) makes them at each corner from block runs with
that corner's models, temperature, supply and V_clamp, with the CFIA extracted, and writes them to a
parameter file that the model reads (`+params=FILE`):

| parameters | deck | how |
|---|---|---|
| rf_ohm | benches/hsrf.sp | R_f at the corner, the kit's temperature coefficient restored |
| cf_farad | the netlist | hs_rf's cap_mim_m3_1, W × L × 2 fF/µm² |
| hs_a0, hs_f0_hz, hs_q, hs_vos_v | benches/model/hsloop.sp | A0 of hs_opamp open; the pole pair fitted to HS/I_M of the loop with the 20 pF electrode (measure/fits.py, pole_pair); the operating point's IN − V_clamp |
| cfia_ga, cfia_gb, cfia_a2, cfia_a3 | benches/model/cfia.sp | .dc sweeps of x over ±0.3 V with phase A and phase B held; a cubic fitted to each, a2 and a3 of their mean |
| cfia_fu_hz | benches/model/cfia.sp | the closed loop's −3 dB in phase A |
| cfia_g, cfia_vos_v | benches/model/cfia.sp | choppers running: the gain from x = ±0.15 V over whole periods, the residual offset at x = 0 |
| rip_step_v, rip_tau_s | benches/model/cfia.sp | the part of OUT − VMID that turns sign between the swaps A→B and B→A, fitted as a decaying step from 10 ns after the swap (measure/fits.py, swap_parts and exp_fit); where it has no decay to fit (within the waveform's resolution of nothing) the step is 0, and the bench prints rip_step_fitted = 0 and the odd part's largest size, rip_odd_max_v |
| rip_dip_v, rip_dip_tau_s | benches/model/cfia.sp | the part that both swaps share, fitted the same way |
| rip_sq_v | – | 0: these runs have no mismatch; the mismatch ripple is the offset bench's ripple_mv (reported) |
| in_white_a2hz, in_flicker_a2 | benches/noise.sp | the held-phase spectra with the chopped blocks' 1/f moved to the chopper frequency (measure/chopped_noise.py's functions), the worse phase, fitted as white + 1/f over 1 Hz–10 kHz |

The whole channel on transistors at the same corner (benches/clamp.sp's text) gives the transimpedance
that the model's is compared with; no parameter comes from it.

## Benches

| bench | what it prints | where it runs |
|---|---|---|
| model/tb_clamp.sv | tz_mohm: the clamp bench's case on the model (the model cell, V_clamp 0.42 then 0.58 V, read over whole periods) | model bench: tz_err_pct, row model_agreement |
| model/tb_sfdr.sv | the reading for an 18 nA, 1 kHz sine, one value a chopper period over 0.1 s; measure/spectrum.py gives sfdr_db | model bench: row sfdr |
| model/tb_protocol.sv | the clamp-step protocol: ten 80 mV steps on the model cell, R_pip, R_m and C_m read back | `make protocol` (outside CI), recorded below |
| tb/chop_tb.sv | the logic bench around the model (failures) | `tb/run_logic.sh`, row logic_bench |

## Figures

The model bench in the CI run of commit a16f7bc (22 December 2026), where a line names no other run:

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| sfdr_db (row sfdr, ≥ 55 dB) | 82.66 dB | 67.92 dB | not printed |
| tz_err_pct (row model_agreement, ≤ 1 %) | 0.013 % | 0.21 % | not printed |
| the model's transimpedance / the channel's (MΩ) | 24.999 / 25.002 | 30.989 / 30.924 | not printed |

At fast_hot the bench stops at its noise step: neither held phase's .noise transfer is the channel's
(the noise deck's wrong operating point with chop_ctrl; design notes, chopper control logic, entry 6). At
slow_cold it takes phase A alone. Before that check existed, a run at fast_hot (signoff sim, 22 December
2026) went through with a white density from the wrong operating point: tz_err_pct 0.25 % (the noise does
not enter it) and an SFDR of 6.76 dB (the noise does).

The parameters at tt from `make plots`' model run (22 December 2026): R_f 12.4995 MΩ, C_f 0.392 pF,
A0 3.563e5, the closed loop's pole pair 67.26 kHz with Q 0.532, headstage offset −2.6 µV; G 1.99997
chopped, 1.98759 held in either phase, a2 −1.22e-3 /V, a3 −7.57e-4 /V², CFIA offset −5.78 µV, f_u
153.5 kHz; the swaps' step 63.1 µV (τ 176 ns) and common dip −4.50 mV (τ 12.5 ns); white noise
1.491e-27 A²/Hz (3.86 pA over 10 kHz) and no 1/f. Its SFDR 82.66 dB with the spur at 2 kHz (the
model's a2 on the 18 nA sine), its agreement 0.0129 % (24.999 against 25.002 MΩ).

The model's own benches on its nominal parameters: tb_clamp 24.9999 MΩ, the test's known answer to
1e-6 MΩ (tests/test_spectrum.py); `make protocol`, below.

## The clamp-step protocol (`make protocol`)

On the model at its nominal parameters (the defaults in model/clamp_model.sv: the headstage, the CFIA's
curvature and pole and the swap's ripple from the model bench at tt of 22 December 2026, the rest from the
CI run of commit 614dcb6), noise and ripple on, choppers running, `make protocol` run on 22 December 2026
(55 s in Icarus). Ten steps of 80 mV about 0.5 V, each a 400 µs ramp
(the model has no rails, and a step edge would ask the headstage for 4 V at HS: the design review, DR-13)
and a hold to 6 ms; the reading is OUT − VMID over each chopper period through the nominal 25 MΩ.

| step | V_clamp (V) | peak (nA) | settled (nA) | τ (µs) | R_pip (MΩ) | R_m (MΩ) | C_m (pF) |
|---|---|---|---|---|---|---|---|
| 1 | 0.50 → 0.58 | 18.596 | 4.2113 | 473.2 | 4.0017 | 14.9891 | 149.825 |
| 2 | 0.58 → 0.50 | −18.608 | −0.0003 | 474.1 | 4.0065 | 14.9888 | 149.967 |
| 3 | 0.50 → 0.42 | −18.605 | −4.2113 | 473.7 | 4.0028 | 14.9949 | 149.940 |
| 4 | 0.42 → 0.50 | 18.594 | −0.0000 | 473.5 | 4.0015 | 14.9950 | 149.908 |
| 5 | 0.50 → 0.58 | 18.606 | 4.2095 | 473.7 | 4.0028 | 15.0019 | 149.919 |
| 6 | 0.58 → 0.50 | −18.607 | −0.0018 | 472.8 | 3.9956 | 15.0010 | 149.832 |
| 7 | 0.50 → 0.42 | −18.594 | −4.2114 | 474.0 | 4.0063 | 14.9979 | 149.926 |
| 8 | 0.42 → 0.50 | 18.600 | −0.0007 | 473.2 | 3.9972 | 15.0021 | 149.923 |
| 9 | 0.50 → 0.58 | 18.593 | 4.2101 | 473.6 | 4.0013 | 14.9976 | 149.948 |
| 10 | 0.58 → 0.50 | −18.591 | 0.0002 | 474.2 | 4.0057 | 14.9975 | 149.986 |

Mean R_m 14.9966 MΩ (−0.023 %, spread 0.0045 MΩ), C_m 149.917 pF (−0.055 %, spread 0.050 pF), R_pip
4.0022 MΩ, against the cell's 15 MΩ, 150 pF and 4 MΩ: the reading chain takes the cell's values back
through the model's own noise and ripple.

## What it leaves out

- Rails and saturation: the model is linear past the channel's swing. The clamp step of the step bench
  (160 mV in one edge) saturates the headstage on transistors; the model would not, so its protocol ramps.
- The dead time's spike at each swap (about +16 mV for about 4 ns at tt): the dip is fitted from 10 ns
  after the swap. The spike and the dip move a reading over whole periods by a few µV at OUT (under
  0.2 pA), the same at every level, so the transimpedance does not see them.
- Mismatch: the model's parameters are those of the no-mismatch runs; rip_sq_v and the offsets of a die
  are set from the parameter file where they are wanted.
- The tail filter's memory and the bias block's ready timer (power-up): the model starts from its
  operating point.
- chopdrv's dead time and overlap: the phase is a logic level.

## Design notes of the model

- The headstage's transimpedance was first written R_f/(1 + s R_f C_f)/D(s). It counts C_f's pole twice,
  since D(s) is the closed loop's and the loop's zero at 1/(R_f C_f) cancels the feedback network's pole:
  the model's bandwidth came out near 26 kHz against 44.8 kHz on transistors (ac bench, tt). Fix: HS/I_M =
  R_f A0/(1 + A0)/D(s), with the electrode's voltage through (1 + s R_f C_f)/D(s); the model bench fits
  the pair to HS/I_M as it is.
- The ripple's step was first fitted to OUT − VMID after one swap as it is: the dead time's spike and
  the dip that both swaps share set the fit, not the step. Fix: the two swaps' odd part is fitted for the
  step and their even part for the dip, from 10 ns after the swap over 2 µs.
- The cfia deck's waveform first had steps of up to 20 ns: the dip (about 13 ns at tt) was resolved only
  by its first points, and at slow_cold the odd part (under 50 µV) had no decay to fit, so the model bench
  stopped there. Fix: the waveform's run takes steps of at most 2 ns and the fit 1000 points (the dip at
  slow_cold then fits: −5.8 mV, 6.5 ns, scratch run of the cfia deck). The odd part at slow_cold still has
  no decay to fit at 2 ns (under 89 µV, no trend): it gives a step of 0 with its size printed
  (rip_odd_max_v).
- The noise fit first failed at every corner: ngspice writes the .noise frequencies rounded (1.0000000001
  Hz), and the fit's window, exactly 1 Hz, lay outside them. Fix: the window is the samples' where the two
  differ by rounding only (a test covers it).
