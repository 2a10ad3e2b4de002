# The fit took four times its processor budget

The fit (`model/fit.tcl`) runs six times in CI, at three corners in the model bench and three in the loop bench, and three more times in the model-row fault, so its budget is 3 processor minutes a corner. In a model bench run at tt on commit 49aed4f (`signoff sim signoff/azorel.toml model --corner tt`, schematic) its ngspice processes took 643 processor seconds, read from /proc for each process, and the bench 1051 (the bench printed `cpu_s = 1085.3`, the sum of ngspice's analysis times, which are elapsed times here). The detector runs took 530 of the 643: 52 periods of the transistor detector at a 3 ps step (walk 13, coarse trim 14, window 17, fine trim 8), each after five settling periods.

## Causes

- Five settling periods a run, because the sampling edge drifted 12 to 14 ps over the first periods. The drift came from the reference receiver's 15 ns coupling, not from the sampler: the held voltage followed the phase of the drifting edge.
- The trim code was found by a coarse walk of nine codes and a fine walk of up to three, each its own run with its own settling.
- Twelve window phases, and a 3 ps step where 6 ps gives the same figures.
- Oscillator ramps at a 2 ps step on three bands.

## Fix

| Change | Effect at tt |
|---|---|
| The detector runs start the receiver's input where a run of the pulser alone leaves it 1 to 2 ns before an edge, with the reference low until its first edge | edge drift 14 ps to 0.2 ps; one settling period for the walk |
| Trim code by the controller's 5-step search, driven by a behavioural search on the wcode nodes, after four periods for the replica's peak follower | 5 periods in place of 12, one run in place of two |
| Window read at eight phases after the search, in the same run | one run fewer |
| 6 ps step limit for the detector runs | A, g_m, held zero and trim inputs within 0.4 %, 0.02 ps and 0.01 mV of 3 ps; the same trim code |
| Oscillator: end bands at four held points (3 ps step), the band in use at seven (2 ps) | K_VCO from held points, as the architecture asks |
| Dead-zone walks at 15 and 30 ps a period, 50 ps step limit | D_acq 0.4 ps, D_lock 8 ps and the pump current 3 % from the finer walks |

The search was first run after two settling periods at the held zero. At its first decision the replica's charge difference was still 0.7 mV (about three codes) from settled, so it read low at code 16 and ended at 17, where the walk of every code had given 12. A run with five settling periods showed the difference 0.18 mV from settled in the fourth period and 0.02 mV in the fifth, so the search now decides first in the fifth. It gives 12 at 3 ps and at 6 ps alike.

In the model bench runs on commits bff9479 to 3cf2284 the fit took 275 to 343 processor seconds a corner and the bench 609 to 697 (`model/README.md`). Processor time per iteration changed by a factor of two over the day with the load from other runs on the machine (1.4 to 2.9 ms an iteration for the same kind of deck), so the same decks read between 275 and 366 processor seconds. The fit is still over its 3 minutes, and the bench over its 10, at the load of these runs.
