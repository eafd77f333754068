# Crossings of the specification's ranges

The sign-off corners (tt; slow_cold: ss, res and cap high, 1.62 V, 0 °C, V_clamp 0.58 V; fast_hot: ff, res
and cap low, 1.98 V, 85 °C, V_clamp 0.42 V) do not reach every crossing of the ranges that the specification
allows. Before the corners count as closed, each block's shortest bench and the channel's loop stability
(stab) ran once at each crossing below, outside CI. The corners are added to the channel's configuration by
crossings/crossings.toml; the run is

    make crossings
    # = signoff sim crossings/crossings.toml hs hsrf cfia vmid startup chopdrv stab --corner <the eight> -j 2

Three runs made the figures, all ngspice on the kit's models:
- the rows of the vmid bench: rerun on vmid's NMOS-output follower by `signoff sim crossings/crossings.toml
  vmid --corner <the eight> -j 8` (23 December 2026);
- the rows of the benches hs, hsrf, startup and chopdrv: that command, run on 22 December 2026 on
  the cells of commit 74a4442 (schematics; the fifth-cut CFIA was then written with whole device widths and
  estimated wire loads, before it was drawn; none of these benches holds the CFIA);
- the rows of the benches cfia and stab: rerun on the drawn CFIA, its extraction (Magic, capacitance only)
  in place of its schematic, with every other block a schematic, on commit e077ceb, by
  `signoff sim crossings/crossings.toml cfia stab --corner <the eight> -j 4` (22 December 2026).

| crossing | process | res, cap | VDD | temperature | V_clamp |
|---|---|---|---|---|---|
| ss_cold_lo / ss_cold_hi | ss | high | 1.62 V | 0 °C | 0.42 / 0.58 V |
| ff_hot_low_lo / ff_hot_low_hi | ff | low | 1.62 V | 85 °C | 0.42 / 0.58 V |
| ff_rhigh_cold_lo / ff_rhigh_cold_hi | ff | high | 1.98 V | 0 °C | 0.42 / 0.58 V |
| ss_rlow_hot_lo / ss_rlow_hot_hi | ss | low | 1.62 V | 85 °C | 0.42 / 0.58 V |

The last two pairs put the passives against the transistors (fast transistors with slow passives, and the
reverse); the specification names no V_clamp for them, so both ends were run.

## Figures

Columns in the order of the table above (lo, hi for each crossing). Bounds are the rows of
signoff/clamp.toml; "–" has no row.

| bench | figure | bound | ss_cold lo | ss_cold hi | ff_hot_low lo | ff_hot_low hi | ff_rhigh_cold lo | ff_rhigh_cold hi | ss_rlow_hot lo | ss_rlow_hot hi |
|---|---|---|---|---|---|---|---|---|---|---|
| hs | open-loop gain a0_db | ≥ 90 | 111.9 | 112.4 | 104.4 | 105.6 | 111.5 | 112.4 | 108.1 | 108.7 |
| hs | gain at OUT = 0.11 V, a0_lo_db | ≥ 80 | 99.87 | 100.2 | 87.20 | 88.09 | 98.98 | 99.51 | 91.17 | 91.51 |
| hs | gbw_mhz | 5–8 | 6.283 | 6.276 | 5.503 | 5.546 | 5.001 | **4.969** | 7.207 | 7.252 |
| hs | cmrr_db | ≥ 80 | 110.3 | 103.7 | 104.3 | 106.2 | 121.4 | 113.9 | 107.5 | 107.3 |
| hs | white noise en_nv (nV/√Hz) | ≤ 8 | 5.766 | 5.794 | 7.799 | 7.858 | 5.950 | 5.986 | 7.577 | 7.620 |
| hs | 1/f corner fc_hz | ≤ 1000 | 783.9 | 789.7 | 461.0 | 470.4 | 675.0 | 684.6 | 514.8 | 519.7 |
| hs | supply idd_ua | ≤ 150 | 140.6 | 140.9 | 142.0 | 142.2 | 141.9 | 142.2 | 141.2 | 141.4 |
| hs | tail filter corner tailf_fc_hz | ≤ 100 | 14.54 | 14.54 | 47.60 | 47.60 | 79.07 | 79.07 | 25.13 | 25.13 |
| hsrf | R_f rf_mohm | – | 15.42 | 15.42 | 9.295 | 9.295 | 15.42 | 15.42 | 9.295 | 9.295 |
| hsrf | R_f against the kit's TC, rf_tc_err_pct | ±0.5 | 0.0008 | 0.0013 | 0.0008 | 0.0019 | 0.0008 | 0.0013 | 0.0008 | 0.0019 |
| cfia | chopped gain gain_chop | 2 ± 0.3 % | 1.9988 | **2.0102** | 1.9984 | **2.0093** | **1.9935** | 2.0031 | 1.9973 | 2.0056 |
| cfia | residual, no mismatch, res_uv (µV) | ±25 | **−25.37** | −24.59 | −0.56 | −0.47 | −2.73 | −2.69 | −2.46 | −2.45 |
| cfia | post-chopper cascode injection inj_max_uv (µV per mV) | ≤ 1.5 | 1.331 | 1.342 | **1.592** | **1.616** | 1.077 | 1.062 | **2.127** | **2.156** |
| cfia | CH2's R_on change dron_pct (% of 2 R_div) | ≤ 0.03 | 0.0291 | 0.0291 | 0.0099 | 0.0100 | 0.0042 | 0.0042 | 0.0217 | 0.0217 |
| cfia | loop phase margin pm_cfia_deg | ≥ 60 | 89.23 | 89.24 | 86.38 | 86.39 | 88.96 | 88.97 | 86.75 | 86.76 |
| cfia | cfia + outbuf idd_ua | ≤ 370 | 307.2 | 307.1 | 303.5 | 303.4 | 305.6 | 305.5 | 306.4 | 306.2 |
| cfia | PA/PB dead time dead_ab_ns | 2–8 | 6.16 | 6.19 | 4.62 | 4.62 | 2.82 | 2.82 | 6.39 | 6.39 |
| cfia | QA/QB overlap overlap_ab_ns | 2–8 | 6.19 | 6.22 | 4.75 | 4.75 | 2.86 | 2.86 | 6.57 | 6.57 |
| vmid | VMID error vmid_err_pct | ±1 | 0.072 | 0.072 | 0.067 | 0.067 | 0.051 | 0.051 | 0.107 | 0.107 |
| vmid | VMID error with 50 µA pushed in, vmid_sink_err_pct | ±1 | 0.521 | 0.521 | 0.763 | 0.763 | 0.394 | 0.394 | 0.622 | 0.622 |
| vmid | follower phase margin pm_vmid_deg | ≥ 55 | 72.97 | 72.97 | 73.01 | 73.01 | 77.35 | 77.35 | 66.10 | 66.10 |
| vmid | idd_ua | ≤ 20 | 14.75 | 14.75 | 17.73 | 17.73 | 16.90 | 16.90 | 16.43 | 16.43 |
| startup | settle_us | ≤ 50 | 0.61 | 0.61 | 0 | 0 | 0 | 0 | 0 | 0 |
| startup | start-up branch istart_pct | ≤ 1 | 0.058 | 0.058 | 0.235 | 0.235 | 0.908 | 0.908 | 0.142 | 0.142 |
| startup | reference iref_ua | 3.5–6.5 | 4.278 | 4.278 | 5.765 | 5.765 | 4.366 | 4.366 | 5.949 | 5.949 |
| chopdrv | shortest dead time dead_ns_min | ≥ 2 | 6.084 | 6.084 | 4.649 | 4.649 | 2.820 | 2.820 | 6.431 | 6.431 |
| chopdrv | shortest overlap overlap_ns_min | ≥ 2 | 6.129 | 6.129 | 4.652 | 4.652 | 2.833 | 2.833 | 6.412 | 6.412 |
| chopdrv | phase balance duty_err_ns | ≤ 1 | 0.307 | 0.307 | 0.227 | 0.227 | 0.071 | 0.071 | 0.315 | 0.315 |
| chopdrv | flip-flop latch gap ff_gap_ns | ≥ 0.1 | 0.290 | 0.290 | 0.186 | 0.186 | 0.143 | 0.143 | 0.290 | 0.290 |
| chopdrv | reset and enable rst_ok | = 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| stab | headstage phase margin pm_hs_deg | ≥ 55 | 74.24 | 74.37 | 57.80 | 58.04 | 72.92 | 73.07 | 60.86 | 61.00 |
| stab | CFIA loop phase margin pm_cfia_deg | ≥ 55 | 88.66 | 88.68 | 86.87 | 86.88 | 88.43 | 88.44 | 87.31 | 87.33 |

Every block worked at every crossing: all loops are stable (phase margins 57.8–89.2°, extracted CFIA), the bias starts, the
divider toggles once per clock, the locked rows that these benches print (pm_headstage, pm_cfia, startup)
are met. Bold figures miss a project row (a block budget), listed below.

## What missed, and where it stands

- **hs_gbw at ff_rhigh_cold_hi: 4.969 MHz against the 5 MHz floor** (5.001 at its V_clamp 0.42 V twin). The
  floor is the architecture's guard for the headstage's phase margin (the design review, DR-6); the margin
  itself is 73.1° there, the most of any crossing but the slow ones, because R_f and the MIM are high (the
  C_f zero sits low). The op-amp's 0 dB point is set by its second stage and the mirror doublet with the
  nulling resistor, which is res_high_po and high at this crossing. Not mended: listed in signoff/pending
  as the crossing case `crossing-hs-gbw`.
- **cfia_chopped_gain (extracted CFIA): 2.0102 at ss_cold_hi, 2.0093 at ff_hot_low_hi, 1.9935 at
  ff_rhigh_cold_lo** (on the whole-width schematic: 2.010, 2.010, 1.993, and 2.006 at ss_rlow_hot_hi). The same miss as at the sign-off corners (pending row cfia_chopped_gain): the gain
  follows V_clamp − VDD/4, the difference of Gm1's and Gm2's common modes, through the input devices' and
  tails' output conductance (design notes, instrumentation amplifier, fifth cut). The locked rows that rest
  on it (transimpedance at tt, cfia_gain 2 ± 1 %) hold.
- **cfia_cascode_injection at the hot crossings (extracted CFIA): 1.59–1.62 µV/mV at ff_hot_low, 2.13–2.16
  µV/mV at ss_rlow_hot, against 1.5** (the design review, RV-6; the whole-width schematic gave 1.56 and
  2.22–2.27). In both, the largest term is NMOS pair 1 (after CH3), whose source
  sits on pair 2 over pair 3 over the sinks: at 85 °C and 1.62 V that stack's output resistance is lowest.
  The sign-off corners give 1.32 / 1.45 / 1.32 µV/mV (tt / slow_cold / fast_hot). What the figure costs:
  with σ(ΔV_GS) of about 1.7 mV for those devices (the design review's estimate for 40/0.5 lvt), 2.3 µV/mV is
  about 4 µV (0.3 pA) at one sigma, inside the offset row's ±4 pA but outside the CFIA's own 1.5 µV/mV
  budget. Not mended: listed in signoff/pending as `crossing-cfia-injection`.
- **cfia_systematic_offset at ss_cold_lo (extracted CFIA): −25.37 µV against ±25** (−24.59 at ss_cold_hi,
  which is the sign-off corner slow_cold; the whole-width schematic gave −19.22 / −18.42). The residual is
  largest at the slow corners, where chopdrv's dead time is longest (6.2 ns); the dead-time sweep (design
  notes, instrumentation amplifier, entry 26) gave about −4 µV per ns of CH1/CH2 dead time at tt, which at
  6.2 ns is of this size (an estimate: the residual was not split into its terms at this crossing, and
  what the extraction adds, about −6 µV, was not traced). Not mended: listed in signoff/pending as
  `crossing-cfia-residual`.

Not run at the crossings: the channel's transient benches (offset, inl, step, clamp, power), the noise
bench, and any mismatch sample.
