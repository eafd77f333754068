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
  (the test modes, chopping stopped). The chopped gain follows V_clamp (Gm1 and Gm2 sit at different
  common modes; the design review, RL-6): G(V_clamp) = cfia_g + cfia_g_slope (V_clamp − cfia_vcl0_v), the
  straight line through the chopped gains measured at V_clamp 0.42 and 0.58 V, cfia_g at their middle.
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
| cfia_ga, cfia_gb, cfia_a2, cfia_a3 | benches/model/cfia.sp | .dc sweeps of x over ±0.3 V in 13 points with phase A and phase B held (PH low, PH high); a cubic fitted to each, a2 and a3 of their mean |
| cfia_fu_hz | benches/model/cfia.sp | the closed loop's −3 dB in phase A |
| cfia_g, cfia_g_slope, cfia_vcl0_v | benches/model/cfia.sp | choppers running (PH from a source, toggling every 5 µs): the gain from x = ±0.15 V over one whole period after one of settling, at V_clamp 0.42 V and at 0.58 V (printed as model_cfia_g_lo, model_cfia_g_hi); the line through them (measure/fits.py, gain_line): its slope in 1/V, its middle V_clamp and the gain there |
| cfia_vos_v | benches/model/cfia.sp | choppers running, x = 0, the corner's V_clamp: the residual offset over one whole period |
| rip_step_v, rip_tau_s | benches/model/cfia.sp | the part of OUT − VMID that turns sign between the swaps A→B and B→A, fitted as a decaying step from 10 ns after the swap (measure/fits.py, swap_parts and odd_step), on the x = 0 run's waveform (steps of at most 5 ns); where the fit's search of τ ends at a bound (no decay to fit: within the waveform's resolution of nothing) the step is 0, and the bench prints rip_step_fitted = 0 and the odd part's largest size, rip_odd_max_v; any other failure of the fit (a missing, garbled or flat waveform) stops the bench |
| rip_dip_v, rip_dip_tau_s | benches/model/cfia.sp | the part that both swaps share, fitted the same way |
| rip_sq_v | – | 0: these runs have no mismatch; the mismatch ripple is the offset bench's ripple_mv (reported) |
| in_white_a2hz, in_flicker_a2 | benches/noise.sp | the held-phase spectra with the chopped blocks' 1/f moved to the chopper frequency (measure/chopped_noise.py's functions), the worse phase, fitted as white + 1/f over 1 Hz–10 kHz |

The analog core on transistors at the same corner (benches/model/channel.sp: rig_core, PH from a bench
source toggling every 5 µs from 5 µs on, the model cell at V_clamp 0.42 and then 0.58 V, one whole period
of settling and one read) gives the transimpedance that the model's is compared with, and each level's
reading; no parameter comes from it. The bench stops when PA's duty over a read window is not one half
(a broken phase sequence) or when I_M's change between the levels is not 0.16 V / 19 MΩ within 1 % (a
wrong operating point). chop_ctrl is simulated in none of the model bench's runs (the architecture, "Phase
generation and simulation views").

## Benches

| bench | what it prints | where it runs |
|---|---|---|
| model/tb_clamp.sv | tz_mohm and each level's reading: benches/model/channel.sp's case on the model (the model cell, V_clamp 0.42 then 0.58 V, chopping from 5 µs, read over the second whole period) | model bench: tz_err_pct, row model_agreement; read_lo_err_pct and read_hi_err_pct, reported |
| model/tb_sfdr.sv | the reading for an 18 nA, 1 kHz sine, one value a chopper period over 0.1 s (model step 250 ns); measure/spectrum.py gives sfdr_db | model bench: row sfdr |
| model/tb_protocol.sv | the clamp-step protocol: ten 80 mV steps on the model cell, R_pip, R_m and C_m read back | `make protocol` (outside CI), recorded below |
| tb/chop_tb.sv | the logic bench around the model (failures) | `tb/run_logic.sh`, row logic_bench |

## Figures

The model bench on the analog core, 23 December 2026: `signoff sim signoff/clamp.toml model --corner C`,
one corner at a time, extracted CFIA. Each of these runs stops at the noise step and exits non-zero:
benches/noise.sp still instantiates the whole channel, whose chop_ctrl netlist does not match the
channel's new ports yet (ngspice fails on it), so neither sfdr_db nor a signed-off agreement row comes
out of them; the figures before that step are printed all the same. The SFDR line, and the noise
transfer, are from a scratch run of the same code on the same netlist and start-up file with the
noise step's deck replaced by a copy of benches/noise.sp moved to rig_core (PH held by the bench source;
not a project file).

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| chopped gain at V_clamp 0.42 / 0.58 V (model_cfia_g_lo, _hi) | 1.99531 / 2.00454 | 1.99885 / 2.01017 | 1.99093 / 2.00157 |
| the gain's slope, model_cfia_g_slope (1/V) | 0.0577 | 0.0708 | 0.0665 |
| tz_err_pct (row model_agreement, ≤ 1 %), its sign | 0.0147 %, model low | 0.0698 %, model low | 0.0148 %, model high |
| the model's transimpedance / the channel's (MΩ) | 24.998 / 25.002 | 30.902 / 30.924 | 18.554 / 18.551 |
| each level's reading, model against channel, 0.42 / 0.58 V (read_lo_err_pct, read_hi_err_pct) | −0.010 / −0.018 % | −0.134 / −0.005 % | −0.059 / +0.089 % |
| the swap's step fitted (model_rip_step_fitted), the odd part's largest size | yes, 94 µV | no (τ at its bound), 91 µV | yes, 179 µV |
| sfdr_db (row sfdr, ≥ 55 dB), scratch noise step | 82.61 dB | 67.26 dB | 59.45 dB |
| the noise step's transfer from IN in phase A and B (MΩ), its irn, scratch noise step | 24.85, 24.85; 3.86 pA | 30.80, 30.80; 3.32 pA | 18.40, 18.40; 4.90 pA |
| CPU seconds of the bench, signoff run (to the noise step) | 132 | 152 | 126 |
| CPU seconds of the bench, scratch run with its noise step | 194 | 204 | 154 |

