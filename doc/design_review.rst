Review table
============

One row for each finding of the design reviews: the plan's (DR-1 to DR-13), the second round's (SR-1,
SR-2), the first landing's (RV-1 to RV-8), the landed logic's (RL-1 to RL-8) and the channel stuck after
saturation (OV-1). Each row gives the failing case, its severity, the fix or the reason for none, the
test or run that covers it, and that run's figure.

Severity: **high**, a row of the specification would be missed or a figure would be wrong; **medium**,
a margin is thin or a check could pass wrongly; **low**, a statement or the project's time.

Figures are from the closing CI run, commit 2c09dfe (``.ci/run`` on a clean clone with an empty HOME,
23 December 2026: ``signoff run signoff/clamp.toml`` and ``signoff run signoff/cfia.toml``), given as tt /
slow_cold / fast_hot, unless the row says otherwise. View: the CFIA as the project's merged extraction
of its drawing (Magic, capacitance only, parallel fingers as one instance of m = mult = N), every other
block on its schematic; "core" is the analog core with PH from a bench source through 2 kOhm, "channel"
the whole channel with chop_ctrl as its hd cells on transistors. '3 sigma' is the spread about the mean
of 30 fixed-seed mismatch samples. Rows still missed are in signoff/pending with their figures.

.. list-table::
   :header-rows: 1
   :widths: 8 22 6 24 20 20

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Figure
   * - DR-1 swings at nominal R_f
     - slow_cold, res high, -20 nA: HS at 0.11 V, OUT beyond its budget, the INL end point clips
     - high
     - swings from R_f 9.2-15.4 MOhm; Gm linear range I_t R_d 0.8 V; outbuf VMID +- 0.65 V at 1.62 V
     - inl bench at V_clamp 0.42 and 0.58 V (core; row inl); hs bench a0_lo_db
     - inl 0.021, 0.039 / 0.037, 0.092 / 0.136, 0.066 % (limit 0.15); a0_lo_db 97.4 / 100.2 / 87.8 dB
   * - DR-2 VMID sag
     - a 10 uA two-resistor VMID under a 400 kOhm divider: -10 %
     - high
     - VMID buffered by a follower inside vmid
     - vmid bench, 300 kOhm divider and 1 uA either way (row vmid_accuracy)
     - 0.075 / 0.072 / 0.081 %
   * - DR-3 switch resistance over the signal range
     - CH2's TGs move 40-440 Ohm over OUT's range: about 0.1 % bow
     - high
     - lvt TGs; Delta R_on at most 0.03 % of 2 R_div
     - cfia bench dron_pct (row cfia_switch_resistance)
     - 0.0094 / 0.0291 / 0.0048 % of 2 R_div
   * - DR-4 R_f's temperature coefficient
     - ngspice drops res_xhigh_po's TC: every figure at 0 and 85 C for a 25 C resistor
     - high
     - hs_rf scales each segment by the kit's TC at the simulation temperature
     - hsrf bench rf_tc_err_pct (row rf_temperature); noise bench rf_noise_ratio
     - 0.0013 %; R_f 12.50 / 15.42 / 9.30 MOhm
   * - DR-5 noise budget
     - fast_hot: held-phase .noise counts chopped 1/f; 5.0-5.9 pA against 5
     - high
     - chopped estimate by measure/chopped_noise.py; hs_opamp at most 8 nV/rtHz; CFIA and bench source levels
     - noise bench on the core, PH held, shares by block (row noise; row noise_transfer_a/b, RL-3)
     - 3.86 / 3.32 / 4.90 pA (limit 5)
   * - DR-6 headstage phase margin
     - C_f 0.25-0.3 pF: about 52 deg at fast_hot
     - high
     - C_f 0.4 pF; GBW floor at every corner
     - stab bench (row pm_headstage); hs bench (row hs_gbw)
     - 68.8 / 74.4 / 58.0 deg; GBW 6.62 / 6.28 / 5.59 MHz; crossing ff_rhigh_cold_hi 4.969 MHz pending (crossing-hs-gbw)
   * - DR-7 dead time on the current-carrying choppers
     - CH3/CH4 opened together during a non-overlap: about 1 pA per fC per edge
     - high
     - QA/QB make-before-break, PA/PB break-before-make, 2-8 ns
     - cfia bench with chopdrv (rows cfia_dead_time, cfia_overlap); chopdrv bench (rows chop_dead_time_*)
     - dead time 4.1, 4.2 / 6.2, 6.2 / 3.1, 3.2 ns, overlap 4.2 / 6.2 / 3.2 ns
   * - DR-8 chopped gain is not the static gain
     - taps re-settle at each swap: G about 2 x 1.007-1.012
     - high
     - tap tau at most 2.5 ns; the gain always measured with the choppers running
     - cfia bench gain_chop against gain_held (row cfia_chopped_gain); clamp bench on the channel (row transimpedance_tt)
     - gain_chop 2.0000 / 2.0102 / 1.9909; tz 25.00 MOhm at tt; the 0.3 % band pending (RL-6)
   * - DR-9 residual offset picks up gain error x headstage offset
     - subtracting (HS - V_clamp)/R_f leaves (G/2 - 1) V_os,hs: 1-3 pA
     - high
     - the pipette-offset null in the same sample, then (OUT - VMID)/25 MOhm
     - offset bench on the core, 30 samples a corner (rows offset, offset_duty45, headstage_offset)
     - −3.50 … 2.32 / −4.08 … 3.57 / −3.50 … 0.66 pA (limit +-4): missed at slow_cold by one sample, pending (design notes, the residual offset's spread)
   * - DR-10 start-up bench blind to a dead bias
     - a bias stuck at zero settles at once and passes
     - medium
     - zero-current start; a failing value unless the current is within 5 % and the start-up branch off
     - startup bench, three ramps (rows startup, bias_startup_branch)
     - settle 0.00 / 0.64 / 0.00 us; branch 0.35 / 0.06 / 0.93 %
   * - DR-11 common modes of Gm1 and Gm2
     - opposite common-mode moves: 0.1-0.5 % bow
     - high
     - sign convention OUT - VMID = +25 MOhm x I_M, both common modes move together
     - clamp bench dim_na > 0 gives tz > 0; inl at both V_clamp ends
     - dim_na 8.42 nA, tz 25.00 MOhm at tt
   * - DR-12 CI time
     - about 13,000 chopper periods at 1-4 s each: 0.5-2 h
     - low
     - the benches shortened to their figures; merged extraction; the analog core with PH from a source in the statistical benches
     - CI's wall time and core-seconds by bench ("CI time")
     - CI 1849 s (30.8 minutes) against the aim of 30 (1768 and 2121 s in the runs before); interface bench 6,714 of 12,918 core-seconds
   * - DR-13 clamp step saturates the headstage
     - 3.2 pC into 0.4 pF: hs_opamp rails, the CFIA winds up
     - medium
     - both recover without latching; the step bench reads after saturation and recovery
     - step bench on the core, 10 samples a corner (rows clamp_step, step_settled); stepmem bench (row step_memory)
     - shift worst 0.39 / 0.63 / 0.50 pA (limit 5); step_memory 0.085 / 0.105 / 0.093 pA
   * - SR-1 residual offset needs a 50 % clock
     - a 45 % CLK_CHOP gives unequal phases: an offset
     - high
     - PH toggles on rising edges only, so each phase is one clock period whatever the duty
     - offset bench res45_pa with a 1 ns phase imbalance (row offset_duty45); interface bench at 45 % (row phase_balance); chopdrv bench (row chop_phase_balance)
     - res45 −3.61 … 2.38 / −4.26 … 3.73 / −3.58 … 0.68 pA (missed at slow_cold with the offset row); PH imbalance at most 0.066 / 0.135 / 0.070 ns; chopdrv 0.025 / 0.038 / 0.023 ns
   * - SR-2 cascode mismatch through the sinks' output conductance
     - a post-chopper cascode's Delta V_GS unchopped
     - high
     - NMOS pairs 3 and 2 before CH3, pair 1 after; PMOS P1 before CH4, P2 after
     - cfia bench injection (row cfia_cascode_injection, RV-6)
     - see RV-6
   * - RV-1 output chopper switched high-impedance nodes
     - CH4 between x and OC: res_pa = 2.8 pA - 0.32 pA/mV x (V(x) - V(OC)), offset -21 ... 19 pA
     - high
     - CH4 between two PMOS cascode pairs
     - ocslope bench on the core at tt (row oc_level_slope); offset row
     - slope −0.0029 pA/mV (was 0.32)
   * - RV-2 bias noise through the headstage tail
     - fast_hot: the bias block's share over 2 pA of 6.46
     - high
     - hs_tailf low-passes the tail's gate
     - noise bench shares (row tailf_corner)
     - corner 45 / 15 / 79 Hz; bias and filter share at fast_hot 0.26 and 0.29 pA
   * - RV-3 CFIA's current sources at a gain of about 40
     - each sink 1.52 pA at fast_hot
     - high
     - impedance level scaled threefold (tails 4 x 60 uA, R_d 13.3 kOhm, dividers 150 kOhm a half)
     - noise bench shares with the INL rows held
     - cfia share 0.94 / 0.77 / 1.29 pA
   * - RV-4 headstage pair's white noise
     - 9.35 nV/rtHz at fast_hot against 8
     - high
     - the pair nearer weak inversion
     - hs bench (rows hs_white_noise, hs_cmrr, hs_gain_low_end)
     - e_n 6.48 / 5.79 / 7.76 nV/rtHz
   * - RV-5 dip at OUT at every swap
     - a 2-15 mV dip for about 5 ns, cause not established; an unfiltered ADC aliases it
     - medium
     - cause found (CH2's PMOS channel charge onto OUT); the datasheet states the ripple with the filter it needs; the model carries it
     - offset bench ripple_mv, 30 samples a corner (row output_ripple, reported)
     - ripple lowest / mean / highest 12.6, 24.8, 51.3 / 4.6, 17.6, 45.1 / 29.0, 40.6, 65.4 mV
   * - RV-6 post-chopper cascodes' static offset
     - NMOS pair 1 and PMOS P2 after their choppers
     - high
     - each post-chopper pair on a cascode's output resistance
     - cfia bench, 1 mV on each post-chopper cascode gate (row cfia_cascode_injection)
     - 1.28 / 1.34 / 1.38 uV/mV (limit 1.5); two hot low-supply crossings pending (crossing-cfia-injection)
   * - RV-7 OC's resting level over stage 1's gain
     - about 1 uV per mV of OC - x: 0.6-3 pA
     - high
     - stage 1's gain raised by RV-1's second cascode pair
     - ocslope bench (row oc_level_slope); cfia bench res_uv (row cfia_systematic_offset)
     - res_uv −2.9 / −24.5 / −2.5 uV (limit +-25); ss_cold_lo crossing pending (crossing-cfia-residual)
   * - RV-8 the tail filter's noise and memory
     - its resistor silent in .noise; the kick of a clamp step decays with 1.6 ms; slow start with RST_N high
     - high
     - MOS resistors that .noise models; a bypass while the ready timer runs
     - noise bench (row tailf_thermal_noise); stepmem bench (row step_memory); powerup bench (rows powerup, powerup_slow_ramp)
     - ratio 0.93 / 0.91 / 0.93; step_memory 0.085 / 0.105 / 0.093 pA; power-up 126 / 192 / 82 us
   * - RL-1 latch nodes flip inside one step
     - offset sample 25 at fast_hot 402.9 pA with PA stuck low (default chgtol, trtol)
     - high
     - trtol=1 in both configurations; PA's duty printed over every window and held by rows; PH's first toggle printed
     - interface bench, 30 samples a corner on the channel's logic (rows phase_errors, ph_first_toggle); offset rows offset_pa_duty, offset_pa_duty45; offset sample 25 at fast_hot
     - phase errors 0 / 0 / 0; PH's first toggle 10.9978–10.9983 / 10.9984–10.9991 / 10.9976–10.9980 us; PA duty 0.4993–0.4997 in every offset sample; sample 25 −1.02 pA
   * - RL-2 two dividers that must stay in step
     - chopdrv's toggle and chop_ctrl's gated copy disagreed in 22 of 26 seeds
     - high
     - one divider: PH, a flip-flop in chop_ctrl; chopdrv has no state; no clock gate; CLK_CHOP through one clock buffer to every flip-flop (a hold race in the synchronisers that the interface bench found on the pin's 5 ns edge, design notes)
     - interface bench (row phase_errors); logic bench on PH and VALID (row logic_bench); the VALID fault
     - phase errors 0 / 0 / 0; logic bench 0, 0 failures
   * - RL-3 .noise's own operating point with the logic in
     - fast_hot 6.9e9 pA: the ready timer not run out in .noise's pseudo-transient
     - high
     - the small-signal benches on the analog core with PH held; no logic in the deck
     - noise bench's transfer at .noise's own point (rows noise_transfer_a, noise_transfer_b); the model bench's noise step
     - transfer 24.85 / 30.80 / 18.40 MOhm; noise 3.86 / 3.32 / 4.90 pA
   * - RL-4 CI at 96 % of its limit
     - 6928 s against 7200
     - medium
     - merged extraction (m = mult = N); the statistical benches on the analog core; the interface bench on the switches' load
     - CI's wall time by bench ("CI time")
     - CI 1849 s (30.8 minutes) against the aim of 30 (1768 and 2121 s in the runs before); interface bench 6,714 of 12,918 core-seconds
   * - RL-5 the fault that moves a model figure is not in CI
     - rd_short with release = true
     - medium
     - in every run; its build remakes the merged netlist; the model bench's noise step checks against the channel run
     - the faults check of the closing CI run
     - pass: caught by spec:sfdr: 10.2866 dB (at least 55) at slow_cold; 3 values from 10.287 to 25.45, 3 outside
   * - RL-6 the CFIA's gain follows V_clamp
     - 1.9953 / 2.0045 at V_clamp 0.42 / 0.58 V, tt: 0.46 %
     - medium
     - the row at both ends; the model's gain G0 + slope (V_clamp - 0.5); Gm2's common mode following V_clamp tried, not taken (the slow_cold INL)
     - cfia bench at both ends (row cfia_chopped_gain); model bench (row model_agreement)
     - 1.9953, 2.0045 / 1.9989, 2.0102 / 1.9909, 2.0016; agreement 0.015 / 0.070 / 0.015 %; pending
   * - RL-7 VALID before the reading has settled
     - RST_N high from the start, 1 ms ramp: VALID at 335 us, the reading unsettled for ms
     - high
     - the datasheet's sequence: RST_N low until the supply is final; VALID after 32 periods of PH
     - powerup bench on the channel: 10 us and 1 ms ramps (rows powerup, powerup_slow_ramp), RST_N high from the start (powerup_outside, reported)
     - 126 / 192 / 82 us; 1 ms ramp 19 / 66 / 12 us (limit 320); outside 35955 / 1362 / −30226 pA
   * - RL-8 start-up times stated from corrupted runs
     - "about 12 us" to chopdrv's first edge; the benches' claims of chopped periods before their windows
     - low
     - comments and design notes from runs with trtol=1
     - power and clamp benches print PH's first toggle; the interface bench holds it
     - 10.9978–10.9983 / 10.9984–10.9991 / 10.9976–10.9980 us after RST_N's release
   * - OV-1 stuck after outward saturation
     - fast_hot: CH2's off halves leak 37 uA into VMID, 1.85 V; reading 6.7 nA
     - high
     - vmid's NMOS output stage sinks it
     - rows sat_*, vmid_sink
     - errors ≤ 0.81 % of 20 nA; VMID ≤ 0.034 %
