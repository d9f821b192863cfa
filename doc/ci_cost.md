# CI cost

CI (.ci/run) builds everything from a clean clone, runs pytest and then `signoff run` on signoff/gopstimbias.toml and signoff/reference.toml. It must finish within 25 minutes of wall time on 8 cores and 120 minutes of CPU time, so that a 2-core machine still lands it within CI's 120-minute limit. Before the current core is drawn and the four sites are added, the target is at most 100 CPU-minutes, which leaves room for both.

## Cost by bench

Before is the clean-clone CI run of 2dcb9dc made here with up to three other simulations on the machine (30 min 1 s of wall time, 153.9 CPU-minutes), after the clean-clone CI run of 87f863d on an otherwise idle machine (23 min 54 s, 143.9 CPU-minutes). The figures come from sampling /proc every 0.5 s during each run and adding up, for every process that ran in the clone, its user and system time, grouped by the run folder that signoff gave it. The sampler is a script outside the project, and it saw 99% of each run's CPU time. A run's CPU time depends on what else the machine is doing, so the shares compare better than the minutes.

| bench | runs before | CPU-minutes before | share before (%) | runs after | CPU-minutes after | share after (%) |
|---|---|---|---|---|---|---|
| trip | 83 | 70.1 | 46.1 | 43 | 65.1 | 45.7 |
| macro | 3 | 30.6 | 20.1 | 3 | 27.8 | 19.5 |
| the four planted faults | 4 | 11.4 | 7.5 | 4 | 11.6 | 8.2 |
| model | 3 | 9.3 | 6.1 | 3 | 7.9 | 5.6 |
| drift | 3 | 6.7 | 4.4 | 3 | 6.3 | 4.4 |
| vddl | 3 | 5.7 | 3.8 | 3 | 5.3 | 3.7 |
| compliance | 3 | 2.9 | 1.9 | 3 | 2.6 | 1.8 |
| guard | 3 | 2.3 | 1.5 | 3 | 2.6 | 1.8 |
| supply_step | 3 | 2.1 | 1.4 | 3 | 2.5 | 1.8 |
| stress | 1 | 2.0 | 1.3 | 1 | 2.2 | 1.6 |
| wakeup | 3 | 2.0 | 1.3 | 3 | 1.9 | 1.3 |
| startup | 3 | 1.7 | 1.1 | 3 | 1.6 | 1.1 |
| output | 3 | 1.5 | 1.0 | 3 | 1.4 | 1.0 |
| build and pytest | 1 | 1.1 | 0.7 | 1 | 0.9 | 0.6 |
| powerdown | 3 | 1.0 | 0.6 | 3 | 1.2 | 0.8 |
| flow | 1 | 0.9 | 0.6 | 1 | 0.6 | 0.4 |
| reference (signoff/reference.toml) | 3 | 0.4 | 0.2 | 3 | 0.3 | 0.2 |
| reference DRC, LVS and extraction | 2 | 0.3 | 0.2 | 2 | 0.3 | 0.2 |
| loop | 3 | 0.2 | 0.1 | 3 | 0.2 | 0.2 |
| sampled total |  | 152.3 | 100 |  | 142.5 | 100 |

The trip bench's 43 runs took 65.1 CPU-minutes against 70.1 for its 83 runs before, 1.51 minutes a run against 0.85, and its share of the run hardly moved (45.7 against 46.1%). The macro bench and the faults, which rerun their rows at every corner, come next.

## Clean-clone CI runs

Each run is `/usr/bin/time -v bash .ci/run` on a fresh clone with CI=true and an empty HOME, on an 8-core machine. CPU time is user plus system.

| commit | wall | CPU-minutes | machine and change |
|---|---|---|---|
| 93e24c6 | | 84 | before the guard and the 16:128 reference |
| 177f29c | 14 min 32 s | 97.9 | |
| d989e78 | 18 min 16 s | 127.6 | the same benches as 177f29c on a slower day |
| ed51dc4 | | 120.0 | 16:128 reference, guard and gated flag |
| 253c8f8 | | 135.8 | same benches |
| f99e1e7 | 21 min 56 s | 139.2 | same benches |
| 918d7dd | 18 min 6 s | 113.1 | adaptor tail wire loads |
| 46fd58c | 20 min 27 s | 126.9 | same benches as 918d7dd |
| 2dcb9dc | 19 min 43 s | 122.2 | idle machine; a run outside the project, reported with its figures |
| 2dcb9dc | 27 min 5 s | 134.8 | run here, other simulations on the machine |
| 2dcb9dc | 37 min 17 s | 151.2 | run here at nice 5, other simulations on the machine |
| 2dcb9dc | 30 min 1 s | 153.9 | run here, up to three other simulations on the machine |
| fd3ad82 | 25 min 32 s | 154.5 | re-centred reference, not landed; idle machine |
| 87f863d | 23 min 54 s | 143.9 | trip bench with both codes in one wake-up; idle machine |
| 15655e9 | 25 min 9 s | 149.3 | the records of 87f863d only; idle machine |
| 981fe15 | 28 min 30 s | 168.7 | stress bench at every time point; idle machine, each trip run about 124 s against about 90 s for 87f863d |
| 545c2e6 | 23 min 24 s | 141.3 | the benches of 981fe15; idle machine |

