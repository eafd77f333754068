# Design notes

Each design failure met on the way, with its cause and its fix (or why it is still open). Figures are
on the schematic (ngspice, the kit's models) from the bench named beside them, run with
`signoff sim signoff/clamp.toml BENCH --corner CORNER` unless a note says otherwise; 'scratch' means a
copy of a bench's generated deck changed by hand outside the project, as the note says.

## The channel and its benches

### The first channel transient ran away in 0.1 ns
- Failure: the power bench stopped at the release of RST_N with 'timestep too small'; with constant
  phases instead of chopdrv, HS ran from 0.5 V to 1.76 V within 0.7 ns after 37 ns, and with an ideal
  R_f in place of hs_rf it did not.
- Cause: hs_rf restored R_f's temperature coefficient with one primitive resistor in series with each
  segment, negative above 25 C (-7.7 kOhm at 27 C). Between two segment ends, each with the kit's
  capacitance, a negative resistor makes a mode that grows with about 7.7 kOhm times ~10 fF: the
  operating point was an unstable equilibrium, which .op and .ac cannot see.
- Fix: two positive stand-ins per segment, one in series below 25 C and one in parallel above it
  (hs_rf's comments). R_f still follows the kit's polynomial within 0.003 % (hsrf bench, all corners),
  and the channel's transients run at about 2 s per chopper period.

### The noise bench's phase B came out as phase A
- Failure: the phase-B .noise run held phase A (PA high).
- Cause 1: 'let x = a > b' in an ngspice .control block redirects output to a file named b; the check
  read nonsense. Fix: the operators gt and lt.
- Cause 2: the .nodeset on the divider's latch nodes did not hold, because the channel's operating
  point needs gmin stepping, which drops node sets. Fix: the bench pulls chopdrv's state node QS to VDD
  through 10 Ohm for the phase-B run (1 TOhm, open, otherwise); the run prints noise_phase_b and the
  measurement script refuses a run in which PB is not high and PA low.

### The kit's res_xhigh_po makes no thermal noise in .noise
- Failure: a 737 kOhm segment alone gave 1.9 nV/rtHz into a short, against 110 nV/rtHz from 4kTR
  (only its heads are noisy); R_f's noise, the largest share of the channel's, would have been missing.
- Cause: the kit's body resistance is an expression of the voltage across it, which ngspice makes a
  noiseless behavioural element.
- Fix: the noise bench measures R_f (the cell, at the corner and temperature) and puts a plain
  resistor of that value's noise current on IN through a unity current mirror; the bench checks
  the result against 4kT/R (rf_noise_ratio 1.0001 at tt) and prints the kit's own ratio beside it
  (rf_kit_noise_ratio 0.011).

### ngspice measures
- 'meas tran x avg v(a,b)' fails in ngspice; the benches average a vector 'let rd = v(out) - v(vmid)'.
- An operating point saves only the vectors that a 'save' line names: the offset bench saves HS and
  VCLAMP_S, which its pipette-offset null reads.

## Headstage: hs_opamp and hs_rf

### R_f lost its temperature coefficient (DR-4)
- Failure: the kit's res_xhigh_po body is a voltage-dependent expression resistor, so ngspice drops
  the tc1/tc2 of its model; R_f came out at the 25 C value at 0 and 85 C.
- Fix: each of the eight segments has a primitive resistor in series,
  r = body(25 C)*(tc1*dT + tc2*dT^2) with tc1 = -1.47e-3 - 5e-7*rs, tc2 = 2.7e-6, body(25 C) from
  the kit's own rbody0 expression and its corner sheet parameter, noisy=0. It stands in for the
  lost coefficient and is no device.
- Shown by the hsrf bench: rf_tc_err_pct = -0.0001 (tt), +0.0013 (slow_cold), -0.0027 (fast_hot).

### The TC stand-in made a singular matrix at exactly 25 C
- Failure: the hsrf bench's second operating point at 'option temp=25' set every stand-in resistor
  to 0 Ohm; ngspice reported a singular matrix and the voltage-dependent body ran off to 1e180 V.
- Fix: a 1 Ohm floor on the stand-in (0.6 ppm of R_f).

### Op-amp gain stuck at ~81 dB with a plain two-stage Miller
- Failure: pfet_01v8_lvt at L = 2 has V_A ~ 8 V; the pair's output conductance held stage 1 at
  ~40 dB, A0 = 78-81 dB against >= 90 dB.
- Fix tried: PMOS cascodes under the pair, biased from the tail node by a PMOS diode plus a
  res_high_po drop; A0 rose to 91-92 dB at tt and slow_cold.
- New failure (open): at fast_hot with V_clamp = 0.42 V the tail sits at only 0.77 V and the mirror
  diode at 0.57 V: 0.2 V is not enough for the pair and the D1-side cascode (cascode V_DS 0.05 V,
  triode). Stage 1 loses its balance: CMRR 24 dB, A0 83 dB at fast_hot. Candidate fixes: a mirror in
  weak inversion with source degeneration (lower V_GS, and its noise share falls), or the cascode
  on the X side only with a matched dummy drop on the D1 side.

### CMRR
- Failure: with the pair's n-well on VDD and a short tail, CMRR was 64 dB at tt.
- Partial fix: the pair, cascodes and bias diode share an n-well tied to TAIL (no body effect:
  V_SG lower by ~0.13 V, which also buys tail headroom), tail L = 4, bias sinks in lvt L = 4.
  CMRR is 68 dB at tt, 83 dB at slow_cold. Remaining cause: V_CP follows TAIL at only ~0.95, so the
  pair's V_DS moves with the common mode and, with the pair near the triode edge (g_ds ~ 10 uS),
  the two sides pass unequal currents through cascodes of unequal drain impedance.

### Noise (open)
- e_n = 11.0 nV/rtHz at 100 kHz and 1/f corner 4.5 kHz at tt (limits 8 nV/rtHz, 1 kHz).
  gm1 is only ~0.6 mS (gm/I ~ 15 at 40 uA a side: the lvt PMOS does not reach weak inversion at
  W/L = 200), and the mirror's share (gm3/gm1 ~ 0.6) adds ~60 %. Next: more W/L or current in the
  pair (the budget allows ~20 uA more), a degenerated mirror, and device-by-device noise shares to
  find which device sets the 1/f corner.

### Gain at OUT = 0.11 V (open)
- a0_lo_db = 70 dB at tt, 73 dB at slow_cold (limit 80): the output NMOS (W/L 40, weak inversion)
  leaves saturation at V_DS = 4.2 U_T; stage 2 then gives only ~35 dB, so stage 1 needs >= 45 dB
  with margin at every corner.

### Second cut: folded-cascode first stage (fast_hot headroom, CMRR)
- Failure (first cut): at fast_hot (V_clamp 0.42 V) the PMOS pair's drains carried the NMOS mirror's
  V_GS plus a PMOS cascode. The D1-side cascode went into triode: CMRR 24 dB, A0 83 dB, GBW 4.8 MHz.
- Fix: the pair (lvt 1000/4, 48 uA a side) folds into NMOS sinks (lvt 400/12, 58 uA, 0.25 V
  res_high_po source degeneration). The folding nodes are held at VNL, a plain lvt diode's V_GS
  (~0.5 V), by NMOS cascodes up to a cascoded, self-biased PMOS mirror. The second stage is a PMOS
  common source, with its load in weak inversion.
  At fast_hot (operating point simulated) the pair has V_SD 0.36 V and the folding nodes sit at
  0.40 V. The sinks have V_DS 0.18 V against V_DS,sat 0.135 V, the tightest margin left. CMRR is 108.8 / 113.4 / 81.8 dB, A0 111 / 104 /
  113 dB and a0_lo_db 97 / 86.5 / 100 dB (tt / fast_hot / slow_cold).
- First try of the fold (failed): a pfet_01v8 (regular V_T) second stage needs V_SG ~1.2 V, so X sat at 0.6 V, level with the folding nodes,
  and the output cascode was in triode. Fix: pfet_01v8_lvt W/L 5 for the second stage (X ~1.2 V).
- Second try (failed): the folding level was the degenerated sink diode's own voltage
  (V_GS + 0.25 V = 0.84 V at tt), which left the pair too little V_SD. Fix: the folding level comes
  from a separate plain lvt diode (VNL) under the cascode-bias diode.
- Third try (failed at slow_cold): the PMOS mirror (W/L 4, 0.1 V degeneration, 0.2 V self-bias
  drop) needed ~1.2 V at 1.62 V. The left NMOS cascode and sink went into triode (CMRR 47 dB,
  fc 7.3 kHz). Fix: mirror W/L 8, 0.05 V degeneration, 0.15 V self-bias, VNL diode W/L 15.

### Noise after the fold (open)
- The 1/f corner is in budget: 594 / 390 / 742 Hz (tt / fast_hot / slow_cold). It is set by the
  pair's 4000 um^2 gates. The sinks' 1/f is held down by gm*R_S ~ 4 and 4800 um^2.
  Measured single-device 1/f, gate-referred at 10 Hz, W/L 100/4, 40 uA, tt: nfet_01v8_lvt 272,
  nfet_01v8 309, pfet_01v8_lvt 112, pfet_01v8 240 nV/rtHz. Use only lvt PMOS where 1/f counts.
- White e_n at 100 kHz is still over 8 nV/rtHz: 8.27 (tt), 10.2 (fast_hot), 7.38 (slow_cold).
  The lvt PMOS pair is only in moderate inversion (gm/I ~ 15 at W/L 250, 48 uA): the pair alone
  gives ~5.8 nV/rtHz at tt. No per-device breakdown of the folded stage has been run yet.
  Next: a per-device breakdown at 100 kHz (sinks, their R_S, PMOS mirror), a wider pair
  (2 x 1000/2 a side at the same area), more tail current (the current is ~141 uA of 150).

### Headstage phase margin at fast_hot after the fold (open)
- pm_hs_deg is 56.8 (tt), 65.1 (slow_cold), but 43.1 at fast_hot (first cut: 58.5). The crossover
  is at 68 kHz, and the op-amp adds ~15 deg more lag there than the first cut did.
- Partial cause: the PMOS mirror gate node PG carries both mirror gates (2 x 2048 um^2) behind the
  15 kOhm self-bias resistor. That makes a pole-zero doublet near 0.5 MHz. Shrinking the mirror
  to 64/8 raised the fast_hot PM to 46.2; 32/4 gave 47.0 but GBW 10.2 MHz at tt. Also, the 64/8
  run at tt stopped on an ngspice error (a value out of range). Neither was kept.
- Not yet identified: the rest of the lag (folding-node poles with 10 uA cascodes and the 1000/4
  pair's drain capacitance; the pair's ~11 pF gate capacitance at INN).

### Third cut: headstage phase margin (DR-6) and the op-amp's own lag
- Failure: pm_hs_deg 56.8 (tt), 43.1 (fast_hot), 65.1 (slow_cold) with C_c 21.6 pF, R_z 5 kOhm and a
  128/16 PMOS mirror. Split at the crossover (68 kHz, fast_hot): the feedback network's phase is
  -37.6 deg (the C_f zero sits near 52 kHz there: R_f and MIM low), the op-amp's lag beyond -90 deg
  is 9.1 deg. With an ideal op-amp at that crossover the margin would still be only 52 deg.
- Causes of the op-amp's lag, found by changing one thing at a time (hs_opamp with the loop load):
  the second stage's gm6 is only ~0.08 mS (pfet_01v8_lvt 10/2 at 15 uA, V_DS,sat 0.36 V), so the
  right-half-plane zero gm6/(2 pi C_c) is near 0.6 MHz and R_z = 5 kOhm (less at res low) did not cancel
  it (R_z 15 kOhm cut the lag at 68 kHz from 6.2 to 2.0 deg); the mirror gate node PG (~0.5 MHz
  doublet) added ~3 deg; the folding nodes ~1 deg (cascodes at 8.6 uA, ~8 pF a node).
- Fix: C_c 10.4 pF (MIM 72 x 72) doubles the loop's crossover (121-146 kHz), where the C_f zero gives
  its full lead; R_z 5.7 kOhm; mirror 96/12 (doublet near 1 MHz). Result (hs bench): pm_hs_deg
  69.1 / 57.4 / 75.1, and in the whole channel (stab bench) 69.6 / 58.8 / 75.0 (tt / fast_hot /
  slow_cold). Above 55 everywhere; the 60 deg target is missed at fast_hot.
- Tried and dropped: R_z 7-33 kOhm (the op-amp's 0 dB point, the gbw_mhz figure, fell to 2.7-4.7 MHz
  or ran to 11-30 MHz); mirror 64/8 or 32/4 (1/f corner 954-1077 Hz at slow_cold); mirror 80/10 with
  C_c 10.4 pF (the hs bench's loop settled at HS = 0 V at fast_hot: a second DC solution, not yet
  understood); a second stage at W/L 20 (X rises, CMRR 88 dB and A0 97 dB at fast_hot, gbw 4 MHz).
- The op-amp's 0 dB point is now set by its second-stage pole and the mirror doublet, not by
  gm1/C_c; it is not designed as a unity-gain follower (its margin there is not checked).
- Figures on C_f (scratch copy of hs_rf, C_f changed; old op-amp, C_c 21.6 pF), fast_hot / tt PM:
  C_f 0.40 pF 43.1 / 56.8; 0.52 pF 53.1 / 64.8; 0.66 pF 59.6 / 68.5; 0.81 pF 62.7 / 69.4.
  With the third cut at C_f 0.40 pF, 62 deg at fast_hot would need a higher second-stage gm6 (more
  current than the 150 uA budget leaves) or a larger C_f.

### The hs bench's loop found a false operating point at slow_cold
- Failure: after the hs_rf change (series and parallel stand-in resistors), signoff's ngspice (HSPICE
  compatibility mode) settled the loop at HS = 2.7 V at slow_cold; 'when tdb=0' found nothing.
- Fix: .nodeset of HS and IN at V_clamp in the bench. The stab bench (whole channel) did not show it.

### White noise, device by device (open at fast_hot; closed by the fourth cut, below)
- Per-device noise at 100 kHz, fast_hot, second cut (noise ... 1 at one point): the pair 5.1 nV/rtHz a
  side (49 % of e_n^2); the bias PMOS diode PB 3.6 nV (13 %), its NMOS copy 1.5 and the VNL diode 1.4:
  bias noise reaches the input because the common mode is not cancelled at 100 kHz behind the slow
  mirror; the sinks 1.9 a side; the PMOS mirror 1.3 a side; poly resistors ~22 % together.
- The faster mirror and the smaller C_c bring e_n to 7.71 / 9.35 / 6.91 nV/rtHz (tt / fast_hot /
  slow_cold): still over 8 at fast_hot. The pair alone gives ~7.2 nV/rtHz there (gm1 0.61 mS at
  49 uA a side, moderate inversion). Next: a wider pair (2000/2 a side, same area: gm/I up ~40 %, but
  the white drop moves the 1/f corner up), and a filter on the bias node PB.

### How the bias block's noise reached the channel input (found here; fixed by the fourth cut, below)
- Symptom: the channel's noise row at fast_hot had 3.48 pA from the bias block, all of it through
  hs_opamp's IB (feeding the other blocks from a noiseless source changed nothing).
- Cause, by AC injection in the closed headstage loop (tt): a current into IB reaches the input as
  r = 1.05e-3 at 1 kHz and 1.05e-2 at 10 kHz (A into the input per A into IB), rising exactly with f.
  It is not an offset: TAIL moves 1.39e4 V per A of IB (the tail is x19 of IB and the pair's source
  impedance is 1/(2 gm1)), and the pair's gate capacitance at INN (gate-source plus gate-well, the
  well being TAIL) turns that into a current into the electrode node: r/(2 pi f V_TAIL) = 12 pF.
  So the input sees j*w*C_gg1*(I_T/(2 gm1))*(dI_T/I_T): only the tail's fractional noise matters,
  and the sinks, cascodes and second stage are not on the path.
- Tried: the pair's n-well on VDD: V_SG rose to 1.23 V (TAIL 0.07 V under VDD), not usable.
  The n-well fed from TAIL through a large R with a large C to VDD (ideal parts, a test only): r fell
  2.2x (C_eff 12 -> 6.9 pF). Needs ~100 pF and a GOhm-class resistor; not adopted.
- Tried: 0.15 V and 0.08 V source degeneration on MPB, MPB2 and the tail MPT: the hs_opamp share fell
  only from 1.41 to 1.27-1.30 pA at fast_hot, and CMRR at slow_cold fell from 81.8 to 71.6 / 78.3 dB
  (the tail's V_SD). Not adopted; hs_opamp is unchanged.
- What is left: the fix is a quieter tail current (in fractional terms) in 1-10 kHz, i.e. a quieter
  bias block (done, see the bias notes) or a low-pass on PB, whose corner would have to sit near
  1 kHz (tau ~ 0.16 ms, start-up far beyond 50 us).
- Bench: with the tail degenerated, the hs bench's headstage loop found the false operating point
  (IN at -0.5 MV) in ngspice's HSPICE-compatible mode; the nodeset now also guesses hso, X and TAIL.

### Fourth cut: the tail's gate low-passed, a larger input pair, a power-up input clamp (RV-2, RV-4, RV-8)
Figures are on the schematic, from `signoff sim signoff/clamp.toml BENCH --corner tt,slow_cold,fast_hot`
on the committed cells unless a line says scratch (a copy of a bench or of hs_opamp's part-A circuit, changed
as it says, run with ngspice under the same corner header).

**What changed.** hs_tailf, a cell of its own beside hs_opamp, low-passes the tail's gate: PB (the PMOS
bias diode) reaches the tail's gate PBF through 30 pfet_01v8_lvt 0.42/20 in series (gates on VSS, triode at
V_DS ~ 0), and PBF sits on ~146 pF to VDD (the cell's MOS capacitors and MIM above them, 106-110 pF, and the tail's own
gates, ~36 pF). Its time constant in the channel is 3.0 / 4.9 / 12 ms (fast_hot / tt / slow_cold, from the
decay in the stepmem bench); the cell alone has its corner at 78.9 / 45.0 / 14.5 Hz (hs bench, row
tailf_corner <= 100 Hz), and the tail's gates lower it to about 53 / 32 / 13 Hz. A switch
bypasses it while FEN is low; the bias block raises FEN once its ready timer has run and RST_N is high. The
input pair is two 1000/4 a side (was one); the tail two 640/8 (x20; was 608/4, x19); PB's diode 64/8; the
sinks 403/12 over 4.13 kOhm (x12.1; the cascodes carry 7.2-8.1 uA, the sinks being in their knee). An NMOS switch (XSH) ties INN to INP while the bias
is not ready. hs_opamp gained the ports PB, PBF and NRDY, and bias gained RST_N, FEN and NRDY.

