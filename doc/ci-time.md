# CI time

What CI runs: `make test`, that is the pytest tests (under a second), `make layout` (the CFIA's GDS, a
few seconds), then `signoff run` of signoff/cfia.toml (DRC, LVS and extraction of the drawn CFIA, its
cfia bench at three corners, its layout fault) and of signoff/clamp.toml, whole, which simulates every
bench at the corners its rows ask for with the CFIA extracted. The channel's transients are the cost:
each chopper period (10 us) of the whole channel on transistors.

CI's wall time with chop_ctrl, the model and the logic, CI run of commit a16f7bc (`.ci/run` on a clean
clone with an empty HOME, started 16:46 on 22 December 2026, 8 cores; for its first 19 minutes `make
plots` ran beside it at the lowest priority): **6928 s (115.5 minutes)**, of which signoff/cfia.toml about 9 minutes, signoff/clamp.toml's spec check 5834 s and its faults check 830 s (the R_d fault's three model runs most of it). Its verdict was SIGNOFF FAIL: the residual offset at fast_hot (one sample, now on the pending list) and the R_d fault, which signoff could not count as caught because the SFDR row already fails at fast_hot without it. Core time of its clamp spec check by bench
(each run's deck written to its last file written, summed), the whole of it (the model bench's block runs write into folders of their own, which this count misses: its figure is low):

| bench | runs | core-seconds |
|---|---|---|
| offset | 90 | 17371 |
| step | 30 | 13151 |
| inl | 6 | 9822 |
| model | 3 | 1710 |
| noise | 3 | 916 |
| powerup | 3 | 857 |
| clamp | 3 | 661 |
| cfia | 3 | 657 |
| stepmem | 3 | 426 |
| stab | 3 | 223 |
| ocslope | 1 | 185 |
| power | 1 | 137 |
| chopdrv | 3 | 66 |
| flow | 1 | 60 |
| ac | 3 | 57 |
| logic | 1 | 30 |
| hs | 3 | 16 |
| startup | 3 | 6 |
| vmid | 3 | 1 |
| hsrf | 3 | 1 |
| in all | | 46353 (about 97 minutes of 8 cores) |

Against the run of commit 614dcb6 below: inl 9,822 core-seconds against 3,874, offset 17,371 against
8,577, step 13,151 against 7,016. chop_ctrl's 657 transistors switch at every CLK_CHOP edge, and the
channel's decks take about 1.5 to 2.5 times as long a chopper period (the clamp deck at tt: 266 s against
183 s; design notes, chopper control logic, entry 3). CI's time here is 120 minutes a run: with the R_d
fault's three reruns of the model bench (about 15 minutes of wall time after the spec check) the run would
pass it, so that fault runs with `signoff run --release` only.

The run of commit 614dcb6, before chop_ctrl:

CI's wall time, CI run of commit 614dcb6 (`.ci/run` on a clean clone with an empty HOME, 22 December
2026, 8 cores): **3514 s (58.6 minutes)**, of which signoff/cfia.toml took about 8 minutes (its spec
check 431 s) and signoff/clamp.toml's spec check 3068 s. CI aims at 30 minutes: this misses it.

## Seconds per chopper period of the channel's decks

From that CI run, eight runs side by side: each run's wall time (its deck written to its log closed)
divided by the chopper periods it simulates, the mean over the runs of each corner. It includes the
operating points and ngspice's re-reading of the deck at each alterparam, so it is an upper bound on
the transient alone. The column "before" is the same figure from the sign-off run of 21 December 2026,
all schematic.

| deck | periods a run | tt | slow_cold | fast_hot | before (tt) |
|---|---|---|---|---|---|
| clamp (2 levels x 6.2 periods) | 12.4 | 14.8 s | 13.2 s | 11.7 s | 1.58 s |
| power (6.2 periods) | 6.2 | 16.3 s | - | - | 1.93 s |
| inl (a 55-period staircase) | 55.2 | 12.4 s | 11.5 s | 11.2 s | 2.02 s |
| step (18.2 periods) | 18.2 | 13.2 s | 12.5 s | 12.8 s | 2.06 s |
| offset (2 x 4.2 periods, 2 operating points) | 8.4 | 11.8 s | 11.7 s | 10.5 s | 2.45 s |

## Core time by bench (that CI run)

| bench | runs | core-seconds |
|---|---|---|
| offset (30 samples x 3 corners) | 90 | 8577 |
| step (10 samples x 3 corners) | 30 | 7016 |
| inl (2 V_clamp x 3 corners) | 6 | 3874 |
| cfia (3 corners) | 3 | 1191 |
| powerup (3 corners; a 10 us and a 1 ms ramp, chopping held) | 3 | 655 |
| clamp (3 corners) | 3 | 492 |
| stepmem (3 corners, chopping held) | 3 | 291 |
| noise (3 corners) | 3 | 260 |
| stab, ocslope, chopdrv, power, ac, hs, startup, hsrf, vmid | 23 | 557 |
| in all | | 22,913 (382 core-minutes: 47.7 minutes of wall time on 8 cores) |

## Why, and what would bring it down

The channel's decks are five to six times slower a chopper period than on 21 December, and the cause is
the extracted CFIA. Written as drawn, cells/cfia.spice has 99 elements, each MOSFET one instance with
m = mult = its fingers, which ngspice evaluates once; the extraction has 523 transistors (each finger its
own, with its own mismatch draw) and 653 capacitors, several times the device evaluations of all the other
blocks together.

The counts of samples are the specification's (30 for the offset, 10 for the clamp step) and were not
cut, nor were the benches shortened. What would bring CI back toward 30 minutes, none of it done:
- fewer, wider fingers in the drawing where the rules allow (a p-diffusion within 15 um of its n-tap
  allows fingers up to about 28 um with taps at both ends; the tails are 36 fingers of 22.22 um each);
- a netlist of the project's own for signoff's `extracted` key, holding each matched group's fingers in
  one instance with Magic's capacitance, if its mismatch can be kept per finger;
- a shorter offset bench (8.4 periods a run; DR-12 allows 20, so it is already short).

A 2-core machine would take about 3 hours 15 minutes.
