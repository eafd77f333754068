# Review table

One line for each finding of the design review of the plan (DR-1 ... DR-13), each case of the second
review (SR-1, SR-2) and each finding of the review of the first landing (RV-1 ... RV-8): the test or run
that shows it, its figure, and its status. Unless a line says otherwise, figures are from the CI run of
commit 614dcb6 (`.ci/run` on a clean clone, 22 December 2026: `signoff run signoff/clamp.toml` and
`signoff run signoff/cfia.toml`), ngspice on the kit's models with **the CFIA extracted** from its
drawing and every other block on its schematic. 'met' means the run was made and the figure is within
its bar; 'pending' means it was run and missed, or not all of it is built, with the reason; both are
also in signoff/pending where a row judges them. The CI run of commit a16f7bc (22 December 2026, with
chop_ctrl, the real-number model and the logic in the channel) is named where it changed a line.

| finding | test or run | figure | run | status |
|---|---|---|---|---|
| DR-1 swings at nominal R_f | inl bench at both V_clamp ends (row inl at every corner); hs bench a0_lo_db (OUT at 0.11 V) | inl 0.021 / 0.039 % (tt), 0.037 / 0.092 % (slow_cold), 0.136 / 0.066 % (fast_hot) at V_clamp 0.42 / 0.58 V; a0_lo_db 97.4 / 100.2 / 87.8 | CI run, extracted CFIA | met (fast_hot at 0.42 V is 0.014 % from the bar) |
| DR-2 VMID sag under the CH2 divider | vmid bench: vmid_err_pct with a 300 kOhm divider and 1 uA either way (row vmid_accuracy) | 0.068 / 0.066 / 0.089 % | CI run (schematic of vmid) | met |
| DR-3 switch resistance across the signal range | cfia bench: dron_pct, CH2's R_on change over OUT 0.16–1.46 V (row cfia_switch_resistance); gain_chop (row cfia_chopped_gain) | dron_pct 0.0094 / 0.0291 / 0.0048 % of 2 R_div (≤ 0.03); gain_chop 2.0000 / 2.0102 / 1.9909 | CI run, extracted CFIA | ΔR_on met; the gain window 2 ± 0.3 % is pending: its cause is Gm1 against Gm2 at different common modes, not CH2 (design notes) |
| DR-4 R_f's temperature coefficient | hsrf bench rf_tc_err_pct at 0, 27, 85 C (row rf_temperature); noise bench rf_noise_ratio (row rf_thermal_noise) | rf_tc_err_pct within 0.0014 %; R_f 12.50 / 15.42 / 9.30 MOhm; rf_noise_ratio 1.0001 / 1.0001 / 1.0000 | CI run | met |
| DR-5 noise budget | noise bench: irn_pa (chopped estimate by measure/chopped_noise.py) at every corner (row noise), shares by block | 3.86 / 3.32 / 4.90 pA; at fast_hot R_f 4.61, cfia 1.29, hs_opamp 0.96, hs_tailf 0.29, bias 0.26 pA | CI run, extracted CFIA | met (the stretch row, 4.5 pA, misses at fast_hot; it gates nothing) ; CI run of a16f7bc: 3.86 pA at tt, but at slow_cold (phase B) and fast_hot ngspice's .noise runs on a wrong operating point of its own with chop_ctrl's cells (5.2e11 and 6.9e9 pA; phase A at slow_cold 3.32 pA): pending (clamp:spec:noise), design notes, chopper control logic, entry 6 |
| DR-6 headstage phase margin | stab bench pm_hs_deg at every corner (row pm_headstage); hs bench gbw (row hs_gbw) | pm 68.8 / 74.4 / 58.0 deg; gbw 6.62 / 6.28 / 5.59 MHz; at the crossings pm 57.8–74.4 deg, gbw 4.969 MHz at ff_rhigh_cold_hi | CI run; crossings record (make crossings) | met at the sign-off corners; hs_gbw at one crossing is pending (crossing-hs-gbw) |
| DR-7 dead time on the current-carrying choppers | chopdrv: break-before-make PA/PB, make-before-break QA/QB with the CFIA as load (rows cfia_dead_time, cfia_overlap and their back edges); dead-time sweep benches/deadtime.sp (outside CI) | dead time 4.1 / 6.2 / 3.1 ns, overlap 4.2 / 6.2 / 3.2 ns; the sweep: res_uv about −4 uV per ns of CH1/CH2 dead time, none against the CH3/CH4 overlap (no chopper joins x to OC now) | CI run; the sweep: tt, schematic, design notes (instrumentation amplifier, entry 26) | met; the dead-time term is the likely cause of the crossing miss crossing-cfia-residual (pending) |
| DR-8 chopped gain is not the static gain | cfia bench gain_chop against gain_held (row cfia_chopped_gain); clamp bench tz_mohm (row transimpedance_tt) | gain_chop 2.0000 against gain_held 1.9876 at tt; tz_mohm 25.00 at tt | CI run, extracted CFIA | met at tt (transimpedance_tt, cfia_gain 2 ± 1 %); the 0.3 % budget is pending at slow_cold and fast_hot |
| DR-9 residual offset and the headstage offset | offset bench: pipette-offset null by alterparam in the same sample, then res_pa (rows offset, offset_duty45, headstage_offset), 30 samples a corner | res_pa 3 sigma about the mean −2.27 … 1.23 (tt), −2.67 … 2.12 (slow_cold), −2.56 … 0.07 pA (fast_hot); hs_offset −0.79 … 0.86 mV (tt) | CI run, extracted CFIA | met ; CI run of a16f7bc: tt −2.25 … 1.22, slow_cold −2.62 … 2.12 pA, met; fast_hot −209 … 234 pA from one sample (402.9 pA) whose chopdrv never raises PA: pending (clamp:spec:offset), design notes, chopper control logic, entry 7 |
| DR-10 start-up bench blind to a dead bias | startup bench: zero-current start, three ramps, failing value unless the current is within 5 % of the forced-on value and the start-up branch ≤ 1 % (rows startup, bias_startup_branch) | settle_us 0 / 0.61 / 0 us; start-up branch 0.35 / 0.058 / 0.93 % | CI run (schematic of bias) | met |
| DR-11 common modes of Gm1 and Gm2 | the sign convention OUT − VMID = +25 MOhm × I_M (clamp bench dim_na > 0 gives tz_mohm > 0); inl at both V_clamp ends | dim_na = +8.42 nA gives tz_mohm = +25.00 at tt | CI run, extracted CFIA | met |
| DR-12 CI time | seconds per chopper period measured at each corner ("CI time"); CI's wall time | CI 3514 s (58.6 min) on 8 cores; about 11–13 s a chopper period with the extracted CFIA against about 2 s on the schematic | CI run | missed: CI aims at 30 minutes; the cause (the extraction's 523 fingers and 653 capacitors) and what would bring it down are in "CI time" ; CI run of a16f7bc: see "CI time" (chop_ctrl makes the channel's decks 1.5–2.5 times slower; the R_d fault runs with --release to keep CI within its 120 minutes) |
| DR-13 clamp step saturates the headstage | step bench through saturation and recovery (rows clamp_step, step_settled); stepmem bench (row step_memory) | shift worst of 10 samples 0.29 / 0.37 / 0.45 pA; step_memory 0.086 / 0.103 / 0.094 pA | CI run, extracted CFIA | met |
| SR-1 residual offset needs a 50 % clock | chopdrv divides CLK_CHOP by two; duty_err_ns at 50 % and 45 % duty (row chop_phase_balance); res45_pa (row offset_duty45) | duty_err_ns 0.16 / 0.31 / 0.09 ns; res45_pa equal to res_pa within 0.003 pA at every corner's 3 sigma bounds | CI run | met |
| SR-2 cascode mismatch across the sinks' output conductance | cfia: NMOS pairs 3 and 2 before CH3 and pair 1 after it; PMOS P1 before CH4 and P2 after it; the injection row (RV-6) | see RV-6 | CI run, extracted CFIA | met at the sign-off corners; see RV-6 for the crossings |
| RV-1 the output chopper switched high-impedance nodes | cfia: CH4 between PMOS cascode pairs P1 and P2, no chopper on x or OC; ocslope bench: res_pa against V(x) − V(OC) from ±5 % steps of IB_BUF at tt, no mismatch (row oc_level_slope); offset row at every corner; headroom of the stack: x at 0.61 V at slow_cold, the mirror's V_SD 0.10–0.14 V against V_dsat 0.05–0.06 V | slope −0.0027 pA/mV against 0.32 before (a 118-fold fall; the row asks tenfold); offset met (DR-9) | CI run, extracted CFIA; headroom: schematic, design notes (instrumentation amplifier, entry 18) | met |
| RV-2 the bias block's noise reached the electrode through the headstage tail | hs_tailf: the tail's gate low-passed (MOS resistor chain and about 146 pF; row tailf_corner ≤ 100 Hz); noise shares | tailf corner 45 / 15 / 79 Hz; at fast_hot bias 0.26 pA and filter 0.29 pA, together 0.39 pA rss (target 0.5) | CI run | met |
| RV-3 the CFIA's current sources at a gain of about 40 | cfia: impedance level scaled threefold (tails 4 × 60 uA, R_d 13.3 kOhm, dividers 150 kOhm a half), lvt sinks of 25 units; noise shares with the INL rows held | cfia share 0.94 / 0.77 / 1.29 pA (was 1.52 per sink at fast_hot); INL met (DR-1) | CI run, extracted CFIA | met |
| RV-4 the headstage pair's white noise | hs_opamp: larger input pair nearer weak inversion; hs bench (rows hs_white_noise, hs_cmrr, hs_gain_low_end) | e_n 6.48 / 5.79 / 7.76 nV/rtHz (≤ 8); hs_opamp share 0.83 / 0.78 / 0.96 pA; CMRR 113.1 / 103.7 / 98.7 dB; a0_lo_db 97.4 / 100.2 / 87.8 | CI run | met |
| RV-5 a dip at OUT at every swap | cause: scratch copies of the cfia bench (CH2's device widths and OUT's load changed one at a time); offset bench ripple_mv, OUT − VMID peak to peak over two periods, 30 samples a corner (row output_ripple, reported) | cause: CH2's PMOS channel charge onto OUT's 10 pF, out as the phase-A side turns off and back as the phase-B side turns on (design notes, instrumentation amplifier, entry 25); ripple lowest / mean / highest 12.2 / 22.9 / 43.5 (tt), 3.9 / 15.4 / 36.6 (slow_cold), 28.8 / 39.3 / 58.9 mV (fast_hot), mostly the chopped input offset as a square wave | cause: schematic, scratch decks; ripple: CI run, extracted CFIA | shown; the datasheet states it with the filter or averaging it needs (Using it); the model carries it: rip_step_v / rip_tau_s (the swaps' odd part), rip_dip_v / rip_dip_tau_s (their common dip), fitted at each corner by the model bench's cfia deck (CI run, model bench), and rip_sq_v for a die's mismatch square wave (set from the offset row's ripple, not fitted: those runs have no mismatch) |
| RV-6 post-chopper cascodes carry an unchopped static offset | cfia bench: 1 mV on each post-chopper cascode gate (NMOS pair 1, PMOS P2) through the ports CGNX, CGNO, CGPX, CGPO (row cfia_cascode_injection); the same at the eight crossings | 1.28 / 1.34 / 1.38 uV per mV (≤ 1.5); at the crossings 1.06–1.34, but 1.59–1.62 at ff_hot_low and 2.13–2.16 at ss_rlow_hot | CI run and crossings record, extracted CFIA | met at the sign-off corners; pending at the hot low-supply crossings (crossing-cfia-injection) |
| RV-7 OC's resting level divided by stage 1's gain | ocslope bench in the channel with the bias block's own currents (row oc_level_slope); cfia bench res_uv with no mismatch (row cfia_systematic_offset) | slope −0.0027 pA/mV at tt; res_uv −2.9 / −24.6 / −2.5 uV (±25); −25.37 uV at the crossing ss_cold_lo | CI run and crossings record, extracted CFIA | met at the sign-off corners (slow_cold within 0.4 uV of the bar); pending at ss_cold_lo (crossing-cfia-residual) |
| RV-8 the tail's filter has noise and memory of its own | noise bench: the filter's MOS resistors make noise in .noise (row tailf_thermal_noise, a known answer), its share; stepmem bench (row step_memory); powerup bench with RST_N high from the start (row powerup ≤ 320 us; powerup_slow_us reported) | ratio 0.93 / 0.91 / 0.93 of 4kT Re Z; filter share 0.21 / 0.14 / 0.29 pA; step_memory 0.086 / 0.103 / 0.094 pA; power-up 136 / 203 / 93 us on a 10 us ramp; on a 1 ms ramp 19.7 ms (tt), 13.5 ms (fast_hot), over 60 ms (slow_cold) | CI run | met for the rows; the slow ramp is pending (powerup-slow-ramp: the ready timer starts with the core, not a supply-good condition); VALID's delay, 32 chopper periods (320 µs), is the power-up row's bound, over the 93–203 µs the bench shows (rtl/chop_ctrl.sv, N_VALID; the logic bench checks the edge it rises at) |