The CPU seconds are the bench's own count (its simulators' and its own, printed to its log), on a machine
shared with other runs (load about 4.5 on 8 cores). In the scratch runs: cfia 94 / 93 / 82 s (at tt, in a
timed scratch run of the deck: the two held-phase sweeps 31 s, the four chopped-gain runs 38 s, the
waveform's run 19 s, the operating points and the .ac 4 s), channel 36 / 48 / 31 s, noise 56 / 56 / 35 s, tb_sfdr 4–5 s, the rest under 3 s.

Before that, the model bench on the whole channel in the CI run of commit a16f7bc (22 December 2026), where a
line names no other run:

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

The model's own benches on its nominal parameters: tb_clamp 24.9999 MΩ, the test's known answer (with the
CFIA pole's share left in the one-period read window) to 1e-7 MΩ, and each level's reading moving with
the gain's slope as its equation says, either sign (tests/test_spectrum.py); `make protocol`, below.

## The clamp-step protocol (`make protocol`)

On the model at its nominal parameters (the defaults in model/clamp_model.sv: the headstage, the CFIA's
curvature and pole and the swap's ripple from the model bench at tt of 22 December 2026, the chopped gain's
slope over V_clamp from the model bench at tt of 23 December 2026, the rest from the CI run of commit
614dcb6), noise and ripple on, choppers running, `make protocol` run on 23 December 2026 (53 s in
Icarus). Ten steps of 80 mV about 0.5 V, each a 400 µs ramp
(the model has no rails, and a step edge would ask the headstage for 4 V at HS: the design review, DR-13)
and a hold to 6 ms; the reading is OUT − VMID over each chopper period through the nominal 25 MΩ.

| step | V_clamp (V) | peak (nA) | settled (nA) | τ (µs) | R_pip (MΩ) | R_m (MΩ) | C_m (pF) |
|---|---|---|---|---|---|---|---|
| 1 | 0.50 → 0.58 | 18.639 | 4.2210 | 473.2 | 3.9924 | 14.9546 | 150.170 |
| 2 | 0.58 → 0.50 | −18.618 | −0.0003 | 474.1 | 4.0046 | 14.9470 | 150.114 |
| 3 | 0.50 → 0.42 | −18.563 | −4.2016 | 473.7 | 4.0121 | 15.0296 | 149.594 |
| 4 | 0.42 → 0.50 | 18.584 | −0.0000 | 473.5 | 4.0035 | 15.0370 | 149.763 |
| 5 | 0.50 → 0.58 | 18.648 | 4.2192 | 473.7 | 3.9936 | 14.9673 | 150.265 |
| 6 | 0.58 → 0.50 | −18.617 | −0.0018 | 472.8 | 3.9937 | 14.9592 | 149.977 |
| 7 | 0.50 → 0.42 | −18.552 | −4.2017 | 474.0 | 4.0156 | 15.0326 | 149.580 |
| 8 | 0.42 → 0.50 | 18.590 | −0.0007 | 473.2 | 3.9991 | 15.0441 | 149.778 |
| 9 | 0.50 → 0.58 | 18.635 | 4.2198 | 473.6 | 3.9921 | 14.9631 | 150.294 |
| 10 | 0.58 → 0.50 | −18.601 | 0.0002 | 474.2 | 4.0038 | 14.9557 | 150.132 |

Mean R_m 14.9890 MΩ (−0.073 %, spread 0.0387 MΩ), C_m 149.967 pF (−0.022 %, spread 0.255 pF), R_pip
4.0010 MΩ, against the cell's 15 MΩ, 150 pF and 4 MΩ. The reading is converted through one 25 MΩ while
the chopped gain follows V_clamp (0.0577 /V at tt: 2.0046 at 0.58 V, 1.9954 at 0.42 V), so the steps between
0.50 and 0.58 V read R_m low and those between 0.42 and 0.50 V high, each by about 0.23 % and the noise
(14.947–14.967 against 15.030–15.044 MΩ); with one gain, on 22 December 2026, the ten steps gave 14.9888–15.0021 MΩ. That
difference is the channel's, not the model's: the transimpedance at each clamp level is 2 R_f G(V_clamp)
(the design review, RL-6).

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
- The held gains' own dependence on V_clamp: cfia_ga and cfia_gb are measured at the corner's V_clamp only
  (they serve the test modes); only the chopped gain follows V_clamp.
- A chopped gain that is not a straight line in V_clamp: at tt the line through 0.42 and 0.58 V gives
  1.99992 at 0.5 V, where the chopped gain measured there is 1.99998 (3e-5 under it).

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
- The model held one chopped gain while the CFIA's follows V_clamp, the swap's step was taken as zero on
  any failure of its fit, and timings taken by hand without signoff's start-up file were half the real
  ones: "Design notes", section "The model bench on the analog core".
- The noise fit first failed at every corner: ngspice writes the .noise frequencies rounded (1.0000000001
  Hz), and the fit's window, exactly 1 Hz, lay outside them. Fix: the window is the samples' where the two
  differ by rounding only (a test covers it).
