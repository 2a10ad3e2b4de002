# pfd_cp bench: over its processor budget

The architecture gives the pfd_cp bench 4 processor minutes a corner. In the local CI run on commit be68332
it read 5.5 to 6.3 minutes of ngspice's elapsed time. Its `cpu_s` now comes from ngspice's own ticks, and a
run without them fails.

## Where the time goes

A hand run at tt (schematic, five to six other simulations on the 8 cores) of the bench with its dead-zone
and pump runs started 4 ns in, in place of 10 ns, and the fine zone runs at 20 ps steps, printed the
processor time after each analysis:

| Part | Runs | Processor time |
|---|---|---|
| coarse zone ramps, D_acq and D_lock | 2 | 58 s |
| fine zone runs and the runs 20 ps inside and outside | 8 | 75 s |
| pump current, three levels and fll_en low | 4 | 50 s |
| window comparators | 1 | 31 s |
| slip flags | 4 | about 100 s (32 s for the first) |

The same bench under signoff read `cpu_s = 283.8` (4.7 minutes), with every row met at tt.

## Attempts

| Attempt | Change | cpu_s at tt | Result |
|---|---|---|---|
| 0 | as in CI, run on a copy with the planted vc_low fault (which changes only the window comparators) | 390.2 s | the fault caught by pfd_window_sense (2 cases) |
| 1 | dead-zone and pump runs from 4 ns, fine zone runs at 20 ps steps | 283.8 s | all nine rows met at tt, the zones within 1.5 ps of attempt 0; then run at every corner and kept (below) |
| 2 | as 1, fine zone runs at 40 ps, pump runs at 100 ps and half a cycle shorter | 281.8 s | no saving, since the step control sets the steps at the pulse edges; D_acq moved from 73.0 to 80.8 ps and the pump spread from 8.9 to 14.1 %, so it was dropped |

Every run was `signoff sim signoff/azorel.toml pfd_cp --corner tt`, attempts 1 and 2 on the working tree
after commit da976a8 and attempt 0 on commit 2cc3697's bench. The bench is as it was, apart from `cpu_s`.
Attempt 1 was then run at every corner (`signoff sim signoff/azorel.toml pfd_cp --corner tt,slow,fast`,
three at once at a machine load of about 6) and is in the bench: every row met at every corner, with
`cpu_s` 274.0 at tt, 275.6 at slow and 283.3 at fast, D_acq/D_lock 73.0/327.8, 101.1/430.0 and
57.4/250.4 ps, and the zone gap 189.7 ps at fast. At 4.6 to 4.7 minutes it is still over the 4-minute
budget at this load.

The time lies in the edges, so the way left is fewer cycles. The coarse ramps cross the whole ±220 and
±600 ps although only the cycles next to each onset decide it. Two walks outward from zero, each stopped
one cycle past its onset, would roughly halve them. The slip runs must keep their approach of 30 and 15
cycles, because that range is where a wrong flag would show.