The same benches have cost from 113 to 139 CPU-minutes on different days (f99e1e7, 253c8f8, 918d7dd and 46fd58c differ only in records and the adaptor's wire loads), so the machine's speed alone moves the figure by about a fifth. A budget met by less than that margin is not met reliably.

The stress bench at fast took 155 CPU-seconds as it was in 87f863d and 154 with every time point written (981fe15), run side by side on an idle machine, so the 981fe15 run's 168.7 minutes is the machine's speed as well.

## Cheaper trip runs that were tried

Each was tried on copies of saved trip decks or in screening runs of the trip bench outside CI (schematic with the reference extracted). None is in the design.

| change | saving | why it was not taken |
|---|---|---|
| relative tolerance 1e-3 | a run from 40 to 26 s | stopped 6 of 8 code-0 seeds with 'timestep too small' and moved seed 4's trip from 91.46 to 92.84% |
| relative tolerance 3e-4 | 21 to 22% of the iterations, figures within 0.003% | stopped 9 of 40 typ runs, four at decisions and five in the supply ramp |
| truncation tolerance 30 (trtol) | a typ run from 34 to 25 s, trip within 0.003% | stopped 3 of 8 code-0 seeds at node pd |
| trtol=14 | | stopped a typ run at its start |
| absolute current tolerance 1e-11 A | | stopped slow seed 16 at 16.5 us, which runs with 1e-13 A |
| chgtol=1e-13 with Sparse | | stopped fast seed 2 at 15.5 us |
| Sparse in place of KLU | none at typ, 13% more at fast | its factorisation took 55 of 75 s for the first 9 us at slow, about 6 minutes a run |
| the search's edges merged onto the clock's, VDDL ramped with VDDA | 0.4% of the iterations | the ramp brought a new stop at 0.4975 us (typ seed 11) |
| a start from an operating point, with nodesets on 811 nodes | the wake-up, about 30% of a run | gmin stepping failed at typ, at slow and on two typ seeds after up to 213 s |
| a slower load servo | nothing | the comparator's edges and decisions set the steps |

What did make the trip bench cheaper is in the design: the search by halving in place of a 0.4% ramp a cycle (100 s to about 40 s a run) and six decisions in place of seven.

## One wake-up for both codes

The trip bench searches code 10 and then, after phase A ends and the code changes to 0, code 0 in the same run, so the trip rows of both codes come from 41 runs at typ (40 seeds and the nominal) and the bench runs 43 times in all in place of 83. Each seed's code-10 trip stayed within 0.003% of the one-search bench's figure, or moved by one bracket (0.25%) where a decision sat on the trip itself (4 of 40 seeds at code 10, 1 of 40 at code 0), and the spread of the code-10 current read 0.9437% against 0.9432%.

It saves almost no CPU. The solver iterations of the nominal run at typ (ngspice's `rusage`, which does not depend on the machine's load) are below.

| part of the run | iterations |
|---|---|
| one-search run of 2dcb9dc, whole | 13,696 |
| two-search run, whole | 26,846 |
| wake-up and pre-roll, now run once | 2,760 |
| phase end, code change, phase start and settling | 3,111 |
| the fourteen comparator cycles (two clearing decisions and twelve of the search) | about 16,900 |

The comparator's cycles, not the wake-up, set the cost, so one two-search run costs as much as two one-search runs. These variants of the two-search run at typ were measured and not taken:

| variant | iterations | against the design | why not taken |
|---|---|---|---|
| trapezoidal integration in the trip deck | 22,106 | -17.7% | trapezoidal integration stopped 1 or 2 of 40 seeds at slow and fast in earlier screens; it needs a screen over every seed at every corner first |
| no clearing decision before the code-0 search | 25,554 | -4.8% | it drops the check that the comparator clears at full code-0 current |
| code changed with phase A on | about -1,850 | -6.9% | the chip changes the code only with no phase on |
| comparator clock edges of 20 ns in place of 5 ns | 29,320 | +9.2% | dearer |

Leaving the extracted reference's 52 HBT and 4 resistor dummies (every terminal on vss) out of the simulated netlist cut the drift bench at typ from 131.6 to 105.6 CPU-seconds and the wake-up bench from 32.6 to 32.2 s. It also draws every mismatch seed afresh, since each device takes its draw in netlist order. On the re-centred reference that moved the spread of the code-10 current over the 40 seeds from 0.909 to 1.010% against its 1% row (doc/failures.md), and the signed-off design's 0.943% has no more margin. The netlist keeps its dummies until the spread has room.
