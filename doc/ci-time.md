# CI time

What CI runs (`.ci/run`, then the README's test command `make test`): the pytest tests, the CFIA's GDS
and its merged extraction (`make pex`), then `signoff run` of signoff/cfia.toml (DRC, LVS and extraction
of the drawn CFIA, its cfia bench at three corners, its layout fault) and of signoff/clamp.toml (every
bench at the corners and mismatch samples that its rows ask for, the logic bench, the flow and three
faults), the two side by side. CI aims at 30 minutes on 8 cores; its hard limit is 120.

## The closing run

CI run of commit 2c09dfe (`.ci/run` on a clean clone with an empty HOME, 23 December 2026, 8 cores):
**1849 s (30.8 minutes)** for the README's test command (1857 s for the whole script with its installs),
49 s over the aim of 30 minutes. signoff/cfia.toml took about 2.5 minutes beside the other configuration;
signoff/clamp.toml's spec check took 1646 s and its faults check 176 s after it. Verdicts: SIGNOFF PASS
for cfia, SIGNOFF OPEN for clamp (every row that failed is on the pending list).

Against the run of commit 0a584c2 (1768 s), this run added the benches overload and powerup_in (16 runs,
401 core-seconds, about 50 s of 8 cores) and vmid's new output stage; the decks that both runs share took
0.87 to 1.09 times as long here (clamp 441 against 509 core-seconds, offset 1,750 against 1,604, interface
6,714 against 6,574). On this machine CI's time varies by about a fifth between runs of the same code (the
run of commit 4eb8431 took 2121 s with the same benches as 0a584c2): 30 minutes is met in some runs and
missed in others, and this run missed it by 49 s.

A further run after the review, of commit 9d478e0 (vmid's m-fold units with mult = m, its comments, the
overload deck without a repeated operating point), took 1821 s (30.4 minutes) with the same verdicts; every
figure that the documents quote is the same at their precision (the residual offset's band at slow_cold
−4.0756 … 3.5667 pA against −4.0759 … 3.5668).

## Budget and measured core-seconds by bench

The budget was set before the work on the views, from about 5 s of CPU a chopper period for the analog
core and 20 for the whole channel, at the three corners with trtol=1. Measured: the closing CI run's
signoff/clamp.toml (commit 2c09dfe), each run's deck written to its log closed (for a command bench, its folder's first
to last file written), summed over its runs; runs were eight or more at once on 8 cores, so a figure is
wall time per run and slightly above its CPU time.

| bench | view | runs | budget (core-s) | measured (core-s) |
|---|---|---|---|---|
| offset | core | 90 | 3200 | 1750 |
| step | core | 30 | 2700 | 1190 |
| inl | core | 6 | 1650 | 834 |
| interface | chop_ctrl, chopdrv, switches | 90 | 1000 | 6714 |
| clamp | channel | 3 | 750 | 441 |
| model | core and blocks | 3 | 600 | 196 |
| cfia, powerup, stepmem, ocslope | | 16 | 1500 | 1010 |
| overload (choppers held) | core | 8 | 400 | 164 |
| powerup_in (CLK_CHOP held) | channel | 8 | 400 | 237 |
| the rest (ac, chopdrv, flow, hs, hsrf, logic, noise, power, stab, startup, vmid) | | 27 | 700 | 382 |
| in all | | 281 | 12,700 | 12,918 |

## Seconds per chopper period

From one-bench runs at tt with no mismatch (`signoff sim signoff/clamp.toml BENCH --corner tt --samples
0 -j 8`, 23 December 2026, eight runs at once): each run's time over the chopper periods (10 us) it
simulates, the deck's reading of the kit and its operating points included.

| deck | view | periods a run | s a run | s a period |
|---|---|---|---|---|
| offset (two runs of 3.5 periods: 50 % and 45 % clock) | core | 7.0 | 17 | 2.4 |
| step (17.5 periods) | core | 17.5 | 33 | 1.9 |
| inl (a 55-period staircase) | core | 55.2 | 113 | 2.0 |
| clamp (2 levels x 6.2 periods) | channel | 12.4 | 118 | 9.5 |
| power (6.2 periods) | channel | 6.2 | 78 | 12.6 |
| interface (the 185 us sequence: 18.5 periods, device bypass) | chop_ctrl and chopdrv, switches as load | 18.5 | 68 | 3.7 |

The two decks of the rows sat_* hold the choppers; the same decks chopping were run once each at fast_hot
for the design notes ("The channel stuck after a saturating outward current"). Their times, at fast_hot,
eight runs at once (`signoff sim signoff/clamp.toml overload powerup_in --corner fast_hot`, and the chopped
scratch copies by `signoff sim` of a scratch configuration, four runs at once):

| deck | view | periods a run | s a run | s a period |
|---|---|---|---|---|
| overload, choppers held (1.42 ms and 170 us) | core | 159 | 20 | 0.13 |
| overload, chopping | core | 159 | 334–348 | 2.1–2.2 |
| powerup_in, CLK_CHOP held (360 us) | channel | 36 | 20 | 0.56 |
| powerup_in, CLK_CHOP running (390 us) | channel | 39 | 538–560 | 13.8–14.4 |

The analog core runs a period in about a fifth of the whole channel's time: chop_ctrl's 592 transistors
switch at every CLK_CHOP edge. Before this work the offset, step and inl decks ran the whole channel with
Magic's flat extraction of the CFIA, 11-13 s a period (CI run of commit a16f7bc, 46,353 core-seconds for
the clamp configuration's spec check, 115.5 minutes of wall time in all).

## What was shortened, and what was not

The counts of samples, corners and rows are the specification's and the project's, and were not cut.
What changed: the CFIA as its merged extraction (parallel fingers as one instance; about 20 to 13.5 s of
CPU a chopper period for the whole channel at tt, the design review's figure); the statistical and
small-signal benches on the analog core; the interface bench on chop_ctrl and chopdrv with the switches
as load, its sequence 160 us long and its devices bypassed when still (design notes, the interface
bench, entries 11 and 12); the model bench's runs on the analog core; and rig_core's held PH, which no
longer sets a breakpoint every 5 us (stepmem 325 s to 28 s a run at tt; design notes, "Simulation views",
entry 5).
