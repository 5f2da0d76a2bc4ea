# Simulator tolerance

The whole-macro benches spend nearly all of their time evaluating the PSP devices of the extracted
macro (4172 devices), so the simulator's tolerance sets the length of CI. Every bench runs with
gear integration, reltol 1e-4 and the KLU solver, the shared options of signoff/parts/benches.toml,
unless its deck carries an `.options` line of its own. A deck may carry one only where a comparison
at all five corners shows that every figure the bench prints stays within the tolerance below of
its value at the shared options.

| figure | may move by |
|---|---|
| error counts, bit counts, hold checks, planned flips and missed access times | nothing |
| wordline distance from VDD with TM_NOASSIST | 0.5 mV |
| every other time, level, split, current and ratio | 1 % of its value |

## Settings in use

| bench | options | evidence |
|---|---|---|
| array (two halves, whole extracted macro) | reltol 2.5e-4 | every figure within its tolerance at the five corners; the largest change is the bitline split at ss_cold, 0.92 % |
| wordline, power, model's transistor read | shared | the wordline bench at reltol 2e-4 and the power bench at reltol 5e-4 moved figures beyond the tolerance (below); the model's read was not tried |
| core-only bench (signoff/core.toml) | reltol 3e-5 | the hold dip was not settled at 1e-4 (doc/failures.md) |
| sa | shared | a tmax of 20 ps moved the kickback figure by 1.2 % at tt in one sample, so the bench keeps a step of 10 ps |
| snm | shared, with a tmax of 100 ps and 12 mV sweep steps | every figure within 0.14 % of 10 ps and 2 mV over 10 samples at each of the five corners |

## Array bench

The array bench compares the same two decks at reltol 2.5e-4 and at the shared 1e-4, at the five
corners. Both settings judged every one of 512 pattern bits, 32 pre-read bits and 544 DOUT hold
checks with no error, and planned 512 flips.

| corner | access at 1e-4 | access at 2.5e-4 | change | split at 1e-4 | split at 2.5e-4 | change |
|---|---|---|---|---|---|---|
| tt | 2.58884 ns | 2.59909 ns | 0.40 % | 1084.15 mV | 1083.67 mV | 0.04 % |
| ss_cold | 3.58163 ns | 3.59004 ns | 0.23 % | 695.203 mV | 701.631 mV | 0.92 % |
| ff_hot | 2.15046 ns | 2.15606 ns | 0.26 % | 1209.52 mV | 1204.20 mV | 0.44 % |
| sf_cold | 2.96423 ns | 2.97297 ns | 0.29 % | 804.554 mV | 810.948 mV | 0.79 % |
| fs_hot | 2.45686 ns | 2.46556 ns | 0.35 % | 1210.64 mV | 1205.11 mV | 0.46 % |

At reltol 5e-4 the split moved 1.78 % at ss_cold (707.603 mV) and 1.61 % at sf_cold (817.529 mV),
outside the tolerance, although every bit still read right. The bench therefore runs at 2.5e-4.

## Benches that keep the shared options

The wordline bench at reltol 2e-4 moved the hold dip by 2.9 % at tt (69.86 to 67.83 mV) and by
4.6 % at ss_cold, and the distance from VDD with TM_NOASSIST by 0.51 mV at tt. Its other three
corners were stopped once the first two had failed. The power bench at reltol 5e-4 moved the
average current by 1.3 % at ff_hot (112.823 to 111.352 uA), and at ss_cold and sf_cold its transient
stopped with a time step too small, as gear at reltol 1e-3 did on the array (doc/failures.md).

## Runs

The comparisons above come from one `signoff sim` over signoff/runs/tolerance.toml with three
trial benches added (the array at 5e-4, the wordline at 2e-4, the power bench at 5e-4), started
2026-12-25 04:33 UTC on the working tree that became commit a59c502. The array decks simulated are
those of that commit. The trial power and wordline decks differed from the committed ones by their
`.options` line and, for the wordline, by the measures added since, which leave the transient
alone. The snm figures compare the committed snm deck, run at 06:00 UTC with `--samples 10`, with its
finer copy, run at 04:33 UTC with the same ten samples a corner.

`make tolerance` repeats the comparison for the array and snm benches at the five corners, and
reruns the core-only bench at reltol 1e-5. It takes about 90 minutes on 8 cores and fails when a
figure is outside its tolerance. `TOLERANCE_CORNERS=tt` runs it at one corner.

## Core-only bench

The core-only bench runs at reltol 3e-5, because its hold dip moved 3 % from 1e-4 to 1e-5. `make
tolerance` on the tree of commit a20339b reran it at 1e-5 at tt, and alpha moved 0.00 %, the dip
1.10 % and the access time 0.08 %.