**Noise, channel (noise bench, chopped estimate, pA over 1 Hz-10 kHz).**

| figure | tt | slow_cold | fast_hot | before (fast_hot) |
|---|---|---|---|---|
| irn_pa | 4.19 | 3.60 | 5.36 | 6.46 |
| share_bias_pa | 0.101 | 0.073 | 0.217 | 3.50 |
| share_hsf_pa (the filter's devices) | 0.212 | 0.144 | 0.294 | - |
| bias and filter, rss | 0.235 | 0.161 | 0.366 | 3.50 |
| share_hs_pa (hs_opamp without the filter) | 0.830 | 0.776 | 0.957 | 1.37 |
| share_cfia_pa (not changed here) | 1.88 | 1.58 | 2.52 | 2.52 |

The noise row still misses at fast_hot (limit 5): with the CFIA at its allocation of 1.4 pA the same sum
would be 4.93 pA. The filter's share is what ngspice's MOS noise model gives, 0.93 of 4kT Re(Z) at
fast_hot (the hs bench's tailf_noise_ratio: 0.928 / 0.911 / 0.933); restored to 4kT/R it would be 0.315 pA,
and bias and filter 0.385 pA, under the 0.5 pA line (the architecture, Budgets: Noise).

**How the filter's own noise scales.** Above its corner f_c the resistor's noise current sqrt(4kT/R) flows
into C and moves PBF by sqrt(4kT/R)/(w C); the tail's fraction moves by (gm/I)_T times that, TAIL by the
fraction over (gm/I)_1, and the input current is w C_gg times TAIL. The w's cancel: a white input current
C_gg (gm/I)_T/(gm/I)_1 sqrt(4kT/R)/C, and over B = 10 kHz, with R = 1/(2 pi f_c C),
I_rms = C_gg (gm/I)_T/(gm/I)_1 sqrt(8 pi kT B f_c / C). At a fixed corner it falls as 1/sqrt(C) (the
review's 0.3 pA x sqrt(100 pF/C)); it falls with a pair nearer weak inversion and with a tail further into
strong inversion. Fast_hot, operating point of the hs bench's part A (scratch op): C_gg at INN 23.2 pF (cgg of XM1 and
XM1B), (gm/I)_T 8.7, (gm/I)_1 14.1, R 18.4 MOhm, and C 146 pF: the cell's 110 pF (from the hs bench's R and
corner, part C, the cell alone) plus the tail's gates (cgs 2 x 17.8 pF). That gives 0.32 pA, against 0.294
from the noise bench (0.315 restored). The figure I first wrote with the cell's C alone, 0.43 pA, was wrong
by that missing 36 pF.

**Failure: ngspice's gmin in the filter's chain cost the hs CMRR at slow_cold.** With the chain's n-well on
VDD the hs bench gave cmrr_db 72.5 at slow_cold (81.8 with the filter bypassed). PBF sat 2.2 mV above PB
(scratch op): each of the chain's reverse-biased junctions carries gmin (1e-12 S) times ~0.74 V into a
chain of ~230 MOhm there. The hs CMRR at slow_cold rested on the tail-to-sink current ratio: with the filter
bypassed and a DC source between PB and PBF (scratch), the common-mode gain at 1 mHz was 13.0 / 34.9 / 59.7
/ 102.9 V/V for PBF offsets of -2 / 0 / +1 / +2.2 mV. Fix: the chain's n-well on PB, so that no junction is
biased (81.8 dB back), and the tail at L = 8 for a lower output conductance (92.5 dB, 103.7 dB with the
final sizes). Two slips on the way, found by the same scratch op: the chain first had its gate and drain
pins swapped (R of tens of GOhm, PBF 75 mV off); a wire-load line first reused the name of chopdrv's PB line.

**Failure (RV-4): e_n under 8 nV/rtHz at fast_hot against the 1/f corner and C_gg.** Scratch scan of the
pair, hs_opamp as in the hs bench's part A with hs_tailf, the tail still 608/4 x19. e_n at 100 kHz; the
corner estimated as 1 kHz x (e_n(1 kHz)^2 - e_n(100 kHz)^2)/e_n(100 kHz)^2 (close to the bench's fc_hz);
C_gg at INN.

| pair, a side | e_n fast_hot | corner slow_cold | C_gg fast_hot |
|---|---|---|---|
| 1000/4 (before) | 9.02 | 1068 Hz | 13.1 pF |
| 2000/2 (same area, W/L x4) | 7.27 | 1984 Hz | 9.9 pF |
| 1414/2.83 | 7.96 | 1490 Hz | 11.3 pF |
| 1400/3 | 8.04 | 1378 Hz | 12.0 pF |
| 1800/3 | 7.71 | 1216 Hz | 14.8 pF |
| 2000/3 | 7.58 | 1153 Hz | 16.2 pF |
| 1400/4 | 8.44 | 914 Hz | 17.2 pF |
| 1600/4 | 8.23 | 858 Hz | 19.1 pF |
| 1800/4 | 8.06 | 812 Hz | 21.1 pF |
| 1131/5.66 | 9.46 | 629 Hz | 22.1 pF |

Nearer weak inversion at the same area (2000/2) reaches 7.3 nV/rtHz, as the review estimated, but the
input-referred 1/f per um^2 is worse at L = 2 and the corner doubles. At L = 4 only area lowers e_n. Two
1000/4 a side with the filter gave 7.91 nV/rtHz at fast_hot (hs bench), and the tail at x20 (101 uA) 7.76.
Cost, in the channel: C_gg multiplies e_n into input current, so the hs_opamp share rose from 0.92 pA
(one 1000/4, filter on, noise bench at fast_hot) to 0.96 pA. The two block rows (white noise <= 8 nV/rtHz,
corner <= 1 kHz) together push the pair's area up, against the channel's noise; they are kept as they are.

**hs bench, all rows met** (tt / slow_cold / fast_hot): en_nv 6.48 / 5.79 / 7.76; fc_hz 638 / 790 / 462;
cmrr_db 113.1 / 103.7 / 98.7; a0_db 111.5 / 112.4 / 105.1; a0_lo_db 97.4 / 100.2 / 87.8; gbw_mhz 6.62 /
6.28 / 5.59; idd_ua 141.6 / 140.9 / 142.3; pm_hs_deg 68.5 / 75.1 / 56.5; the filter: tailf_r_mohm 32.8 /
103 / 18.4, tailf_fc_hz 45.0 / 14.5 / 78.9. Stab bench (the channel): pm_hs_deg 68.9 / 74.4 / 58.1 (58.8
before at fast_hot): above 55, and the 60 deg design target is still missed at fast_hot.

**Memory after a clamp step (RV-8).** The stepmem bench holds the choppers (and the clock) and runs 40 ms after the step.
The tail's C_gd kicks PBF by 31 / 40 / 28 uV; the reading over the step row's window (162-182 us) differs
from the reading 40 ms later by 0.085 / 0.118 / 0.094 pA (step_mem_pa, row step_memory <= 1 pA), and
mem_1_pa, mem_3_pa, mem_10_pa show the decay. The step row itself (10 mismatch samples, `signoff sim signoff/clamp.toml step
--corner tt,slow_cold,fast_hot --samples 10 -j 2`, final cells): clamp_step 0.075-0.658 / 0.005-0.490 /
0.021-0.855 pA (0.95 / 1.10 / 0.74 worst before), step_settled worst 0.006 / 0.111 / 0.002 pA.

**Power-up (RV-8), four failures on the way.**
1. The first ready timer (0.8 pF, ~33 nA) raised FEN 16 us after VDD reached 1.62 V (tt). hs_opamp's own
   bias was not there yet: 5 uA charges its sinks' gates and, through the bypass, the filter's ~110 pF
   (20-40 us). PBF froze at 1.252 V against PB's final 1.170 V, and 3 ms later the reading still moved by
   2.1 pA per 100 us (powerup bench, first version, tt). Fix: 3.2 pF and ~20 nA, FEN 109 us after VDD
   reached 1.62 V; PBF now leaves the bypass within 0.1 mV of PB.
2. The reading then settled only at 312 us (tt). The electrode rose to 1.27 V when the tail turned on
   (~25 us): TAIL lifts by ~1 V and the pair's C_gg puts C_gg x 1 V (~16-20 pC) on IN; the loop can take
   back at once only C_f x 1.8 V (~0.7 pC), so HS rails at 0 V and R_f returns the rest at 40-100 nA
   (~260 us). The 21 December cells did the same (scratch copy of the powerup deck with the committed cells
   of that date): IN to 0.92 V, 195 us. A patched cell would see ~0.8 V across its membrane. Fix: the
   input clamp XSH ties INN to INP while NRDY is high, so the charge flows into the V_clamp source.
3. With a 0.42 um clamp the electrode still rose 83 mV during the tail's turn-on (its ~7 kOhm times C_gg
   dV_TAIL/dt); 2 um: 18 mV.
4. The bypass switch itself, first 4/0.5, kicked PBF by 58 uV when it opened (fast_hot). The benches that
   release RST_N at 1 us read from 22 us, while that kick decays over 3-12 ms: a scratch copy of the stepmem
   deck with no step and RST_N released at 1 us read -0.12 pA (tt) and -0.25 pA (fast_hot) over 22-42 us
   against 40 ms later. At 1/0.5 the kick is 15 uV and the shift -0.03 pA (fast_hot); the bypass still
   settles within microseconds and the power-up figures did not move by more than 3 us.
Result (powerup bench, 10 us ramp, RST_N high from the start): powerup_us 142 / 208 / 97, fen_us 109 / 163
/ 69, in_dev_mv 17 / 29 / 8 (tt / slow_cold / fast_hot). The row's bound stays 320 us (VALID after 32
periods).

**CI time.** The two new benches hold the choppers and the clock, so they run continuous: powerup 31-33 s a
corner (a 40 ms and a 60 ms run), stepmem 14 s a corner; the hs bench's part C adds about a second. The
channel's chopped transients did not slow: the step bench took 31-35 s a sample for 18.2 periods at fast_hot
(1.8 s a period, 1.90 in the CI time table).

**Open: slow supply ramps.** The same bench on a 1 ms ramp (reported, no row): powerup_slow_us 19,800 at tt
and 13,600 at fast_hot, and the electrode leaves V_clamp by 1.18 V and 1.11 V; at slow_cold the reading had
not settled within 60 ms (its drift over the last 6 ms is 0.28 pA, so the figure fails) though the
electrode stays within 23 mV. Cause: the ready timer starts when the core starts (VDD ~0.8-1 V), so FEN
and NRDY change while the supply still rises; the bias current follows the supply by ~1.5 % per 100 mV
(the bias alone, DC sweep, scratch: 4.61 uA at 1.3 V, 4.99 uA at 1.8 V, tt), the filter holds PB's old value
for 2-11 ms, and the input clamp has let go. A fix needs a supply-good condition in the ready signal (or
the system holding RST_N low until the supply is final, which keeps the filter bypassed but not the clamp);
none is built.

## Instrumentation amplifier: cfia and outbuf

Each entry: what failed, why it failed, and the fix (or that it is still open). Figures come from the
cfia bench (signoff sim signoff/clamp.toml cfia --corner C) at the sizes given at that point.

1. **CH2 R_on gave a 0.7 % gain error (tt) and 3 % (slow_cold).** First cut: lvt TGs 4/8 um,
   R_div = 100 kohm. The drop across CH2 at OUT = 1.2 V was 5 mV (R_on about 870 ohm), and its slope with
   OUT set the whole gain error. The divider ratio itself was exact. At 1.62 V, ss, 0 C both lvt devices sit
   near threshold at OUT near 0.85 V, and R_on peaks there. Fix: R_div = 150 kohm (less current through the
   switch) and TGs of 25/100 um; a sweep of one TG into 100 kohm at slow_cold gave a 310 ohm peak at
   20/60 um and 100 ohm at 60/200 um. The 50/200 um version removed the switch term (drop change 0.02 %
   at slow_cold) but put 11 mV of switching ripple on OUT and 55 uV of residual offset at tt. 25/100 um is
   a compromise; Delta R_on over 0.16-1.46 V at slow_cold has not been simulated at that size.
2. **The cascode-1 bias starved cascode pair 1 at slow_cold.** Cascode 1 got its bias from a two-diode
   stack, so vb1 was 1.50 V, its sources sat at 0.69 V, and its V_DS was 0.03 V under the mirror diode
   (x = 0.71 V). Fix: one bias line for both pairs, with pair 2 standard NMOS and pair 1 lvt. The V_GS
   difference (about 0.15-0.2 V) is pair 2's V_DS. This also saved two devices.
3. **The OC resting level was 1.1 mV of input offset.** With a simple PMOS mirror, R_OC was about 1 Mohm and
   the stage-1 gain about 45. OC stood 49 mV above the mirror diode because the sink-minus-tail current
   does not track outbuf's load current. Fix: each mirror device has its own PMOS cascode, placed before
   CH4, so their mismatch is chopped and only switches sit after the demodulator. The residual fell to
   64 uV. The cascodes (lvt, L = 0.5) had gm/gds = 10, which still capped R_OC at 3 Mohm; L = 1 raised
   the loop gain at 10 Hz to about 75 dB.
4. **The residual offset is still set by OC's resting level (open).** Between runs where only the PMOS
   cascode bias diode changed, res_uv moved from +28 to -37 uV at tt and from -378 to -963 uV at
   fast_hot. Those figures are not chopping residuals. Stage-1 gain is about 100-150, limited by the PMOS
   side at fast_hot, where cascode V_SD is 0.07-0.17 V. Needed: a stage-1 gain of at least 2000. One way
   is a PMOS cascode bias that tracks x (a diode stack referred to the mirror's own V_SG). The other is to
   let outbuf's current track the mirror current, which is the difference of the sink and tail mirrors
   and so varies from one corner to another.
5. **Gm1 and Gm2 differ at the corners, so the gain goes out of the window (open).** The chopped gain was
   2.0146 at slow_cold and 1.9766 at fast_hot, against 2 +- 0.3 %. Gm1 sits at a common mode of V_clamp
   (0.42-0.58 V), Gm2 at VDD/4 (0.405-0.495 V). The sign of the error follows V_clamp - VDD/4. The
   resistors R_d match at both potentials (checked alone at slow_cold). Doubling the tails' W/L moved the
   slow_cold gain only from 2.0166 to 2.0149. The error is in the pair devices (L = 0.5; DIBL and
   2/gm ≈ 0.2 R_d). Next try: L = 1 input devices and more gm per device. Gain calibration cannot fix this:
   the gain is set by Gm matching.
6. **The loop is faster than f_chop/2 (kept so).** The target formula
   f_u = (Gm2/2)/(2 pi C_m) counts one side's current, but the mirror doubles the current into OC. With
   R_d = 40 kohm (top of its range) and C_m = 40 pF (the ceiling), f_u is 75 kHz at tt, 62 kHz at
   slow_cold and 88 kHz at fast_hot. Reaching 50 kHz needs C_m of about 60 pF, or R_d of about 80 kohm,
   which then needs a tail current of about 10 uA for the same I_t*R_d. PM is 89-91 deg everywhere:
   outbuf's pole is far out. Decided: f_u stays where it is. The reading is the average over whole
   chopper periods, which the triangular ripple does not move, and the bandwidth row gains from it.
7. **White noise will exceed 65 nV/rtHz (estimate only, not simulated).** Every current source on a
   summing node (tails and sinks) refers to the input as i_n*R_d. With I_t*R_d = 0.8 V and V_ov of
   0.1-0.2 V, that is 2-4 times R_d's own noise power per source: an estimated 90-120 nV/rtHz in all.
   (A worry that res_high_po might be silent in .noise was checked and is unfounded: a 32.9 kOhm
   res_high_po alone into a short gave 23.34 nV/rtHz against 23.36 nV/rtHz from 4kTR. The noise bench's
   chopped estimate at tt put the first cut's cfia at 2.6 pA of the channel's input noise, the two sinks
   1.7 pA each: see the noise row on the pending list.)
8. **The bench now takes its phases from chopdrv.** CLK_CHOP 200 kHz with 5 ns edges through 50 ohm,
   EN through 1 kohm, RST_N low at t = 0 (phase A held for the operating points and the loop gain) and
   released at 1 us; chopdrv on its own rail so idd_ua still counts cfia and outbuf only. With cfia's CH2
   TGs (25/100 um) as the load, the PA/PB dead time was 4.05 / 6.11 / 3.10 ns and the QA/QB overlap
   4.08 / 6.17 / 3.14 ns (tt / slow_cold / fast_hot): inside 2-8 ns, so CH2 was not made smaller. The deck
   takes 15 s at tt for three 5-period transients plus the operating points and loop gain (at most 1 s
   per chopper period; 4.5 s for the same deck with PULSE phases). res_uv moved from 28 to 39 uV (tt),
   268 to 316 uV (slow_cold) and -378 to -323 uV (fast_hot) with the real phase edges.
9. **Why stage 1's gain is low: the PMOS mirror stack does not fit under V_SG at fast_hot (open).**
   Operating points of the first cut: the mirror device (lvt 16/2) has V_SD 0.24 V against V_dsat
   0.22 V at tt, 0.20 against 0.22 V at slow_cold (triode, gm/gds 4); at fast_hot its PMOS cascode has
   V_SD 0.16 against 0.15 V (gm/gds 5). So R_OC is 3-7 Mohm and the loop gain at 10 Hz 72-75 dB. The cause
   is structural: with the mirror gate on the diode side's cascode drain (x), the mirror and its cascode
   share V_SG(mirror), and the margin left is about V_th(lvt) - V_dsat(cascode): 0.12 V at fast_hot
   (V_th 0.27 V at 85 C, ff) against 0.45 V at slow_cold, whatever the mirror's W/L (tried W/L 8, 20, 80
   with cascodes W/L 16-100, lvt and standard; both devices cannot be saturated at fast_hot). The cascode
   bias (a diode at 5 uA) does not track the mirror current either: the mirror current is the difference
   I_sink - 2 I_t and went from 14.4 uA (slow_cold) to 9.7 uA (fast_hot), mostly from the sinks'
   V_DS (0.3 V against the diode's 0.7 V) and width (17 against 2 um). Tried and rejected (bench
   figures, res_uv tt / slow_cold / fast_hot): wider mirror 40/2 with lvt cascodes 32/1 and a matching
   outbuf 172/2 (324 / 569 / 111 uV); source degeneration of the mirror (2 x 20 kohm, CH1 made NMOS-only
   to stay within 56 devices) with outbuf degenerated to match (132 / 8544 / -287 uV: x fell too low at
   slow_cold). Next: a PMOS cascode bias generated by a replica of the mirror at the mirror's own
   current (so V_SD(mirror) tracks), sinks and IB diode at the same width and V_DS so the mirror current
   holds within about 5 %, and an outbuf input stage at that density; a stage-1 gain of several thousand
   needs R_OC of about 100 Mohm, i.e. both mirror devices and cascodes saturated by 0.1 V at fast_hot.
