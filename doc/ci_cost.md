# CI cost

CI (.ci/run) builds everything from a clean clone, runs pytest and then `signoff run` on signoff/gopstimbias.toml and signoff/reference.toml. It must finish within 25 minutes of wall time on 8 cores and 120 minutes of CPU time, so that a 2-core machine still lands it within CI's 120-minute limit. Before the current core is drawn and the four sites are added, the target is at most 100 CPU-minutes, which leaves room for both.

## Cost by bench

BENCH_TABLE

## Clean-clone CI runs

Each run is `/usr/bin/time -v bash .ci/run` on a fresh clone with CI=true and an empty HOME, on an 8-core machine. CPU time is user plus system.

HISTORY_TABLE

The same benches have cost from 113 to 139 CPU-minutes on different days (f99e1e7, 253c8f8, 918d7dd and 46fd58c differ only in records and the adaptor's wire loads), so the machine's speed alone moves the figure by about a fifth. A budget met by less than that margin is not met reliably.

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

What did make the trip bench cheaper is in the design: the search by halving in place of a 0.4% ramp a cycle (100 s to about 40 s a run), six decisions in place of seven, and one wake-up serving the code-10 and code-0 searches (below).