10. **Noise not yet split into shares.** A held-phase .noise at tt (first-cut sizes, input vx, output OUT)
   gave 2.5 uV/rtHz at 1 kHz, 0.97 uV at 10 kHz, 0.61 uV at 31.6 kHz and 0.41 uV at 100 kHz, input
   referred. The unchopped 1/f of the L = 0.5 lvt input devices dominates up to f_u; the white floor and
   the per-device shares (onoise.m.* vectors) were not read out. The 80 nV/rtHz check is still open.
11. **Third cut: stage 1's output resistance and the mirror current (partly fixed).** Changes: the PMOS
   load mirror is lvt 10/4 (W/L 2.5, strong inversion, so V_SG - V_dsat is about 0.34 V even at fast_hot)
   with lvt 80/1 cascodes; the cascode gate comes from a replica of the mirror (a 5/4 diode at 5 uA,
   the mirror's density) and 36 kohm below it, so vbc = VDD - V_SG(mirror) - 0.18 V follows the mirror's
   V_th and mobility. The IB diode got a cascode on vb (XMNBc, pair 2's density) so that its V_DS equals
   the sinks'; the NMOS mirror devices are 4/4 and the sinks 37/4 (4x the first cut's gate area). Held
   operating points (phase A): mirror current 10.3 / 12.3 / 8.1 uA (tt / slow_cold / fast_hot; the first
   cut had 9.7-14.4), margins V_SD - V_dsat mirror / cascode 0.13 / 0.30, 0.12 / 0.33, 0.15 / 0.09 V;
   OC - x = +10 / +32 / -23 mV. DC loop gain (tdc_db, new figure, loop gain at 0.01 Hz) 88.6 dB at tt
   (cfia bench); 93.3 and 85.0 dB at slow_cold and fast_hot from a held-phase dev deck with the same
   cells (the bench was not rerun at those corners after tdc_db was added). The loop gain at 10 Hz does
   not measure stage-1 gain: the Miller pole is below 10 Hz, so t10 is just 20 log(f_u/10 Hz).
   Bench figures (tt / slow_cold / fast_hot): res_uv 84.9 / 65.7 / 11.1 (first cut 39 / 316 / -323);
   gain_chop 2.0052 / 2.0157 / 1.9798; pm_cfia_deg 87.9 / 89.0 / 86.3; idd_ua 165.6 / 170.1 / 160.3;
   dead time 4.07 / 6.13 / 3.11 ns, overlap 4.10 / 6.20 / 3.14 ns. Five mismatch samples at tt: res_uv
   29, 52, 71, 98, 104. The whole channel's offset bench at tt, 4 samples: res_pa 10.4-15.5, sigma 2.1 pA
   (first cut 2.0-14.0, sigma 5.1): the spread fell, the mean rose. Still open: the stage-1 gain is about
   1000, not several thousand. The mirror device's gm/gds is only 30-50 at 0.1-0.15 V of margin (L = 4),
   and the fold nodes are loaded by the L = 0.5 input devices (gm/gds about 20), so R_down is about
   gm r_o(pair 1) x gm r_o(pair 2) x 23 kohm. Tried: 30 kohm instead of 36 (mirror margin 0.10 V at tt,
   DC loop gain 86.7 dB, worse); pair 2 at L = 1 (its V_DS fell, gm/gds stayed about 30, no gain).
   Rejected: a 2/2 IB diode with 18.5/2 sinks (res_uv 483 at tt: the narrow-width shift of the single
   2 um finger raised the sinks to about 54 uA and the mirror current to about 14 uA). Sink degeneration
   (0.2-0.3 V of res_high_po) was not tried: by the operating points it needs x at least 0.2 V higher at
   slow_cold, which the lvt mirror's V_SG (about 1.0 V there) does not leave; estimate, not simulated.
12. **The tt residual is not OC's level (open).** At tt the held-phase output offset is 14 uV (7 uV
   input) and OC - x is 10 mV, yet res_uv with the choppers running is 85 uV, up from 39 uV in the first
   cut, and the mismatch spread is 29-104 uV. So the tt residual now comes from the chopper transitions,
   not from stage-1 gain. Suspects, none yet simulated alone: the larger capacitance at the fold nodes
   (37/4 sinks) and at pam / pbm and pad / pbd (80/1 cascodes), which CH3 and CH4 switch each half
   period. Next: a run with the cascodes at 40/1 and the sinks at 18.5/4 (same currents) to split the
   two, then the chopped noise shares with the larger sinks.
13. **Fourth cut: the chopping residual was CH4's make-before-break overlap tying x to OC (fixed).**
   Separated in scratch copies of the cfia bench (vx = 0 transient only, tt, third-cut cells): res_uv
   45.8 / 84.8 / 162.8 uV at f_chop 50 / 100 / 200 kHz (a charge per swap, about 0.8 uV/kHz, plus 7 uV
   that does not scale: the held-phase offset). The demodulated gate difference at Gm1 was below 0.01 uV
   and the divider taps carried (OUT - VMID)/2 within 1.3 uV, so CH1, CH2 and the dividers (suspect c)
   add nothing: the error is a current at the fold/OC level. Added 50 fF on pad/pbd (suspect a, the
   cascode drains' recharge), on ea/eb or sp/sq (suspect b, CH3's nodes) or on x: +0.2 to +3 uV only.
   CH4 driven break-before-make (from PAB/PBB, scratch only): 11.9 uV; CH3 alone break-before-make:
   35 uV. The residual followed CH4's size (W 2 / 8 / 24 um: 38.6 / 84.8 / 172 uV) and OC - x (outbuf
   driver W 21 / 23.75 / 26.5: -37 / 85 / 190 uV at OC - x = -13 / +11 / +31 mV). Cause: during the
   QA/QB overlap all four CH4 switches conduct and tie x (the mirror's diode node) to OC, which rest
   tens of mV apart with a fixed sign; the charge taken from OC at each swap is a DC current. Fix: CH4
   moved onto the mirror drains (pam, pbm), the cascodes after it with their drains fixed on x and OC; the
   overlap now ties pam to pbm and cx to cq, which sit within 0.2 mV of each other. Bench res_uv with
   that alone: 9.0 / 49.1 / -24.9 uV (tt / slow_cold / fast_hot). Cost: the cascodes' V_th mismatch is no
   longer chopped; 1 mV on one cascode gate moved res_uv by 33 uV (scratch, tt).
14. **What was left was OC's resting level, set by outbuf's current (fixed).** Held-phase offsets
   after note 13: +7.7 / +33.9 / -21.7 uV at OC - x = +11 / +32 / -22 mV, about 1 uV per mV (stage-1
   gain near 1000). The mirror carries I_sink - 2 I_tail = 10.3 / 12.3 / 8.1 uA, while outbuf's driver
   carried a fixed 1:8 copy of IB (50.4 / 52.2 / 48.4 uA). Fix in outbuf: the driver now carries the same
   difference (a sink at the sinks' density minus two PMOS sources of the tails' geometry from their own
   reference diode) and has the mirror's L = 4; W 11.2 centres OC - x (W 10: -22 / -24 / -15 mV;
   W 12.5: +22 / +19 / +29 mV, held operating points). outbuf grew from 5 to 9 devices; cfia is still 57.
   Cost: the DC loop gain fell to 76.4 / 74.1 / 69.3 dB (outbuf's driver at 10 uA into a lower load
   resistance) and PM to 79.4 / 85.1 / 69.4 deg; the step and stability benches of the channel were not
   rerun with it.
15. **Notes 13 and 14 together did not improve the channel's offset, so the third cut stays (open).**
   With both changes the cfia bench gave res_uv -0.65 / -0.96 / +9.1 uV (tt / slow_cold / fast_hot),
   gain_chop 2.0051 / 2.0153 / 1.9791, and five mismatch samples at tt of 5.0, -15.3, -47.8, 8.0,
   -40.7 uV (third cut: 29-104). But the channel's offset bench at tt (4 samples) gave res_pa 10.3, 8.2,
   21.3, 18.0 pA, sigma 6.2 (third cut 10.4-15.5, sigma 2.1). Removing about 85 uV of the CFIA's
   nominal residual did not move the channel's mean, so the channel's 10-15 pA does not come from the
   residual that the cfia bench shows. Not yet found: the channel's offset with no mismatch, and whether
   the offset bench (50 ns step, 2 chopper periods read) resolves the 3-6 ns overlap charge at all. The
   larger spread points at the unchopped cascode mismatch (note 13) and at outbuf's current no longer
   being a plain copy of IB (note 14: the mismatch of the sink and source copies moves OC - x). Next:
   run the offset bench with only the CH4 move, and with no mismatch, before choosing.

16. **INL at slow_cold and fast_hot: Gm1's drain at fast_hot, Gm1's tail at slow_cold (fixed); the divider
   ratio now takes back part of the chopped-gain excess.** Found with DC sweeps of the cfia + outbuf loop
   alone (choppers held in phase A, then phase B: the same curves), HS swept over V_clamp +- 0.35 V, with
   the operating margins V_DS - V_dsat at the swing ends. Neither CH1, CH2 nor the dividers bent: the gate
   difference followed HS - CS to 1e-5 and the tap difference stayed (OUT - VMID)/2 within 0.05 %.
   - fast_hot, V_clamp 0.42 V, HS down to 0.23 V: the fold nodes sat at 0.37 V, and the Gm1 device whose
     gate is at HS had 0.025 V of V_SD - V_dsat at -20 nA (gm/gds 5) and was in triode at -25 nA. Gm1 lost
     gain at that end (OUT compressed by 5.5 mV over +-0.19 V in the held sweep). At V_clamp 0.58 V the same
     bend is milder (gates at 0.39 V): on the present staircase bench the old cells' steps fall smoothly
     from 77.3 mV (-20 to -16 nA) to 74.6 mV, with no point-to-point wandering. Whether the +-3 mV wandering
     of the earlier per-point bench was ripple or settling was not checked.
   - slow_cold, V_clamp 0.58 V, HS up to 0.89 V: the Gm1 tail on the HS side fell to 0.07 V above V_dsat
     (gm/gds 509 -> 46) and lost 0.4 uA; Gm2's tail, 0.175 V lower in common mode, lost less. At V_clamp
     0.48 V the same sweep was linear to 0.06 %, so the common mode of Gm1, not OUT, set the bend. outbuf's
     driver does leave saturation above OUT of about 1.3 V (OC falls 0.1-0.3 V); a 4x wider driver (scratch)
     did not change the +-0.31 V linearity.
   Tried and rejected (held sweeps; % of full scale over +-0.31 V slow_cold / +-0.19 V fast_hot): inputs lvt
   80/1 5.2 / 0.23 (L = 1 raises the lvt V_th at ss, 0 C, and the tails lose their headroom); 160/1 1.8 /
   0.30; 240/0.75 0.38 / 0.13; inputs 80/0.5 with the old fold 0.47 / 0.98; tails at L = 4 (same W/L) moved
   the slow_cold figure by 0.03 % only. Lowering the fold with narrow, long pair-2 cascodes (1/1.5) worked
   for the INL but halved f_u (36 kHz) and sent res_uv to -400 uV: the sinks, near triode, took half the
   signal current. Fix: inputs lvt 160/0.5 (weak inversion, lowest V_SG), tails 342/2 at 19 uA (weak
   inversion, V_dsat 0.07-0.1 V), the fold lowered by the cascode bias diode (XMNCB 3.2/5, vb 0.78-0.83 V,
   fold 0.12-0.15 V) with sinks 188/4 on a 20/4 IB diode (V_dsat 0.09-0.11 V, margin 0.03-0.04 V). Margins
   at the INL swing ends (V_DS - V_dsat, held): fast_hot HS = 0.23 V: Gm1 device 0.19 V (gm/gds 14);
   slow_cold HS = 0.89 V: Gm1 tail 0.19 V (gm/gds 307), pair-1 OC cascode 0.25 V, outbuf driver -0.17 V
   (triode, see above).
   Costs: Gm gate area 80 um2 (was 20), which raises the chopped-minus-held gain from +0.27 to +0.40 % at
   tt; sinks only 0.03-0.04 V out of triode; tails 4 x 684 um2.
   The mirror current moved, so the residual was re-centred in outbuf: driver lvt 50.4/4 (L = 4 like the
   mirror; at L = 2 fast_hot stayed at +93 uV), R_z 3.5 kohm (PM at fast_hot was 0.2 deg under the old 86.26
   deg with 3 kohm). Divider lower halves l = 325.8 (+0.4 %) take 0.2 % off the gain at all corners. Mirror
   devices renamed XMLa / XMLb: XMPb collided with XMPB (instance names are case-blind).
   Results (signoff sim signoff/clamp.toml inl --corner C, present staircase bench; old cells in brackets,
   on the same bench): inl_pct at V_clamp 0.42 / 0.58 V: tt 0.029 / 0.045 (0.054 / 0.067 on the earlier
   per-point bench; not rerun), slow_cold 0.107 / 0.051 (0.082 / 0.514), fast_hot 0.124 / 0.060 (2.28 /
   0.856). The INL runs used cells identical in every device line to the final ones (only the comments were
   edited afterwards). cfia bench (signoff sim signoff/clamp.toml cfia --corner tt,slow_cold,fast_hot), tt /
   slow_cold / fast_hot: gain_chop 2.0034 / 2.0132 / 1.9944 (2.0052 / 2.0157 / 1.9798); res_uv -31.7 / -13.8
   / +0.8 (84.9 / 65.7 / 11.1); pm_cfia_deg 88.5 / 89.6 / 86.7 (87.9 / 89.0 / 86.3); idd_ua 161.3 / 163.2 /
   159.0 (165.6 / 170.1 / 160.3); fu_khz 66.6 / 53.8 / 82.0 (75.6 / 62.8 / 89.6); tdc_db 87.5 / 88.3 / 83.0
   (88.6 / 93.2 / 85.0).
   fast_hot's gain_chop sits on the window's lower edge (1.9944 against 1.994). Still open: gain_chop at
   slow_cold (+0.66 %): the held gain follows V_clamp - VDD/4 (held sweeps at slow_cold with lvt 80/1
   inputs: 2.0004 at V_clamp 0.405 V, 2.0039 at 0.48 V, 2.0125 at 0.58 V) and is not the tails' output
   resistance (L = 4 tails moved it by 0.06 % in a scratch variant); the cause was not found. The INL with
   mismatch, the noise with the larger tails and inputs, and the channel's step, stability and offset
   benches were not rerun with these cells.

### Fifth cut (the design review, "Review of the first landing": RV-1, RV-3, RV-5 to RV-7)

Figures below are on the schematic. Commands: `signoff sim signoff/clamp.toml BENCH --corner C` from the
worktree's root (offset with `--samples 30 -j 1`, step with `--samples 10 -j 2`); 'scratch' means a copy of a
bench's generated deck changed by hand, or a held operating point of the cfia bench's loop, as the note says.
'First-landing cells' are those of the sign-off run of 21 December; 'final cells' are cells/cfia.spice and
cells/outbuf.spice as committed with this note.

17. **Why a sink made ten times a tail's white noise (found).** Scratch, fast_hot, first-landing sizes: a
   sink alone (188/4 at 47 uA, its operating point held by ideal sources) gave 5.34 pA/rtHz of white drain
   noise (1-2 MHz) against 4kT*g_m = 3.74 pA/rtHz (g_m 0.71 mS): gamma 2.04 at V_DS 0.153 V and 2.24 at 1.0 V,
   so not its nearness to triode. A tail alone (pfet 342/2 at 19 uA) gave gamma 0.68. In the same deck across
   the kit's devices at fast_hot: nfet_01v8 gamma 2.0-2.8 (L 0.5-16 um), nfet_01v8_lvt 1.3-1.8, pfet_01v8
   0.68-0.93, pfet_01v8_lvt 0.70-0.86: the kit models NMOS thermal noise at about three times
   its PMOS's at equal g_m. The factor of ten in power is gamma (x3) times g_m (x2.5: 47 against 19 uA at
   the same g_m/I_D of 15) times the path: a sink's current reaches the fold whole, a tail's as
   R_d/(R_d + 2/g_m) = 0.83 of it (x1.45).
18. **Fifth cut: the structure.**
   - RV-1: CH4 sits between two PMOS cascode pairs: mirror (std PMOS 200/1, gates on x) -> P1 (std 66.67/2,
     n-well on its source) -> CH4 -> P2 (lvt 40/1) -> x / OC. No chopper touches x or OC. Under an lvt mirror
     the stack does not fit at fast_hot (its V_SG 0.72 V holds 0.38 V of its own V_dsat, note 9); the std
     mirror in weak inversion has V_SG 0.82-1.01 V, and RBC under the tails' reference diode sets its V_SD
     (0.10-0.14 V against V_dsat 0.05-0.06 V) at every corner. x sits at 0.61 V at slow_cold.
   - RV-6: the first landing's NMOS pair 1 sat on pair 2 alone, whose output resistance is g_m*r_o x r_fold
     with the sinks near triode: 1 mV on one pair-1 gate moved the held input offset by 26 / 39 / 19 uV
     (tt / slow_cold / fast_hot; scratch, held operating points, first-landing cells). A third NMOS pair
     (pair 3, lvt 100/1 on the fold nodes) under pair 2, both before CH3, puts pair 1 on
     (g_m*r_o)^2 * r_fold. The gates of pair 1 and of P2 are ports (CGNX, CGNO, joined to IB; CGPX, CGPO,
     joined to CBP, by the channel), so the cfia bench injects through 0 V / 1 mV sources, also on the
     extracted cell.
   - RV-3: tails 4 x 60 uA (were 19), R_d 13.3 kohm (was 40; I_t*R_d 0.8 V at tt as before), sinks lvt,
     25 units of 12/4 at 5 uA each, the cascode branches about 6 uA. The NMOS cascode gates come from a
     self-biased chain in the IB diode's own branch (IB -> RB2 -> RB1 -> XMNBc -> XMNB); the IB pin now sits
     at 0.94-1.0 V (was 0.62 V) and the bias block still delivers 4.2 / 4.9 / 6.0 uA into it (slow_cold / tt /
     fast_hot, channel operating points).
   - CH1 is NMOS-only (four lvt 2/0.15): it carries no DC current. 56 devices, the drawing budget.
   - outbuf: the driver is std PMOS 1000/1 at twice the mirror's current density, so OC rests 17-36 mV under
     x (channel operating points) and P2 on the OC side keeps its margin at fast_hot; R_z 1.57 kohm.
19. **The first operating points of the fifth cut failed (fixed).** Each found from the held operating
   point of every device (scratch: V_DS - V_dsat and g_m/g_ds at the three corners):
   - the sinks sat in triode (fold 0.07 V): V_GS(XMNB) - V_GS(pair 3) was 0.01 V; RB1 adds to it.
   - P1's body effect (its source 0.1 V under an n-well on VDD) took 0.03-0.07 V from the mirror's
     resistor-set V_SD; P1's n-well is on its own source.
   - with P2 in std PMOS on a second resistor under P1's gate line, XMN2's cascode was in triode at
     slow_cold (its drain, the gate line, at 0.13 V): P2 is lvt on P1's line, V_SD(P1) = V_SG(std) -
     V_SG(lvt).
   - the cascode branches carried 15-26 uA, not 10: XMNB was one 4 um finger against the sinks' 104 um
     (narrow-width shift); the sinks are now 25 fingers of XMNB's unit.
   - the branch current is the difference sinks - 2 tails (125 - 119 uA): 20 mismatch samples at tt gave
     6.5 uA mean, sigma 1.15 uA (scratch, cfia bench operating points, cells with 8/4 units).
20. **Gain at slow_cold: cause found, fix traded away against the INL (open).** The held gain follows
   V_clamp - VDD/4, the difference of Gm1's and Gm2's common modes. Scratch held operating points at
   slow_cold (V_clamp 0.58 V; fifth-cut cells with 240/0.5 inputs): gain_held 2.0073; with VMID moved to
   1.16 V, so that Gm2's common mode equals Gm1's, 1.9950 (the divider trim alone gives 1.996). One element
   ideal at a time, VMID 0.81 V: ideal tails 2.0033, ideal R_d 2.0064, ideal dividers 2.0074; inputs at
   L = 1 with ideal tails 1.9962 (1.9951 at equal common modes). So the input devices' output conductance at
   L = 0.5 (their V_SD differs by the common-mode difference, 0.175 V at slow_cold) makes about two thirds
   of it, the tails' output conductance the rest, R_d's voltage coefficient 0.1 %. With inputs 960/1 the
   chopped gain held the window at every corner (cfia bench: 1.9985 / 2.0023 / 1.9980, tt / slow_cold /
   fast_hot), but the slow_cold INL at V_clamp 0.58 V went to 0.28 % (note 21). The inputs are back at
   L = 0.5 (480/0.5): gain_chop 2.0001 / 2.0098 / 1.9914 (gain_held 1.992 / 2.001 / 1.983), the
   divider trim centred on tt: the row misses at slow_cold (+0.49 %) and fast_hot (-0.43 %). The fix (L = 1)
   needs the Gm1 tails' headroom that note 21 lacks.
21. **INL at the swing ends: the inputs' L and the fold level (fixed, with little margin).** inl bench,
   held sweeps of the cfia bench's loop (scratch, +-0.31 V at slow_cold with V_clamp 0.58 V, +-0.19 V at
   fast_hot with V_clamp 0.42 V, deviation from the end-point line in % of full scale):
   - slow_cold, V_clamp 0.58 V, inputs 480/1: inl_pct 0.52 %; 960/1: 0.28 %. With ideal tails the held bow
     fell from -0.43 % to +0.03 %: the Gm1 tail on the HS side lost 1.2 uA (58.9 -> 57.7 uA) as its V_SD
     fell from 0.76 to 0.19 V at HS = 0.89 V, Gm2's tail 0.8 uA; L = 4 tails cut the losses to 0.8 and 0.4 uA
     but left the bow at -0.39 %. L = 1 raises the lvt V_SG by 0.04-0.05 V at ss, 0 C (note 16), and that is
     what the tails lose.
   - held bows (slow_cold / fast_hot) and held-gain spread over the corners by input size: 960/1 -0.43 /
     -0.08, 0.55 %; 1440/1 -0.31 / -0.10; 720/0.75 -0.32 / -0.11, 0.9 %; 1080/0.75 -0.23 / -0.14;
     600/0.6 -0.21
     / -, 1.4 %; 480/0.5 -0.14 / -0.25, 2.0 %. No size holds both the gain row and the INL.
   - fast_hot, V_clamp 0.42 V, 480/0.5 with the fold at 0.21 V: inl_pct 0.275 %: the Gm1 device whose gate
     is at HS = 0.23 V loses output resistance near its V_dsat. A lower fold fixes it (sinks of 16/4 units,
     fold 0.16 V: 0.104 %) but lowers the sinks' output resistance under the cascodes, and the injection
     of note 22 rose to 2.2 uV/mV. Kept: 12/4 units, fold 0.13-0.18 V: inl_pct at V_clamp 0.42 / 0.58 V: tt
     0.020 / 0.038, slow_cold 0.034 / 0.139, fast_hot 0.130 / 0.066 % (limit 0.15; two corners within 0.02).
22. **Post-chopper cascode injection (RV-6): attempts before the row held.** cfia bench, inj_*_uv (1 mV on
   one gate, choppers running), the held part in brackets (scratch, held operating points).
   - Cascode branches at 10 uA: pair 1 2.31 uV/mV at tt (held 0.36): most of it appears only with the
     choppers running.
   - Attempt 1, branches at 6.3 uA: 1.51 / 2.36 / 1.98 (tt / slow_cold / fast_hot; held 0.34 / 0.28 / 1.24).
     In the ideal-phase sweep (benches/deadtime.sp, note 26) the figure hardly moved between 2 and 4 ns of
     CH3/CH4 overlap (1.44, 1.42) and rose at 8 ns (2.53): the overlap's length is not the main term.
   - Attempt 2, pair 1 in strong inversion (W/L 0.4 of before) with pair 2 narrower to keep its V_DS: pair
     2's margin fell to 0.03 V and the held part rose to 0.80 (tt). Rejected.
   - Attempt 3, pair 1 in strong inversion on a gate line of its own (a third resistor; pair 3 at L = 2 in
     place of RB1): 2.17 / 2.28 / 4.67: pair 2's larger drain on the switched nodes and, with the bench's
     ideal IB, resistor drops that left pairs 2 and 3 at 0.02-0.03 V of margin at fast_hot. Rejected.
   - One thing at a time (scratch, tt, attempt-1 cells): 50 fF more on ea / eb +0.09, on sp / sq +0.08,
     500 fF on x or on the fold nodes nothing; CH3's width 1 / 2 / 8 / 32 um: 1.54 / 1.51 / 1.32 / 0.96;
     CH4's 8 / 32 / 64 um: P2's 0.62 / 0.48 / 0.67 (1.42 at slow_cold at 64). The chopped part falls with
     the on-resistance of the switches that carry the branch current, to an optimum (CH3 128 um: worse
     again). The mechanism (the branch current's hand-over between the two switches at each swap) is
     inferred from these figures, not measured.
   - Fix: CH3 std 64/0.15, CH4 lvt 32/0.35, pair 3's V_DS raised (RB2 0.37 -> 0.43 V). With the 12/4 sinks
     of note 21 and RB2 at 0.41 V: inj_max_uv 1.34 / 1.44 / 1.49 (tt / slow_cold / fast_hot); at 0.43 V:
     1.32 / 1.45 / 1.32 (limit 1.5), the fast_hot figure (pair 1, where the sinks' output resistance is
     lowest) down and the slow_cold one (P2) unchanged. The cost is pair 1's margin in the cfia bench at
     slow_cold (ideal 5 uA, res high: 0.02 V; 0.11 V in the channel), where res_uv went from -10.1 to
     -18.4 uV and tdc_db from 129 to 123 dB.
23. **OC's resting level (RV-7).** Stage 1 has two cascodes on each side of x / OC: DC loop gain 123-139 dB
   (tdc_db, cfia bench). ocslope bench (the channel at tt, no mismatch, IB_BUF stepped by +-0.25 uA):
   V(x) - V(OC) about 24 mV at rest, moved +-2.6 mV by the steps; res_pa moved by about 0.01 pA:
   oc_slope_pa_per_mv -0.0019 (the first landing: 0.32 pA/mV, over a hundred times less).
24. **CH2's on-resistance change (DR-3).** cfia bench, dron_pct (held operating points, OUT 0.16 to 1.46 V;
   the drop across the phase-A TG over the voltage at the divider's top, so no device name is needed):
   0.049 % at slow_cold with the 25/100 um TGs, over the 0.03 % budget; with 42/170 um 0.0094 / 0.0289 /
   0.0048 % (tt / slow_cold / fast_hot).
25. **The dip at every swap (RV-5): CH2's PMOS channel charge (found).** Scratch copy of the cfia bench
   (cells before the last RB2 step, CH2 as now; 1 ns step, no mismatch), at the A -> B swap, fast_hot: OUT
   steps up by 20 mV within 1 ns when the phase-A side of CH2 turns off and stays there through the 3 ns dead
   time; VMID (100 ohm in this bench) swings by -18 / +23 mV in 1 ns spikes; when the phase-B side turns on,
   OUT falls back to -2.9 mV, which decays within about 50 ns (the loop's time constant, about 1 us, plays no
   part). OUT's step with CH2's PMOS at half width: 7.8 mV; with its NMOS at half width: 20.8 mV; with OUT's
   load at 20 pF: 11.0 mV. So the step is the PMOS TGs' channel charge (170/0.35 um), about 0.2 pC onto OUT's
   10 pF, leaving as they turn off and returning as the other side turns on; VMID's spikes are the VMID-side
   TGs' charge into the 100 ohm source. OUT's step is 9.5 mV at tt and 2.5 mV at slow_cold; its mean over a
   period is a few uV (res_uv). With mismatch another term dominates: the loop's unity-gain frequency
   (130-180 kHz) is above f_chop, so OUT follows the chopped input offset as a square wave of about 4 x V_os (est.)
   (the offset before the choppers). Offset bench (ripple_mv, two periods, 30 samples), mean
   (lowest-highest): tt 23.0 (12.5-41.5), slow_cold 15.3 (4.1-34.8), fast_hot 39.1 (28.6-56.0) mV. An ADC
   sampling OUT must average whole chopper periods or filter below 100 kHz.
26. **Dead time and overlap (DR-7), swept once outside CI.** benches/deadtime.sp, run as
   `mkdir -p build/deadtime && cd build/deadtime && printf 'set ngbehavior=hsa\nset ng_nomodcheck\nsetcs
   sourcepath = ( ../.. )\n' > .spiceinit && ngspice -b ../../benches/deadtime.sp` (tt, no mismatch; the
   phases from bench sources with 0.2 ns edges, so that dead time and overlap move apart). res_uv against
   the CH1/CH2 dead time (overlap 4 ns): -12.1 / -21.1 / -37.9 uV at 2 / 4 / 8 ns, about -4 uV per ns
   (with chopdrv's phases, 4.1 ns at tt, the cfia bench gives -2.9 uV: its edges are slower); against the
   CH3/CH4 overlap (dead time 4 ns): -21.9 / -21.1 / -21.0 uV at 2 / 4 / 8 ns, no dependence (no chopper
   ties x to OC now; DR-7's overlap charge is gone). Pair 1's injection against the overlap: 0.55 / 1.31 /
   1.30 uV/mV. The dead-time term is of the size of what is left in res_uv (chopdrv's dead time is
   3.1-6.2 ns over the corners); it was not split from the rest at slow_cold.
27. **Results of the fifth cut (final cells).** Figures of the runs listed in the preamble, tt /
   slow_cold / fast_hot:
   - offset row (30 samples, 3 sigma about the mean; limit +-4 pA): -1.86..1.18, -2.47..2.00, -2.22..0.27 pA;
     offset_duty45 the same within 0.002 pA. res_uv (cfia bench, no mismatch; +-25 uV): -2.9 / -18.4 / -1.9.
     The first landing's -21..19 pA came from CH4 tying x to OC (note 13) and OC's level over a stage-1 gain
     of about 1000; neither is left (notes 18, 23, 26).
   - noise bench (chopped estimate): share_cfia_pa 0.94 / 0.77 / 1.29, share_buf_pa 0.021 / 0.021 / 0.022:
     the CFIA's line, 1.4 pA at fast_hot, is met. Largest at fast_hot: the sinks 0.67 each (white 0.61,
     chopped 1/f 0.30), the divider halves 0.28 each, the tails 0.28 each, R_d 0.17 each. The channel's row:
     4.77 / 4.09 / 6.06 pA; at fast_hot R_f (4.61), the bias block (3.45) and hs_opamp (1.37) are the rest.
   - inl_pct (V_clamp 0.42 / 0.58 V): 0.020 / 0.038, 0.034 / 0.139, 0.130 / 0.066 %.
   - cfia bench: gain_chop 2.0001 / 2.0098 / 1.9914 (row missed at slow_cold and fast_hot, note 20);
     gain_held 1.992 / 2.001 / 1.983; inj_max_uv 1.32 / 1.45 / 1.32; dron_pct 0.0094 / 0.0289 / 0.0048;
     pm_cfia_deg 88.5 / 89.7 / 86.8; fu_khz 149 / 131 / 165; tdc_db 139 / 123 / 136; idd_ua 303.9 / 305.6 /
     302.4 (cfia about 254 uA, 4 uA over its 250 uA line of the architecture, and outbuf about 50 of its 120:
     re-split within the 370 uA of the cfia_supply row, which holds).
   - ocslope (tt): -0.0019 pA/mV. stab: pm_cfia_deg 88.4 / 89.1 / 87.5, pm_hs_deg 69.5 / 75.0 / 58.8.
     ac: 44.6 / 30.5 / 75.1 kHz. clamp: tz 25.00 / 30.92 / 18.56 MOhm (transimpedance_tt 25.00 at tt).
     power (tt): 0.863 mW (480 uA of the channel's 600).
   - step (10 samples): shift_pa at most 0.53 / 0.95 / 0.34 pA; step_drift_pa at most 0.004 / 0.142 / 0.001.
   - offset bench ripple_mv: note 25. Cascode branch current, 20 mismatch samples (scratch, cfia bench,
     cells before the last RB2 step): 5.95 +- 0.87 uA (tt), 6.99 +- 0.99 uA (slow_cold).
   - 56 devices.
   Not run with the final cells: the crossings of the specification's ranges, the startup, vmid, hs, hsrf
   and chopdrv benches (their blocks are unchanged here), and signoff/cfia.toml as a whole.

## Where the channel's residual offset comes from

This note diagnoses the problem and changes no cell. It uses the cells as committed at d6ba571 and the
offset bench (benches/offset.sp) at tt. The scratch decks are the bench's generated deck with one block
swapped at a time. Each swap keeps every instance, so each mismatch sample draws the same values: a
replaced block's output goes to a dummy node, and an ideal copy or source drives the channel's net.
res_pa = mean(OUT - VMID)/25 MOhm over 22-42 us, as in the bench. Limit: +-4 pA (the Architecture,
Budgets: Offset; DR-9).

### Summary
- With no mismatch, the channel reads 6.90 pA, and the CFIA bench reads 84.9 uV (6.79 pA). The
  headstage, vmid, the bias block and the averaging together account for less than 0.4 pA.
- The mismatch part comes mainly from inside cfia + outbuf. The residual tracks V(x) - V(OC) at
  the operating point, where x is the folded cascode's mirror-diode node and OC is its output, which
  outbuf's gate holds. CH4 swaps the two PMOS cascode drains between these two nodes every half
  period. Across 14 runs (nominal bias steps and mismatch samples), res_pa = 2.8 pA - 0.32 pA/mV *
  (V(x) - V(OC)), with r = -0.98 and a scatter of 0.7 pA rms.
- The channel adds to this through the bias block: the ratio I(IB_CFIA)/I(IB_BUF) shifts V(x) - V(OC).
  The sensitivity is about 0.7 pA per % of the ratio. The CFIA bench feeds both IBs from ideal, equal
  5 uA sources, so it cannot see this term.
- Check: the CFIA ran in its bench's surroundings with the same mismatch sample, and IB_BUF was set so
  that V(x) = V(OC). Sample 1 then fell from 13.22 to -0.71 pA and sample 3 from 7.44 to 1.19 pA.

### Candidates, without mismatch (plain run, res_pa over 22-42 us)
| run | res_pa | other figures |
|---|---|---|
| channel as is | 6.90 | mean(HS - VCLAMP_S): 0.005 uV chopping, 0.000 uV at the op; VMID within 0.3 uV of its op |
| (a) HS from an ideal unity buffer of hs_opamp's output | 6.84 | mean(HS - VCLAMP_S) 0.004 uV |
| (a') VCLAMP_S from 1 mOhm instead of 100 Ohm | 6.90 | |
| (b) VMID an ideal copy of the vmid block's output | 7.24 | mean(VMID) - op: -0.10 uV |
| (c) ideal 5 uA into all four IBs | 6.81 | |
| (a)+(b)+(c) | 7.09 | |
| CFIA bench's surroundings in the channel (HS 0.5 V, VMID 0.9 V, each through 100 Ohm; ideal IBs) | 6.86 | |
| (d) null | - | null_first_uv 0.0005 uV; mean(IN - VCLAMP) chopping 3.05974 uV against 3.05972 uV at the op |
| (e) windows 32-52, 42-62, 52-72, 62-82 us | 6.8966, 6.8966, 6.8959, 6.8959 | no slow tail |
| bias-block output currents at the op | - | 4.971 / 4.997 / 4.990 / 5.013 uA (hs / cfia / buf / vmid) |

(a) The output impedance of hs_opamp does not matter. The chopped mean of HS - VCLAMP_S stays within
0.01 uV of its value at the operating point.
(b) vmid: CH2's kicks move mean(VMID) by well under 1 uV. The ideal copy changes res_pa by +0.34 pA.
(d) The null holds to 1 nV, and chopping does not move the headstage's operating point.
(e) The residual has settled by 22 us. A 5-period settle gives the same figure to 0.001 pA.

### Bias-current sensitivity (no mismatch, ideal IBs)
| I(IB_CFIA), I(IB_BUF) | V(x) - V(OC) at op | held OUT - VMID at op | res_pa |
|---|---|---|---|
| 5, 5 uA | -11.0 mV | 13.9 uV | 6.81 |
| 5.25, 5 | -20.1 | 25.6 | 10.37 |
| 4.75, 5 | -1.2 | 1.6 | 3.07 |
| 5, 5.25 | -2.3 | 3.0 | 3.33 |
| 5.25, 5.25 | -11.6 | 14.7 | 6.92 |

Only the ratio of the two currents counts. Chopping multiplies its effect about 8 times over the held
(unchopped) offset.

### With mismatch (harness samples 1-3 at tt; the scratch decks reproduce the harness's figures)
| run | s1 | s2 | s3 |
|---|---|---|---|
| channel as is (harness: 13.651, 15.495, 10.4217) | 13.65 | 15.50 | 10.42 |
| (a) HS buffer | 13.59 | 15.43 | 10.36 |
| (b) ideal VMID | 13.97 | 15.82 | 10.75 |
| (c) ideal 5 uA into all IBs | 13.18 | 13.02 | 7.40 |
| (c') ideal 5 uA into IB_CFIA only | 8.20 | 14.79 | 5.83 |
| CFIA bench's surroundings | 13.22 | 13.05 | 7.44 |
| same, IB_BUF 6.0 / - / 5.45 uA (V(x) = V(OC)) | -0.71 | - | 1.19 |
| bias block: I(IB_CFIA), I(IB_BUF) (uA) | 5.381, 5.344 | 5.049, 4.881 | 5.328, 5.111 |
| V(x) - V(OC) at op, channel as is | -36.5 mV | -37.8 | -23.2 |
| hs_offset (nulled) | 0.133 mV | 0.136 | 0.052 |

The bias block is the largest of the three outside candidates, worth 0.5 to 3 pA in these samples.
With it removed (row c), the three samples read 13.18, 13.02 and 7.40 pA. This is still outside +-4 pA,
because cfia's and outbuf's own mismatch makes V(x) - V(OC) range from -15 to -34 mV. The committed
cfia in its own bench, with three mismatch samples (different draws from the channel's), reads 71, 52
and 104 uV (5.7, 4.2 and 8.3 pA).

### What was not run
- Other corners.
- More than three samples in the channel.
- A design fix: tracking between OC's resting level and x, or deriving outbuf's bias from the CFIA's
  own reference.
- A split of the CFIA's own mismatch between cfia, outbuf and chopdrv.
- The mechanism by which the CH4 swap of x and OC turns V(x) - V(OC) into a DC error was inferred from
  the correlation and the IB_BUF check only. No figure was measured for it.
- The bench's res45_pa equals res_pa to 5 digits in every harness run. Most likely chopdrv's divide-by-two
  makes the phases independent of CLK_CHOP's duty cycle, but this was not checked.

## bias, vmid and chopdrv

### bias
- **A plain beta multiplier missed the +-30 % reference budget.** With the NMOS 1:4 in weak inversion
  (40/1) I_ref came out -21 % at slow_cold and +37 % at fast_hot against tt (4/2, moderate inversion:
  -24 % / +46 %). Cause: n*V_T*ln(K)/R_s is PTAT and the res corner (+-15 %) adds in the same sense.
  Fix: each output sums the beta multiplier's current (about 2.5 uA) with a V_GS/R_3 current (about 2.5 uA)
  that falls with temperature and with a fast process: -14 % / +21 % (op at the three corners).
- **The first CTAT branch was not CTAT.** M8 at 4/2 and 2.5 uA sat near its zero-TC point: V_GS8/R_3 moved
  with the resistor only. Fix: M8 40/1 in weak inversion.
- **The start-up stayed on at fast_hot.** The detector's pull-down (2/1 on VN) lost to its pull-up at VN =
  0.47 V: X floated at 1.1 V and MS injected current into the core (+20 %). Fix: pull-down 20/1, pull-up
  eight 0.5/15 PMOS in series with the gate on VN; X now sits within 2 mV of VSS.
- **A 0.42/20 pfet_01v8 stops ngspice at ss** ("Pclm is not positive", fatal). Fix: 0.5/15 devices.
- **pfet_01v8 mirrors needed V_SG of 1.2-1.3 V** at 5 uA (W/L 4/2 and 8/2), no headroom at 1.62 V. Fix:
  pfet_01v8_lvt 8/2.
- Open: the detector's bleed is the whole start-up current left once running, 0.93 % of I_ref at
  fast_hot against the 1 % limit; more series devices would widen the margin.
- The start-up bench reads MS's and the detector's drain currents by device name (@m.xbN.xms...[id]):
  schematic names, so it needs the schematic (--schematic) if bias is ever drawn.

### bias: a ready signal for the headstage's tail filter and input clamp (RV-8)
- Added: a timer (T, 3.2 pF MIM, charged by a 0.42/12 copy of I_P once the start-up detector X has fallen,
  held at VSS by an NMOS on X while the core is dead), NRDY = NOT T for hs_opamp's input clamp, and
  FEN = T AND RST_N for hs_tailf's bypass; the block gained the ports RST_N, FEN and NRDY.
- Startup bench (schematic, `signoff sim signoff/clamp.toml startup --corner tt,slow_cold,fast_hot`), FEN
  after the supply is final on the 10 us ramp: 108 / 163 / 67 us (tt / slow_cold / fast_hot). The rows are
  unchanged: settle_us 0 / 0.61 / 0, istart_pct 0.35 / 0.058 / 0.93 (limit 1: the detector's bleed, as
  before), iref_ua 4.99 / 4.28 / 6.03.
- First cut too short (0.8 pF, ~33 nA: FEN 16 us after 1.62 V at tt): it released the tail filter before
  hs_opamp's own bias had settled; see the headstage notes (power-up, failure 1).
- Open: on the 1 ms ramp FEN rises 444 / 246 / 494 us before the supply is final, and on the ramp that pauses
  at 1.0 V it is already high when the pause ends (tt, fast_hot; the bench looks for it above 1.0 V only): the timer starts with the core, not with a
  supply-good condition. The consequences, and what a fix needs, are in the headstage notes (slow supply
  ramps).

### chopdrv
- **Dead time too short for ff.** Delay-chain inverters at L = 1 gave 2.4 ns at tt, so about 1.8 ns at
  fast_hot. Fix: L = 1.4 (0.42 wide): 4.1 ns tt, 3.1 ns fast_hot, 6.2 ns slow_cold.
- QA/QB are taken from the same break-before-make core as PA/PB (QA = NOT nB, QB = NOT nA), so the
  make-before-break overlap equals the dead time and both stay inside 2-8 ns together.
- **The divider toggled on a falling clock edge in one mismatch sample.** Failure: in the channel's offset
  runs at tt (30 samples, `signoff sim signoff/clamp.toml offset --corner tt --samples 30`, schematic, with
  the fifth-cut CFIA and the filtered headstage tail), sample 30 read res_pa = -24.5 pA while its own 45 %
  clock run read -0.42 pA and the other 29 samples -2.2 to +1.2 pA. Its waveform (the run's deck rerun outside signoff
  with the divider's nodes saved, in ngspice's HSPICE-compatible mode as signoff runs it) showed the
  phases swapping at 17.5, 20.0 and 22.5 us: a swap at the falling CLK edge of 19.5 us as well as at the
  rising ones. Cause: the master and slave latches of the toggle flip-flop took CK and CKB straight from the
  input buffer, and CKB leads CK by one inverter, so at every falling CLK edge CKB rose (master opening)
  while CK was still high (slave still open). For that moment QS ran through both latches; it normally lost
  the race, but in this draw the path was fast enough to flip QS. Fix: the latches take two non-overlapping
  phases, PH2 (master) while CLK is low and PH1 (slave) while CLK is high, from a cross-coupled NOR pair with
  L = 0.5 buffers, so neither latch opens before the other has closed. The chopdrv bench prints the gap with
  both latches opaque at every rising and falling edge (row chop_ff_gap, at least 0.1 ns): 0.20 / 0.29 /
  0.15 ns at tt / slow_cold / fast_hot (`signoff sim signoff/clamp.toml chopdrv --corner C`); with
  minimum-length buffers it was 0.08 / 0.13 / 0.06 ns. The offset runs after the fix, 30 samples a corner:
  res_pa mean and 3-sigma band -0.46 (-2.16..1.24) pA at tt, -0.28 (-2.78..2.22) at slow_cold, -1.12
  (-2.42..0.18) at fast_hot, no outlier. The new draws are not the old sample 30's (the added devices move
  the draws), so the fix rests on the flip-flop's structure, not on that one sample.

### vmid
- **The follower's loop could not be opened at the cell's ports** (VMID is both output and feedback).
  Fix: the inverting input FB joins VMID through a short res_high_po (RF, ~1.5 kohm, no DC); the bench
  places Tian's voltage source across RF and injects current at FB.

### bias: noise into the headstage (second cut)
- Failure: the bias block gave 3.48 pA of the channel's 1 Hz-10 kHz input noise at fast_hot
  (2.7 pA at tt), through hs_opamp's tail (see the headstage notes: the tail's fractional noise
  moves TAIL and the pair's 12 pF gate capacitance couples it into IN). Largest: M1 2.34 pA,
  MP2 1.44, MO1P 0.88, R_s 0.75, MO1C 0.74, MPC 0.71, M2A..D 0.64 each.
- Fix: beta-multiplier NMOS (and M8) 40/1 -> 160/4 (same W/L 40, so the same weak inversion and
  I_P = n V_T ln K / R_s, 16x the gate area for 1/f); every PMOS unit 8/2 -> 32/8 (same W/L,
  16x area) with a 0.1 V res_high_po source degeneration (about 40 kOhm, g_m R ~ 2.7), which also
  keeps the units' copies matched through the resistors.
- Result (noise bench, chopped estimate): bias share 3.48 -> 1.77 pA at fast_hot; largest now
  M1 0.96 pA, R_s 0.81 (thermal), MP2's degeneration resistor 0.52, MP2 0.44, M2A..D 0.38 each.
- Open: the start-up bench had not finished at tt when this was written (the machine was loaded);
  settle_us, istart_pct and iref_ua at the three corners are not yet shown for these sizes. The
  operating point at tt gives I_ref = 4.53 uA (forced-on copy) and 27.1 uA per bias block.

### A quieter bias that slowed the channel five times (not kept)
- Tried: the beta multiplier's NMOS core and CTAT device at 160/4 instead of 40/1, every PMOS unit
  32/8 with a 0.1 V res_high_po source resistor. The channel's noise at fast_hot fell from 6.87 to
  5.71 pA (the bias share from 3.48 to 1.77 pA; noise bench, per-device shares).
- Failure: the whole channel's transients ran about five times slower (power bench at tt: 80 s
  against 15 s for the same 6 periods; with only the bias put back: 15 s) and the start-up bench ran
  for minutes without finishing. The cause was not found (the core node carries about 26 pF now; a
  slowly settling or ringing bias loop would do this). With the continuous-time CI budget in mind the
  first bias stays; the noise that it lets through is on the pending list with the noise row.

## Noise by block at each corner (extracted CFIA)

The noise bench's chopped estimate split by block (measure/chopped_noise.py: each device's share of the
held-phase spectra, its 1/f part removed where a chopper follows it, summed in power by the cell it sits
in), from the CI run of commit 614dcb6 (CFIA extracted, every other block on its schematic), pA rms in
1 Hz–10 kHz with the 20 pF electrode. The same table is in the datasheet.

| block | tt | slow_cold | fast_hot |
|---|---|---|---|
| R_f (4kT/R restored) | 3.641 | 3.128 | 4.612 |
| cfia | 0.939 | 0.769 | 1.293 |
| hs_opamp (without its tail filter) | 0.830 | 0.776 | 0.957 |
| hs_tailf | 0.212 | 0.144 | 0.294 |
| bias | 0.136 | 0.107 | 0.263 |
| the bench's own sources | 0.135 | 0.129 | 0.149 |
| outbuf | 0.021 | 0.021 | 0.022 |
| vmid | 0.018 | 0.018 | 0.021 |
| chopdrv | 0.000 | 0.000 | 0.000 |
| channel (row noise, ≤ 5) | 3.861 | 3.321 | 4.903 |

Everything but R_f adds 1.66 pA rss at fast_hot against the 1.9 pA that R_f's 4.61 pA leaves under 5 pA;
the CFIA's share is the same to three digits as on the fifth cut's schematic with whole device widths
(4.90 pA, CFIA 1.29 pA at fast_hot); the schematic written as drawn was not run through the noise bench.

## Layout of the CFIA

cfia is drawn (layout/cfia.py, `make layout` writes build/gds/cfia.gds; the GDS is never committed, CI
builds it before sign-off) and every row of both configurations simulates its extraction: signoff/cfia.toml
and signoff/clamp.toml name `layout = "build/gds/cfia.gds"`. outbuf, chopdrv, the headstage, the bias
block and vmid are not drawn and stay schematics in the channel.

### The flow
klayout.db shapes from a few functions, with hand-written coordinates (all in nm on the kit's 5 nm grid):
- `mos`: a MOSFET of finger width w, length l and nf fingers on one diffusion; every source/drain strip
  has licons, li1, mcons and a met1 strip; the gates share a poly bar with an li1 bar on one side;
  optional dummy fingers at both ends (gate = source = drain, which LVS drops). lvtn over lvt devices,
  nsdm / psdm, npc over the gate contacts.
- `unit`: a device unit in an nwell of its own whose n-tap ring is tied to the unit's source (the input
  devices' bulk = source); `place` mirrors it.
- `ring` and `bar`: p-tap or n-tap rings and strips in li1, strapped in met1.
- `res` and `resistors`: straight res_high_po segments with the kit's generator's heads, side by side in
  an interdigitated order between dummy segments, each resistor's segments joined in series by met2
  bridges in the heads.
- `switches`: a chopper's four switches side by side (a c d b, d and b mirrored), every gate stub of one
  length crossing both phase tracks of its side.
- wires: met1 vertical (strips and stubs), met2 horizontal (zones of tracks beside each row), met3
  vertical (the spine on the cell's left: one trunk a net that leaves its band); every port is labelled
  on its trunk.
- `make layout-png` draws doc/img/cfia_layout.png (layout/png.py, the kit's layer colours).

### The drawing
Four bands from VSS (bottom) to VDD (top), as draw_cfia's description in layout/cfia.py gives them:
1. sinks: two rows of nfet_01v8_lvt 12/4 fingers (25 a sink, A B B A order, dummy finger at each end),
   the IB diode and its copy at the rows' left ends, sources on a tap bar between the rows; the bias
   resistors to the right;
2. the fold: the NMOS row (bias cascodes, pair 3, pair 2, CH3, pair 1) over its zone, a middle zone for
   x, OC and the nets between the stacks, then the PMOS row (the load mirror, P1 in wells of their own,
   CH4, P2);
3. inputs: CH2 (NMOS row, its zones, PMOS row) and CH1 stacked at the left, the dividers (the four
   halves interleaved, A B C D D C B A, eight segments a half, between dummies), and the Gm array: rows
   d B A D C C D A B d and d A B C D D C B A d of units of six 20/0.5 fingers (A = M1a, B = M1b, C = M2a,
   D = M2b), common centroid, each unit in its own nwell tied to its source;
4. tails: three rows of pfet_01v8 22.22/2 fingers in one nwell at VDD (units of A B C D D C B A, the
   reference XMPB at the end of the middle row, dummy fingers), R_d to the right.

The cell is 179.8 x 277.8 um, 49,951 um2 (the figure cfia.area_um2 of `signoff run signoff/cfia.toml`),
against 0.03 mm2 estimated from the blocks before drawing: the bands are not compacted (the fold and CH2
leave empty space beside them, picture in doc/img/cfia_layout.png). A planar-patch chip carries one such
channel per electrode, so the area is worth taking back in a later drawing; no row of the specification
limits it.

### What was run on the drawing, and what it showed
`signoff run signoff/cfia.toml` on the merged design (22 December 2026): lock, drc, lvs, pex and faults
pass. drc: no violation in Magic's full rules nor in the kit's KLayout deck; lvs: "Circuits match
uniquely", 77 devices on each side after netgen merges parallel fingers (Magic's extraction, netgen's
verdict); pex: 4.83 pF of wiring in all, capacitance only.
Its one row, cfia_gain (the chopped gain in the cfia bench, extracted), lies between 1.9909 and 2.0102
over the three corners (worst at slow_cold) against 2 +- 1 %. The layout fault gm_gates_swapped (a
patch that crosses two Gm-array units' gate stubs) is caught by LVS.

Wiring of the matched nets in that extraction (each net's total capacitance, fF, summed from the
extracted netlist; pairs that the chopping or the common centroid needs alike): fa / fb 357.7 / 353.8,
g1a / g1b 103.7 / 98.1, ta / tb 79.6 / 78.4, s1a / s1b 408.4 / 414.4, s2a / s2b 422.4 / 417.8, dta / dtb
104.0 / 104.7, PA / PB 24.5 / 24.4, PAB / PBB 31.5 / 31.9, QA / QB 13.3 / 14.4, QAB / QBB 15.8 / 21.1.
x and OC (96.0 / 44.4 fF) are not a matched pair: x is the mirror's diode side. QAB carries 5 fF less than
QBB (a shorter track to CH4); its effect, if any, shows in the channel's offset and injection rows,
which simulate this extraction.

The trim of the dividers (the lower halves 40.225 um a segment against 39.585, cells/cfia.spice) is
centred on the extracted taps, which carry about 80 fF each, mostly the Gm2 gate fingers' coupling to
their own strips.

The channel's rows on the extraction are in the README's results; the binding noise row at fast_hot,
the one bench run on the extraction while drawing was checked (`signoff sim signoff/clamp.toml noise
--corner fast_hot`), gave 4.903 pA rms with the CFIA's share 1.293 pA, the same to three digits as the
fifth cut's schematic with whole device widths (4.90 and 1.29 pA); the noise estimate found the eight extracted fingers of the four devices after
the demodulators by their nets (post.log, "kept after a demodulator").

### Rules and traps that bit (each found on a test cell drawn with the same functions, and mended)
The flow was first proven on a test cell of 22 devices (CH1, two matched pairs, tails, R_d, a divider,
sinks) in a scratch configuration, and on a sweep of every device at its finger size; neither is kept.

1. **Dummy fingers did not cross the diffusion** (Magic: "N-Diffusion overhang of nFET < 0.25um
   (poly.7)"). Cause: the dummy finger's poly started 0.13 um inside the diffusion instead of 0.13 um
   past it. Fix: every finger runs from its endcap (0.13 um past the diffusion) to its gate bar.
2. **Gate contacts too near p-diffusion** (Magic: "poly contact spacing to P-diffusion < 0.235um
   (licon.9 + psdm.5a)"). The first bar put the licons 0.22 um from the diffusion, enough for n but not
   p. Fix: gate licons 0.235 um past the diffusion for both kinds (poly bar 0.13-0.485, npc 0.135-0.505).
3. **Licons in the corners of an n-tap ring** (Magic: "N-tap overlap of N-tap contact < 0.12um in one
   direction (licon.7)"). In a corner the tap encloses a licon by 0.085 um both ways. Fix: no licon in
   the corner squares of any ring.
4. **An mcon onto a ring at the end of a met1 stub** (Magic met1.5 and KLayout m1.5: met1 must enclose
   an mcon by 0.06 um in one direction). Fix: the stub runs 0.06 um past the mcon.
5. **res_high_po too near the ring's tap** (Magic: "xhrpoly/uhrpoly resistor spacing to diffusion <
   0.48um (poly.9)"): 0.47 um at the top. Fix: 0.5 um between the resistors' poly and the ring's inner
   edge at both ends.
6. **psdm of two mirrored switches 0.32 um apart** (KLayout psdm.1, 0.38 um; Magic's rules passed it).
   Fix: one implant over each row of switches.
7. **The divider's tap was open in LVS** ("unmatched nets ... ta (1 pfet_01v8_lvt gate, 2 res_high_po
   end)"): the lower half's top head was never wired (seven heads zipped with six nets). Fix: each
   resistor end named with its net.
8. **A schematic written with one W per device does not simulate as its drawing.** With the test cell's
   transistors written whole (tails w = 8, pairs w = 16, sinks w = 8), the schematic drew 5.37 / 2.15 /
   16.9 uA from VDD against the extraction's 8.75 / 3.95 / 23.3 uA (tt / slow_cold / fast_hot): the kit's
   models are binned by w, and an extracted finger of 2 um is not an eighth of a 16 um device. LVS
   passed all the same (W within 1 % after merging). Fix: the schematic is written as it is drawn,
   w = one finger and m = their number (and each resistor as its segments, next entry); then it gives
   the extraction's currents. At the CFIA's own finger widths the shift is smaller but not nil (devices
   alone on the kit's models, scratch ngspice decks at tt, ss 1.62 V 0 C and ff 1.98 V 85 C; a plain
   mirror at 5 uA, the tail's drain at 1.3 V): the 342/2 tail fed from the 96/2 reference gave 2.7 %,
   2.7 % and 2.5 % less current with both drawn as fingers (16 x 21.375 and 8 x 12) than written whole;
   at tt the tail fingered alone gave 4.2 % more and the reference fingered alone 6.6 % less; a
   reference of 4 x 21.375 gave the count ratio to 1 %. The 188/4 sink as 8 x 23.5 moved by 0.2-1.1 %.
9. **Each res_high_po segment carries the model's head.** The kit's model adds a head of
   345.8 ohm / (w + 0.16 um) and 0.247 um of length to every instance, so a resistor drawn as N segments
   has N heads where the schematic's one instance has one: with R_d and the divider written whole, the
   extraction's ifa differed from the schematic's by 0.3 % (tt); written as their segments, not at all.
   For R_d (w 2) that is about 0.2 kohm a segment, 3-4 % of 40 kohm in 8 segments; matched halves with
   equal counts keep their ratio.
10. **fa and fb differed by 20 % in wiring** (58.3 against 47.9 fF): the tracks of a pair ended at
    different stubs and had unlike neighbours. Fix: every track of a zone spans the whole zone, the
    pairs sit mirrored about the zone's middle (with VDD between g1a and g1b), and the upper zone takes
    the reverse order; fa / fb 54.6 / 52.5 fF, g1a / g1b coupling 13.6 -> 4.0 fF.

Seen only on a bare device (no ring) and kept as a rule of the floorplan: Magic's full rules hold every
p-diffusion within 15 um of an n-tap (LU.3) and want a metal-tied tap in every nwell (nwell.4).

### How the netlist is written for the drawing
- Every MOSFET is written as it is drawn: w = one finger, m = mult = the fingers' count. The kit's models
  are binned by w, so a device written whole does not simulate as its fingers (entry 8), and ngspice's m
  alone gives all copies one mismatch draw (sigma too large by sqrt(m)); with mult = m each copy draws
  its own, as the extraction's fingers do.
- Every resistor is written as its drawn segments in series, with equal counts on matched halves
  (entry 9).
- No ideal capacitor: the wire-load estimates of the schematic went when cfia was drawn; the extraction
  brings the real loads.
- Dummies need nothing in the schematic; the input devices keep bulk = source.
- The ports are HS CS OUT VMID OC PA PAB PB PBB QA QAB QB QBB IB CGNX CGNO CBP CGPX CGPO VDD VSS, each
  labelled on metal in the top cell; x, dta, fa and fb are labelled too, for the benches that probe them.

## The chopper control logic: chop_ctrl

chop_ctrl (rtl/chop_ctrl.sv) sits between the pins and chopdrv: a two-stage synchroniser on RST_N's
release, CHOP_EN and TEST (TEST_B one stage, since it is set before TEST and held past it), a clock gate
(the kit's integrated sky130_fd_sc_hd__dlclkp_1 after synthesis) that passes CLK_CHOP to chopdrv only in
whole pulses, a copy of chopdrv's divider to know the phase, chopdrv's EN one edge ahead of the first
passed edge, and VALID's count of 2 × 32 passed edges. Synthesised by Yosys to 46 hd cells (16 flops),
written as SPICE by rtl/hd_spice.py; the channel simulates those 657 transistors with the rest.

1. **Chopping starts later than it did with chopdrv on the pins.** The first edge that chopdrv sees is the
   4th rising CLK_CHOP edge after RST_N rises (two of the synchroniser, one of EN's lead), about 12 us
   into a bench that releases RST_N at 1 us, against 2.5 us before. The benches read from 22 us on,
   which is still whole chopper periods after it; none was moved.
   Corrected (the design review of the landed logic, RL-8): "about 12 us" came from runs whose latches
   flipped inside a time step; the RTL and every run with trtol=1 put that first edge at 17 us, so the
   benches had half a chopped period before their windows, not two (later windows differed by at most
   0.004 pA). With one divider (below) PH first toggles at the 3rd rising edge after RST_N's release:
   11.0 us after it in the clamp and power benches (ph_first_us, tt, trtol=1).
2. **Benches that hold a phase with no clock.** The noise, ac, stab and stepmem benches hold chopdrv in one
   phase at an operating point. Before chop_ctrl they drove chopdrv's RST_N and EN; with chop_ctrl in the
   way its registers have no defined state at an operating point. Fix: each such bench pulls
   chop_ctrl's outputs (DRST_N, DEN) through 10 ohm to the level the bench needs, which overrides the
   cells' drivers, and the noise bench prints which phase chopdrv held (noise_phase_a, noise_phase_b).
3. **The channel's transients are about 1.5 times slower a chopper period.** The clamp bench at tt took
   266 s against 183 s (CI time); the hd cells switch at every CLK_CHOP edge. The option `bypass=1`
   gave no gain and a wrong transimpedance, and is not used.
4. **The self-checking bench passed on the RTL and failed once on the netlist.** chop_tb changed its
   asynchronous inputs in the same time step as a CLK_CHOP edge (right after `@(posedge clk)`); which of
   the two a zero-delay simulation takes first is left open, and the RTL and the gate-level netlist took
   it apart (VALID high 3 edges into a stop, on the netlist only). That is the bench's race, not the
   logic's: a real input that changes at an edge is a metastability question, which the synchroniser
   answers. Fix: the bench's inputs change 1 us after an edge; the checks count edges as before. Both
   netlist and RTL then give no failure (tb/run_logic.sh).
5. **The flow's figures were first read from its final report.** It gives the worst slack over both corners
   without the corner, and rounds it to six figures; the first run's cross-check against the project's
   own STA (flow/sta.tcl, each corner on the routed database) failed on that rounding at 1 ps. Fix: the
   cross-check allows 1e-5 relative or 0.001 ns; the figures are the project's STA's, per corner.

6. **The noise bench at fast_hot reads nonsense with chop_ctrl in the channel (open).** The noise row at
   fast_hot came out at 6.9e9 pA (signoff sim signoff/clamp.toml noise --corner fast_hot, and the same
   from the model bench's noise deck), against 4.90 pA in the CI run before chop_ctrl; at slow_cold phase
   A gave 3.32 pA, as before, and phase B 5.2e11 pA; tt gave 3.86 pA in both. Found with scratch
   copies of the deck (22 December 2026, fast_hot): ngspice's .noise runs an operating point of its own,
   and there dynamic gmin, true gmin and source stepping all fail and its pseudo-transient fallback ends
   in a state whose transfer from IN to HS is 8.2 kohm (2.34 uV/rtHz over 0.285 nA/rtHz at 100 Hz);
   the explicit `op` before it converges by dynamic gmin stepping to the right state (IN = HS = V_clamp
   = 0.42 V, OUT - VMID = -28 uV), where `.ac` gives 18.4 MOhm to OUT and 9.30 MOhm to HS. The same deck
   with chop_ctrl's instance taken out of a scratch copy of the channel gives the right transfer and
   0.12 pA/rtHz at 100 Hz (these scratch runs lacked signoff's .spiceinit, ngbehavior=hsa; the signoff runs,
   which have it, read the same nonsense). Tried without effect: `alter` in place of `alterparam` and `reset` (the
   analysis still starts its own stepping), a `reset` just before `noise`, RST_N low with FEN pulled high
   (every register of chop_ctrl defined), 1 kohm pulls in place of 10 ohm, itl1 = 1000, gminsteps and
   srcsteps of 200, a 400 us pseudo-transient (optran), and KLU (which has no noise analysis). Not
   solved: the noise rows at fast_hot stand in the pending list with this figure, and so does the model's
   SFDR at fast_hot, whose noise parameters come from the same deck (6.76 dB with a white density of
   2.7e-9 A^2/Hz).
   Closed by the analog core's view (section "Simulation views, latches, the noise bench's operating point
   and power-up", below): without the logic's cells .noise's own operating point converges, and its
   transfer from IN is printed and bounded.

7. **One mismatch sample at fast_hot chops with phase A stuck (open).** The CI run of 22 December 2026 gave
   the offset row at fast_hot 402.9 pA in sample 25 and -2.04 ... -0.04 pA in the other 29. Its deck,
   rerun alone with signoff's .spiceinit, reproduces it and shows why: from the first edge that
   chop_ctrl passes (DCLK at 14.5 us) PA stays low and QB high, while PB and QA pulse at every DCLK
   edge (every 5 us): chopdrv's divider does not divide and its break-before-make latch stays on one
   side, so the output choppers never demodulate and OUT sits at +10.07 mV, the CFIA's unchopped offset,
   with a swap transient every 5 us. chopdrv passed its own bench at every corner (its CLK from a 50 ohm
   source); here its CLK is the hd clock gate's output, and the draws of this sample probably differ from the CI
   run before chop_ctrl (its hd cells take mismatch draws of their own; not checked).
   Not mended: the first edge's shape against chopdrv's input stage and divider under this draw is the
   next thing to look at. The row stands in the pending list with this figure.
   Cause found by the design review of the landed logic (RL-1): not a circuit fault. Under ngspice's default
   step control a latch node of a few fF flipped inside one accepted step near a CLK_CHOP edge; the same
   draw with trtol=1 read -1.16 pA. Both configurations now set trtol=1, and chopdrv has no latch left.

### One divider: PH in chop_ctrl (the design review, RL-2)

chop_ctrl now makes the phase itself: PH is a flip-flop (0 = phase A) that toggles at every rising CLK_CHOP
edge while running and goes to the held phase at the next edge otherwise (A for a stop or "hold phase A",
B for "hold phase B"); chopdrv has no state and only turns PH into the two switch sets. The clock gate,
chopdrv's clock, EN and reset outputs, and the copy of chopdrv's divider are gone; the ports are
CLK RST_N CHOP_EN TEST TEST_B PH VALID. VALID counts 2 x 32 toggles of PH while running (32 whole periods
of PH, 64 clock periods). Synthesised by Yosys to 38 hd cells (15 flip-flops), 572 transistors (39 and 592
with the clock buffer of entry 15 below); PH is the
Q of its own dfrtp_1. A pin's change acts at the third rising edge after it (two synchroniser stages and
the register): from RST_N's release with CHOP_EN high, PH first toggles at the 3rd edge and VALID rises
at the 66th. Logic bench (bash tb/run_logic.sh): failures = 0, unknown_outputs = 0 on the RTL and the
netlist (7410 checks each). The stock flow (bash flow/run.sh): worst setup slack 3997.92 ns (slow, at
VALID), worst hold slack 0.2065 ns (fast, TEST's second synchroniser stage), no routing violation;
42 cells from the flow's synthesis, 694 um^2 routed.

8. **The self-checking bench's 45 % clock shifted its own edges.** The bench's clock first took its high
   and low times from one variable, so the period in which the duty changed was 5.25 or 4.75 us long;
   the runt check (no level of PH shorter than a clock period) failed on both the RTL and the netlist at
   the change back to 50 %. Cause: the bench, not the logic. Fix: the rising edges are scheduled on a
   fixed 5 us grid and each falling edge a high time after its rise.
9. **Synthesis lost the cells' pin directions.** With the clock gate gone, the Liberty read as black
   boxes looked unused and was dropped from rtl/synth.tcl; Yosys's final check then found PH and VALID
   "used but with no driver" (it did not know that a dfrtp_1's Q is an output). Fix: the Liberty is read
   as black boxes again, for the pins' directions.

The planted fault tests/faults/valid_early.patch (VALID's compare at 2 N_VALID - 3) was remade for this
RTL. On a patched copy, bash tb/run_logic.sh printed failures = 23: 11 on the RTL and 11 on the netlist
(VALID high after toggle 62 of running, in every segment that ran to VALID) and the netlist's difference
from cells/chop_ctrl.spice; unknown_outputs = 0 (rerun with the 185 us interface sequence, whose expected
edges the fault does not change).

### The interface bench (the design review, RL-1 and RL-2)

benches/interface.sp: chop_ctrl as its hd cells into chopdrv, each of chopdrv's eight lines loaded with the
CFIA's switch devices on it (cells/cfia.spice's sizes, their channels on DC sources at the channel's
operating point: CH1 at V_clamp, CH2 at VDD/2, CH3 at 0.46 V, CH4 at VDD - 0.57 V, from an operating
point of the analog core with phase A held at the three corners) and the 20 fF wire estimate; the pins as
the rig drives them. The sequence (160 us): reset, start, 45 % duty for 3 clock cycles, a stop, a start,
hold A, hold B, a start from B and a reset while in B, each mode entered where running would have toggled
PH the other way and held for three edges; it ends before VALID's 66th edge, so VALID must stay
low (its count is the logic bench's, on the RTL and on the gate netlist). tb/interface_ref.sv runs the RTL under the same
pins and writes benches/interface_expected.txt (make interface-ref; the logic bench fails while a fresh one
differs); measure/interface.py compares the run's waveform with it.

10. **Long time steps flipped a synchroniser in the interface bench.** With steps of up to 0.5 us allowed
    (to save time between edges), fast_hot gave phase_errors = 9 and each of three tt mismatch samples
    9 as well (one also VALID falling one edge early), while tt and slow_cold without mismatch were clean.
    In every case PH left "hold phase B" one edge early: TEST's first synchroniser stage (t_sync[0]) fell
    inside one accepted step of 0.4 us that ended at the next clock edge's breakpoint (491.6 to 492.0 us at
    fast_hot), while CLK_CHOP was low and nothing drove the flip-flop's output; the second stage then took
    it at that edge. It is RL-1's failure in another form: trtol=1 was set, and the step was long. A rerun
    with the default solver gave the same, so the solver is not the cause. Fix: steps of at most 50 ns, as
    the channel's decks have (tran 50n); the fast_hot rerun was clean (phase_errors = 0), at about the same
    CPU time.
11. **The interface bench cost twenty times its budget.** The budget was about 11 s of CPU a run (90 runs
    in about 1000 core-seconds); the first sequence (535 us, to VALID's rise at the 66th edge) took 230-280 s
    a run. Where the time goes (a 60 us piece at tt, `rusage all`): 27.9 s of CPU, of it 5.5 s reading the
    kit's models, 16.1 s loading the devices (19,845 Newton iterations over 5,434 time points, 1,231
    rejected; about 0.8 ms an iteration for 660 BSIM4 instances) and 4.5 s factoring and solving: the cost
    is chop_ctrl's and chopdrv's edges, about 1.9 s a clock period, not the quiet time between them (steps of
    at most 200 ns in place of 50 ns saved 4 %). Fix: the sequence shortened to 185 us (every mode change
    three edges after the last one settles, 5 cycles of 45 % duty in place of 16, no VALID rise) and
    device bypass (`.options bypass=1`: the 60 us piece 23.1 s); the switches' gates as their measured
    capacitances (78-313 fF a line at tt) saved a further 9 % only and were not taken. A run of 185 us
    took 66-75 s of CPU at the three corners with mismatch, six at once on 8 cores (signoff sim ...
    interface --samples 2 at each corner), but 103 s on average in the CI run of commit c6a9201 (9,279
    core-seconds for the 90 runs, eight or more at once), 60 % of that run's spec check. The sequence
    was then cut to 160 us (3 cycles of 45 % duty, each mode held for three edges).
12. **reltol 1e-3 let a synchroniser take a pin one edge early.** To save more, the interface deck was run
    with ngspice's default reltol 1e-3 in place of the configuration's 1e-4 (trtol=1 kept): the 60 us piece
    fell to 17.2 s, but the whole sequence at tt gave phase_errors = 12: PH stopped one edge early after the
    stop and after "hold A", and resumed two edges early after TEST fell, each a synchroniser stage that
    changed while its clock did not rise. With reltol 1e-4 and the same bypass the run is clean, so reltol
    stays at the configuration's value in every deck.
13. **The logic bench failed once the model's gain followed V_clamp.** tb/chop_tb.sv checked each reading
    against 25 MOhm x i_m within 11 pA; with the model's G(V_clamp) (slope 0.0577 /V at tt) a 15 nA reading at
    V_clamp 0.58 V is 37 pA above that, and bash tb/run_logic.sh printed failures = 10 (5 on the RTL, 5 on
    the netlist, every reading away from 0.5 V). Fix: the bench compares with the model's own transimpedance
    at the step's V_clamp, R_f G(V_clamp); failures = 0, and the planted VALID fault still gives 23.
14. **The R_d fault stopped the model bench instead of failing its SFDR.** On a patched copy (pair 1's R_d a
    tenth of its length) the model bench at tt stopped at its noise step: "neither phase's .noise transfer
    is the channel's 74.93 MOhm". The .noise transfers, 95.09 MOhm in both held phases, were the channel's
    (its transistor run read 95.18 MOhm); the step compared them with the model's R_f G(V_clamp), and under
    the fault the CFIA's gain in the channel (7.6) is not its block bench's (5.99). The row then failed as
    "not measured", for the wrong reason. Fix: the noise step compares with the channel run's
    transimpedance; the patched copy then gives sfdr 17.75 dB (82.61 unpatched) and the agreement 22.9 %.
15. **A hold race in chop_ctrl's synchronisers on CLK_CHOP's own edge.** In the CI run of commit c6a9201
    the interface bench found phase errors in 8 of its 90 runs: tt samples 19 and 24, fast_hot samples 7,
    10, 14, 17, 19 and 24 (3 or 21 errors each; slow_cold none). In tt sample 24 the stop acted one edge
    early (PH missed its toggles at 52 and 57 us); in the others "hold A" and "hold B" moved by an edge. The
    same runs without device bypass gave the same errors (21, 3, 21 for tt 19, tt 24 and fast_hot 7), so
    bypass is not the cause; with CLK_CHOP's edges 0.5 ns in place of the rig's 5 ns, tt samples 19 and 24
    were clean. Cause: the synthesised netlist has no clock buffer, so the pin's 5 ns edge reaches all 15
    flip-flops directly, and with mismatch a second synchroniser stage can switch after its first stage's
    new output has arrived at the same edge: a hold race, commoner at fast_hot where clock-to-Q is
    shortest. The stock flow's clock tree gives every flip-flop one sharp edge (its hold slack, 0.21 ns,
    is on that tree), but the simulated netlist had none. Fix: rtl/synth.tcl puts CLK_CHOP through one
    sky130_fd_sc_hd__clkbuf_8 to every flip-flop's CLK (yosys clkbufmap; 39 cells, 592 transistors); the
    eight runs of the 185 us sequence, repeated with it, gave phase_errors = 0 each (ph_first_us
    10.9976-10.9981).

The real-number model's own notes (its headstage's pole pair, the ripple's fit, the noise fit) are in
"The real-number model", section "Design notes of the model".

## The merged extraction of the CFIA (the design review of the landed logic, RL-4)

Both configurations simulate the drawn CFIA as the project's own extraction, `extracted =
"build/pex/cfia.spice"` in their cfia [[cell]] (in signoff/cfia.toml through its [vars] entry pex).
`make pex` builds it: the GDS (`make layout`), Magic's flat capacitance-only extraction by `signoff extract
signoff/cfia.toml cfia -D pex=` (build/extracted/cfia.spice), then layout/merge_fingers.py, which writes each
group of parallel fingers (same model, W, L, gate and bulk, the same two nets on drain and source in either
order) as one instance with m = mult = N and the fingers' mean ad, as, pd and ps, read on the instance's
own drain and source; every capacitor, resistor segment and tie is kept as Magic's extraction has it. The
kit's mismatch is AGAUSS(0,1,1)/sqrt(l*w*mult) per instance, so the instance draws what its N fingers
average to; Magic's own merge writes m alone and draws sqrt(N) too much. The merge refuses (exit 1, no
netlist left behind) a GDS newer than the extraction it reads, a missing file, and any line it cannot read;
tests/test_merge_fingers.py holds it to a small case. `make test`'s signoff step, `make typical`, `make
plots` and `make crossings` build it first.

Figures (23 December 2026):
- `signoff run signoff/cfia.toml --only drc,lvs,pex`: drc, lvs and pex pass; pex reads the merged netlist
  as a match of the schematic with 4833 fF of wiring, all of Magic's (653 capacitors kept).
- The netlist: 465 MOSFET fingers in 55 instances (44 of them merged, 11 single: CH1's switches, the
  IB diode and its copy, the shorted dummies of the sinks' rows), 58 resistor segments, 653 capacitors.
- The cfia bench at tt, no mismatch (`signoff sim signoff/cfia.toml cfia --corner tt`, once as it stands
  and once with `-D pex=`, which simulates Magic's flat extraction):

  | figure | merged (m = mult = N) | flat (Magic, each finger) |
  |---|---|---|
  | gain_chop | 1.99998 | 1.99998 |
  | gain_held | 1.98757 | 1.98757 |
  | res_uv | -2.8842 uV | -2.8834 uV |
  | inj_max_uv | 1.2775 uV/mV | 1.2791 uV/mV |
  | ripple_mv | 11.422 | 11.421 |
  | CPU, ngspice alone (the run's deck rerun under `time`) | 83.5 s | 292.7 s |
  | CPU, the whole `signoff sim` | 92.2 s | 344.3 s |

  The bench (cfia with outbuf and chopdrv on their schematics, seven 50 us transients and the held
  points) runs in 0.29 of the flat extraction's time with the same figures to four or five digits.

Failures met while building it:
1. With `extracted` set, `signoff extract` hands back the project's own netlist rather than extracting the
   GDS, so the merge would have read its own output. Fix: the path is the [vars] entry pex of
   signoff/cfia.toml, and make's extraction step passes `-D pex=`, which leaves the cell no `extracted`.
2. make removed build/extracted/cfia.spice as an intermediate file after the merge, so the flat netlist
   was gone for any comparison, and the next `make pex` extracted again. Fix: `.SECONDARY` for it.
3. The first cut of the merge read a MOSFET line with three nets as a kept subcircuit line (its model
   was not the fifth word), so a garbled finger would have passed unmerged. Found by its test; fix: any
   X line that names a kit MOSFET model is read as a finger, and must have four nets.


## The residual offset's spread with the merged extraction (open)

In the CI run of commit c6a9201 the offset row (30 samples a corner, analog core, merged CFIA) read 3 sigma
about the mean -3.57 ... 2.36 pA at tt, -4.22 ... 3.71 at slow_cold (missed) and -3.55 ... 0.67 at fast_hot,
wider than the flat extraction's runs before (tt -2.27 ... 1.23). One sample makes most of it: sample 12
reads -5.08 / -5.98 / -4.40 pA at tt / slow_cold / fast_hot, and its OUT ripple is the largest at every
corner (52.5 / 46.7 / 66.3 mV); without it slow_cold's other 29 lie within -1.51 ... 1.49 pA. Nothing
here points at the merge: the kit's mismatch is AGAUSS/sqrt(l w mult), which m = mult = N keeps, and the
ripple's spread (the CFIA's raw chopped offset) is as before (tt lowest / mean / highest 12.9 / 25.0 /
52.5 mV against 12.3 / 23.0 / 43.5); the draws differ, and this set holds a large one. What was measured
(tt unless said; runs of CI's decks with signoff's start-up file, scratch copies otherwise):
- Over the 30 samples at each corner the residual falls with the ripple's square: res_pa = 0.25 -
  0.0012 pA/mV^2 x ripple^2 at tt (-0.0020 at slow_cold, -0.00057 at fast_hot), correlation of res_pa
  with the ripple -0.65 at every corner; what is left has sigma 0.67 / 0.87 / 0.51 pA.
- Injected on the schematic CFIA with no mismatch (res_pa -0.231): Gm1's gate offset of -4 / -2 / +2 /
  +4 mV (ripple 27 mV at 4) moves it by -0.015 / +0.001 / +0.002 / -0.012 pA; a gate offset on one
  load-mirror device (XMLb) of +-0.5 / +-1 mV by -0.075 / -0.33 pA for either sign; CH1's switch S1b's
  gate by +-35 mV by +-0.005 pA.
- In one mismatch draw (sample 12's deck without signoff's start-up file: res_pa -1.65, ripple 41.6 mV),
  removing the transistor mismatch of one block at a time (the same draws kept for the rest) leaves
  -0.27 pA without the CFIA's, and -1.65 +- 0.02 pA without any other block's; removing it from one CFIA
  device at a time moves it most for the load mirror's XMLb (+1.73 pA), the fold's sinks on fa (+0.99
  pA, ripple down to 22.8 mV) and fb (+0.58 pA), at most 0.30 pA for each of the other 52.
- The mirror's gate node x does not step between the phases (0.06 mV in sample 12).
- Sample 12 itself (CI's deck with signoff's start-up file, tt, -5.08 pA): without the CFIA's transistor
  mismatch it reads -0.31 pA (ripple 13.2 mV), without any other block's -5.04 ... -5.08; one CFIA device
  at a time, the largest moves are the load mirror's XMLb (+3.92 pA, to -1.16) and the fa sink XMSa
  (+3.01 pA, to -2.07, ripple down to 27.4 mV), then XMLa +0.80, XMSb +0.56, Gm2's device on fa +0.53.
- On the schematic CFIA with no mismatch, gate offsets on the fa sink XMSa (v_s) and the mirror's XMLb
  (v_m) together, res_pa at tt:

  | v_s \ v_m | -1 mV | 0 | +1 mV |
  |---|---|---|---|
  | -2 mV | -13.54 | -5.24 | +2.48 |
  | 0 | -0.56 | -0.22 | -0.56 |
  | +2 mV | +5.68 | -1.07 | -8.56 |

  The sink's offset alone gives a large ripple (121 mV at 2 mV) but only -1.0 ... -5.0 pA; with the
  mirror's it gives a product term of about -3.8 pA per mV x mV, of either sign.
The reading of these figures (no run yet splits the current into OC over a period to show it): the
residual is a product of two chopped errors, the fold's current mismatch (the sinks', chopped by
CH3), which the loop cancels only as it settles after each swap (OUT's square wave recovers with about 1 us
in each 5 us half period), and the load mirror's ratio error, which CH4 swaps in step with it; in both
phases their product has one sign, so it is DC at OC that no chopper removes. The mirror's own mismatch
current times its own ratio error gives the even term (-0.33 pA per mV^2). With the devices' spreads
(one device's delvto sigma 0.15 mV for a sink, 0.38 mV for a mirror device) the product alone is about
0.4 pA rms, with the long tails of a product of two normal draws, which sample 12 is. What would mend it:
a mirror of smaller ratio error (larger area, or degeneration), sinks of smaller current mismatch, or a
faster settling of the CFIA's loop after each swap (its phase margin is 87-89 deg, so f_u has room); each
is a change of the drawn CFIA and was not made here. The rows offset and offset_duty45 stay open at
slow_cold with these figures.

## The CFIA's gain against V_clamp (the design review of the landed logic, RL-6)

The project row cfia_chopped_gain (2 +- 0.3 %) now runs at V_clamp 0.42 and 0.58 V at each corner (`at`
in signoff/clamp.toml). On the merged extraction (`signoff sim signoff/clamp.toml cfia --corner C --at
vclamp=0.42,0.58`, 23 December 2026), gain_chop at 0.42 / 0.58 V:

| corner | 0.42 V | 0.58 V |
|---|---|---|
| tt | 1.9953 | 2.0045 |
| slow_cold | 1.9989 | 2.0102 (miss) |
| fast_hot | 1.9909 (miss) | 2.0016 |

The cause (entry 20 of the fifth cut, above): Gm1's gates sit at V_clamp and Gm2's at its taps' common
mode, 0.504 VMID, since the dividers' lower ends (XRlas8, XRlbs8) are on VSS; through the input devices'
output conductance at L = 0.5 and the tails', Gm1/Gm2 follows V_clamp - 0.504 VMID. Over the six points
above that difference runs from -0.079 V (fast_hot, 0.42 V) to +0.172 V (slow_cold, 0.58 V).

**Attempt: the dividers' lower ends on a node that follows V_clamp (not taken).** With a lower end at V_L
the taps' common mode is 0.504 VMID + 0.496 V_L and their difference is unchanged, so a resistive lower end
can carry at most 0.496 of V_L into Gm2's common mode; making it equal V_clamp would need V_L = (V_clamp -
0.504 VMID)/0.496, -0.16 V at fast_hot with 0.42 V, under ground. Two schematic variants in scratch copies
of the project:
- (a) XRlas8 and XRlbs8 ending on CS (the cell's V_clamp input) in place of VSS;
- (b) the same node as an ideal unity copy of CS (a voltage-controlled source, a what-if only), to part the
  tracking from the load that (a) puts on CS.

Figures: the cfia bench at tt (`signoff sim signoff/clamp.toml cfia --schematic --corner tt --at
vclamp=0.42,0.58`), and a scratch deck of the cfia bench's loop with phase A held (RST_N low), x swept
over the INL row's full scale at the corner (+-0.25 V at tt, +-0.31 V at slow_cold, +-0.19 V at fast_hot:
20 nA times R_f at its res corner), the largest deviation from the end-point line in % of full scale
(inl_held) and the end-point slope (gain_held_fs). Its figures on the cells as they are agree with the
channel's chopped INL row of the CI run of commit a16f7bc (slow_cold 0.034 / 0.139 %, fast_hot 0.130 /
0.066 %) to 0.015 %.

| schematic | gain_chop tt 0.42 / 0.58 | res_uv tt | inl_held slow_cold 0.42 / 0.58 | inl_held fast_hot 0.42 / 0.58 | inl_held tt 0.42 / 0.58 | gain_held_fs, lowest ... highest of the six points |
|---|---|---|---|---|---|---|
| as it is (lower ends on VSS) | 1.9911 / 2.0004 | -2.49 uV | 0.034 / 0.152 % | 0.139 / 0.051 % | 0.008 / 0.023 % | 1.9782 ... 1.9988 (1.04 %) |
| (a) lower ends on CS | 1.9790 / 1.9835 | -309 / -207 uV | 0.279 / 0.904 % | 0.218 / 0.038 % | 0.030 / 0.014 % | 1.9633 ... 1.9755 (0.62 %) |
| (b) on an ideal copy of CS | 1.9790 / 1.9835 | -2.40 uV | 0.280 / 0.906 % | 0.218 / 0.038 % | 0.030 / 0.015 % | 1.9632 ... 1.9755 (0.62 %) |

What it shows:
- The tracking works as far as it can: the change of gain_chop between the V_clamp ends at tt falls from
  0.47 % to 0.23 %, and the held gain's spread over the six points from 1.04 % to 0.62 %, which is still
  more than the row's 0.6 % window before any trim; the centre moves by -0.7 % (the taps sit higher) and
  would need the divider trim redone.
- (a) draws the dividers' current, 2-3 uA and moving with OUT, from the V_clamp sense input: through
  the bench's 100 ohm it is a -0.2 to -0.3 mV offset (the systematic-offset row is +-25 uV), and in the
  channel it would flow in VCLAMP_S, which is meant to carry none.
- Both break the INL: at slow_cold with V_clamp 0.58 V Gm2's tap reaches 1.00 V (0.72 V as it is), and the
  tail of M2a falls to a V_SD of 0.147 V at the sweep's end (0.417 V as it is; Gm1's, 0.253 V, is the one
  that sets the present bow), so Gm2's tail now loses more current than Gm1's and the bow turns over:
  0.91 % held against the row's 0.15 %; fast_hot at 0.42 V goes from 0.139 to 0.218 %. The slow_cold INL at
  0.58 V (0.152 % held, 0.139 % chopped in CI) has no room for any rise of Gm2's common mode.
So the layout is not changed and the row stays a listed miss at slow_cold (0.58 V) and fast_hot (0.42 V).
Not tried: Gm2's taps held at V_clamp itself would need an active level shift (the lower ends would go
under ground at fast_hot), and the slow_cold INL would still want more headroom for the tails; the input
devices at L = 1 hold the gain but need that headroom too (entries 20 and 21).

## Simulation views, latches, the noise bench's operating point and power-up (the review of the landed logic)

1. **Two views of one channel (RL-4).** cells/channel.spice holds `core` (every analog block, PH a port)
   and `channel` (the core with chop_ctrl's hd cells). The offset, step, inl, noise, ac, stab, stepmem and
   ocslope benches and the model bench's runs take the core through benches/rig.spice's `rig_core`, whose
   PH comes from a source through 2 kOhm with 0.2 ns edges into 10 fF and toggles every 5 us from 5 us on:
   chopping starts at once from the operating point. The clamp, power, powerup and interface benches take
   the whole channel. Compared at tt with no mismatch, the CFIA as Magic's flat extraction (`signoff sim`
   of scratch decks, 23 December 2026): the offset deck's res_pa -0.284 pA on the core (read 15-35 us)
   against -0.381 pA on the whole channel (read 22-42 us, chopping from 12 us), a difference of 0.097 pA;
   the clamp deck's transimpedance 25.002 MOhm on both (the same to five figures; dim_na 8.421 nA on both).
2. **Latches resolved (RL-1).** Both configurations set trtol=1. chopdrv has no latch now (PH in, two
   phase sets out), and every channel transient prints PA's duty over each window it reads (0.4996 at tt
   while chopping: half a period less the 4 ns dead time); rows on the offset, step and inl benches hold
   it between 0.49 and 0.51 in every sample.
3. **The noise bench's operating point (RL-3).** On the core with PH held by the bench source, the
   operating point that .noise computes for itself converges by Newton's method: the transfer it ran with
   (onoise over inoise at 10 Hz) is 18.40 MOhm in both phases at fast_hot, where the whole channel's
   .noise had given 8.2 kOhm to HS; irn_pa 4.903 pA there, the figure from before chop_ctrl (`signoff sim
   signoff/clamp.toml noise --corner fast_hot`, flat extraction). No optran was needed. The transfer is
   now printed for each phase and held to the transimpedance's band by rows noise_transfer_a/b.
4. **Power-up (RL-7).** The datasheet's sequence is now RST_N low until the supply is final. With it the
   powerup bench (whole channel, CLK_CHOP held) settles within 5 pA 125 us after RST_N's release on a 10 us
   ramp (FEN 98 us after it) and 21 us after it on a 1 ms ramp, at tt; VALID comes no earlier than
   32 PH periods after the release. Outside the sequence (RST_N high from the start, 1 ms ramp) the
   reading is still 36 nA off its final value 320 us after the supply is final, with the electrode
   1.15 V off V_clamp on the way (reported, row powerup_outside). A supply-good start for the ready timer
   was not built.
5. **A held PH source that still cut the time step.** rig_core held PH with a pulse of zero height
   ({chop} = 0), whose edges every 5 us are still breakpoints: after each one ngspice restarts from a tiny
   step, so stepmem's 40 ms on the core took 175,603 time points and 325 s at tt (the same with a largest
   step of 20 us in place of 5). Fix: held, the pulse's first edge moves to 1 s, past every run; stepmem
   then takes 28 s at tt with the same figures to 0.0002 pA (step_mem_pa 0.0847 against 0.0848 pA;
   `signoff sim signoff/clamp.toml stepmem --corner tt`, merged extraction).

## The model bench on the analog core

Every run of the model bench now takes the analog core (or the CFIA alone) with PH from a bench source
through 2 kΩ, as the architecture's "Phase generation and simulation views" sets it; chop_ctrl is in none
of them. Figures from `signoff sim signoff/clamp.toml model --corner ...`, 23 December 2026, extracted CFIA.

1. **The model held one chopped gain; the CFIA's follows V_clamp (the design review, RL-6).** The model
   took the chopped gain at the corner's V_clamp for every level, while the CFIA's chopped gain is
   1.99531 at 0.42 V and 2.00454 at 0.58 V at tt (1.99885 and 2.01017 at slow_cold): ±0.23 % about the
   middle at tt. The agreement row did not see it: at the two clamp levels I_M is opposite (the bath sits
   at 0.5 V), so the slope drops out of the transimpedance to first order, and each level's reading was
   off by about ∓0.23 % unseen. Fix: the model bench measures the chopped gain at both ends and the model
   takes G(V_clamp) = cfia_g + cfia_g_slope (V_clamp − cfia_vcl0_v) through them (slope 0.0577 /V at tt,
   0.0708 /V at slow_cold); the bench prints each level's reading against the channel's
   (read_lo_err_pct, read_hi_err_pct: −0.010 and −0.018 % at tt). At slow_cold they are −0.134 and
   −0.005 %: their mean is the transimpedance's −0.070 %, and their half-difference (±0.065 %) is what a
   common 84 µV at OUT or a slope 23 % off would both give; these two readings cannot tell the two apart
   (not split further).
2. **The swap step was taken as zero on any failure of its fit.** The cfia step caught every FitError of
   the odd part's exponential fit and put no step in the model, so a missing, garbled or flat waveform
   passed as "no decay". Fix: exp_fit raises TauAtBound (a FitError) when its search of τ ends at a bound,
   and only that gives the zero step (measure/fits.py, odd_step); anything else stops the bench; tests
   cover both.
3. **Scratch timings without signoff's start-up file were half the real ones.** Under signoff the model
   bench's cfia step took 133 s at tt where the same deck, run by hand, took 62 s, and its fits differed
   (a3 −7.6e-4 against −8.1e-4 /V²). Cause: signoff runs ngspice with its own .spiceinit
   (ngbehavior=hsa among others; SPICE_USERINIT_DIR); under it every point of the held-phase .dc sweeps
   needs gmin stepping (about 1.2 s a point at tt; the direct Newton step from the point before fails
   even 1 mV away, and itl2 = 400 does not help), where without it a point takes 0.15 s. Fix: the
   sweeps take 13 points, not 25 (the held gain moved by 5e-6, a2 by 0.6 %, a3 by 31 %: the transfer is
   not a cubic, see the deck), the cfia deck changes sources with alter in place of alterparam and reset
   (a reset reads the netlist again, about 3 s), and every timing here is taken with signoff's start-up
   file.

## The channel stuck after a saturating outward current

**Failure.** At fast_hot, once the headstage had saturated with an outward current (OUT driven to VDD), the
channel did not come back while an outward current was still flowing: VMID sat at 1.853 V, 87 % above
VDD/2, OUT at 1.978 V, and the reading at (VDD − VMID)/25 MΩ ≈ 6.7 nA whatever the current was. Rows
sat_* (benches overload and powerup_in, choppers held, merged extraction of the CFIA, `signoff sim
signoff/clamp.toml overload powerup_in`), reading error against the known current in % of 20 nA:

| case | fast_hot | ff, 1.62 V, 85 °C | tt, slow_cold, every inward case |
|---|---|---|---|
| model cell, 0.42 → 0.58 V clamp step, 10 nA outward membrane current | −50.3 % (VMID +87.2 %) | −58.0 % (+87.7 %) | within ±0.9 % |
| input overload (10 nA, 100 nA for 20 µs, 10 nA) | −16.3 % (+87.2 %) | −23.7 % (+87.7 %) | within ±0.4 % |
| power-up in the datasheet's sequence, 10 nA at IN | −16.3 % (+87.2 %) | −23.7 % (+87.7 %) | within ±0.6 % |

No bench had combined a saturated headstage with an outward current afterwards: the powerup bench runs
with no input current, the step bench with no cell, the clamp bench from an operating point at each level,
and the vmid bench loads VMID with a divider and ±1 µA only.

**Cause, with figures** (scratch bench of the input-overload case on the schematic, fast_hot, choppers held
in phase A, device currents by name). In phase A the two CH2 PMOS halves XS2cp (OUT → divider top b) and
XS2dp (divider top a, at OUT → VMID) are off, gate at VDD. With OUT at 1.978 V they carried 4.91 and
4.88 µA into the VMID side in the stuck state, while vmid's pull-up MO carried 2 nA and its sink MK, a
fixed copy of IB (class A in the sinking direction), 3.1 µA: the leak is what holds VMID up. An injected static sink of 45 µA on
VMID (an ideal source, scratch) kept VMID at 0.988 V during the overload, with the same two halves then
leaking 18.5 and 18.3 µA at V_SD ≈ 1 V, and the channel recovered to VMID 0.984 V and OUT 1.1685 V, the
10 nA reading. Device alone (scratch .op, fast_hot): one half, pfet_01v8_lvt 10 × 17/0.35, gate and source
at 1.98 V, drain at 0.99 V, leaks 19.0 µA, its V_th is 0.119 V there (DIBL at L = 0.35); 0.096 µA at tt;
L = 0.5 gives 1.57 µA, L = 1 0.15 µA, the standard pfet_01v8 at L = 0.35 12 pA. The NMOS halves leak
0.1 µA at fast_hot (the inward direction, which vmid's pull-up sources), so the inward cases pass.

Once VMID has risen, the CFIA loop needs OUT = VMID + 2(HS − VCLAMP_S), above VDD, so OUT stays at the
rail and keeps the leak on: the state holds until 2 R_f I_M falls below VDD − VMID.

**What could be changed, measured before choosing** (scratch .op of one CH2 PMOS half, 10 × 17 µm wide):
leak at fast_hot with V_SD = 0.99 V, and on-resistance at slow_cold with the source at 1.2 V and the gate
at 0 V.

| device | leak, fast_hot | R_on, slow_cold | leak × R_on |
|---|---|---|---|
| pfet_01v8_lvt, L = 0.35 (as drawn) | 19.2 µA | 46.5 Ω | 893 µA·Ω |
| pfet_01v8_lvt, L = 0.5 | 1.57 µA | 70.3 Ω | 110 |
| pfet_01v8_lvt, L = 0.75 | 0.33 µA | 108.6 Ω | 36 |
| pfet_01v8_lvt, L = 1 | 0.15 µA | 144.4 Ω | 22 |
| pfet_01v8, L = 0.15 | 0.77 µA | 70.3 Ω (469 Ω at 1.0 V) | 54 |

A longer lvt half at the same R_on cuts the leak 8–40 times, but it redraws CH2 with 2–3 times the width
and about five times the gate area, so five times the channel charge that steps OUT at every swap, and
the row cfia_switch_resistance is already at 0.029 % of its 0.03 % at slow_cold; the standard-V_t device
moves R_on by hundreds of ohms over OUT's range. So the drawn CFIA was left as it is and vmid was mended:
the leak is a DC current that the exported reference must be able to take.

**Fix (first attempt, taken): vmid's output stage sinks without a standing current.** The follower is now
a PMOS-lvt input pair with an NMOS mirror load and an NMOS common-source output MN (3 units of the mirror's
2/2) against a PMOS source MP of 5.3 / 4.7 / 6.2 µA (tt / slow_cold / fast_hot): MP sources the divider's 3–4 µA and 1 µA drawn, and MN's gate
rises with the loop's error, so it sinks what the loop asks: with the divider and 100 µA pushed in, VMID
stays within 0.76 / 0.81 / 0.89 % of VDD/2 at tt / slow_cold / fast_hot (scratch dc sweep of the vmid
bench's deck), and it passes 1 % at about 130 / 130 / 105 µA. The bias takes a quarter of IB by width
into a PMOS diode for the tail and MP; the narrow copy runs 1.07 / 0.94 / 1.24 µA, not 1.25. The loop's
unity gain is at 0.34–0.42 MHz with 57–59 dB at 10 Hz; the tail keeps 0.14 V at slow_cold against its
V_dsat of 0.085 V (scratch .op of the vmid bench's deck). Rows held (`signoff sim signoff/clamp.toml vmid`, schematic, tt /
slow_cold / fast_hot): vmid_accuracy 0.075 / 0.072 / 0.081 % (0.068 / 0.066 / 0.089 before), vmid_phase_margin
71.4 / 73.0 / 69.0° (69.6 / 72.0 / 67.4), vmid_supply 16.5 / 14.7 / 18.7 µA against 20 (15.6 / 14.2 /
17.2). A new row, vmid_sink, holds VMID with the divider and 50 µA pushed in: +0.47 / +0.52 / +0.47 %
against ±1 % (0.39–0.76 % at the eight crossings, `signoff sim crossings/crossings.toml vmid --corner
...`); a third above the 37 µA that CH2 leaks at fast_hot. The stage-1 gain is about 73 V/V there: O1 rises
0.33 V to carry 50 µA and VMID 4.5 mV (scratch .op at tt).

In the channel, every sat_* row is met (`signoff sim signoff/clamp.toml overload powerup_in`, merged
extraction; % of 20 nA, worst of both signs): the clamp step −0.20…+0.50 / +0.25…+0.31 / −0.34…+0.81 %,
the input overload −0.33…+0.32 / −0.26…+0.21 / −0.40…+0.38 %, power-up −0.33…+0.32 / −0.11…+0.08 /
−0.51…+0.54 % (tt / slow_cold / fast_hot), and at ff, 1.62 V, 85 °C −0.14…+0.40, −0.25…+0.19 and
−0.37…+0.35 %; VMID within 0.035 % of VDD/2 in every window. These figures are with the choppers held, and
most of each is the held gain, 0.6 % below the chopped one.

**The same cases chopped** (scratch decks, outside CI: the overload deck with PH toggling every 5 µs from
5 µs on, and the powerup_in deck with CLK_CHOP running at 200 kHz and read over 350–370 µs after RST_N's
release, after VALID, which rose 327.0 µs after it; fast_hot, merged extraction; in brackets, the same
decks on the earlier vmid): clamp step +0.17 % outward and +0.30 % inward (−50.4 %,
VMID +87.3 %, and +0.30 %), input overload −0.11 and +0.08 % (−16.4 %, +0.08 %), power-up −0.22 and
+0.24 % (−16.4 %, VMID +87.2 %, and +0.24 %). Chopped, a run took 334–348 s (overload deck) and 538–560 s
(power-up with the clock, whole channel) against about 20 s held, so CI runs them held.

Also run after the change: the offset, step, noise, power, powerup, clamp, inl, stab, ac, stepmem, cfia and
ocslope benches at the three corners (`signoff sim`, merged extraction; the model, interface and block
benches ran in the closing CI run only): every row of theirs that was met still is;
the residual offset's 3 sigma band at slow_cold moved from −4.22 … 3.71 to −4.08 … 3.57 pA (still pending),
at tt to −3.50 … 2.32 and at fast_hot to −3.50 … 0.66 pA; noise 3.86 / 3.32 / 4.90 pA unchanged; power
0.8705 mW.

The closing CI run (commit 2c09dfe, `.ci/run` on a clean clone) gave the same figures for every sat_*
row and every vmid row as the runs above, and the residual offset's bands above. The model's parameters
come from the hs_rf, hs_opamp and cfia benches, which hold no vmid; its figures (SFDR 82.6 / 67.3 /
59.4 dB, agreement 0.015 / 0.070 / 0.015 %) did not move. The drawn CFIA, its DRC, LVS and merged
extraction are unchanged.

Review of the change, afterwards: the m-fold units of the new vmid (tail, MN, MP) carried m without mult,
which draws √m too much mismatch for each (the kit notes); they now carry mult = m, as every drawn device
of the CFIA does. Without mismatch the vmid bench gives the same figures to five digits. The comments'
currents and gm were the design's round numbers (1.25 µA units, gm 35 µS, V_SD 0.2 V at slow_cold); they
now give the operating point measured above. The overload deck's second case ran an `op` that its
transient repeats; it was dropped.

