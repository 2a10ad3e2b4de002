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

## Second attempt: a 9 ps detector step with the tank scaled for it, shorter runs

We ran the fit alone (`tclsh model/fit_run.tcl DIR RESULT`, `fit::jobs` 2) at each corner on 2026-12-21, on the cell netlists and headers of that day's loop bench runs, before and after the change below, and read each deck's processor time from its `.time` file and its iterations from its log.

Where the baseline's time went (processor seconds, transient iterations):

| deck | tt | slow | fast |
|---|---|---|---|
| walk, search, window (detector, 9 periods each at 6 ps) | 79 + 76 + 82 (28.2k + 27.9k + 28.1k it) | 72 + 80 + 75 | 80 + 76 + 74 |
| held band (7 levels and 3 mode levels at 2 ps) | 53 (25.1k) | 46 | 48 |
| end bands 0 and 15 (4 levels at 3 ps) | 34 (14.6k) | 29 | 33 |
| dead-zone walks acq and lock | 46 (17.1k) | 50 | 48 |
| receiver | 7 (8.6k) | 8 | 8 |
| fit, `/usr/bin/time` of fit_run | 382 | 363 | 371 |

The detector runs take 62 % and the oscillator runs 23 %. A detector run spends 8230 steps on 48.6 ns, so the 6 ps step limit sets its cost almost everywhere.

| Change | Effect |
|---|---|
| Detector step limit 6 ps to 9 ps, with the tank's L and C scaled by (x / tan x) (tan x0 / x0), x = pi f h at 9 ps and x0 at 6 ps | The trapezoidal rule answers a sine at f as the circuit would at tan(pi f h) / (pi h); unscaled, 9 ps cut A by 0.81 % at tt (held zero +0.02 ps). Scaled, the tank answers as at 6 ps: A -0.04 to -0.12 %, held zero +0.04 to +0.11 ps, g_m +0.02 to +0.09 %. 5281 steps in place of 8230 |
| Detector runs end 5.3 ns after the last reference edge, not 7.5 ns | the last record reads the comparators 4.5 ns after its pulse, 4.95 ns after the edge at tt |
| Dead-zone walks start their clocks at 4 ns, not 10 ns | zones and pump current the same to 1e-9; 5 % fewer steps |

Tried and not kept: 12 ps with the tank scaled (to 6 ps or to no warp at all) moved the held zero by 0.23 to 0.24 ps (tt), over 0.2 ps; 10 ps scaled moved it 0.15 ps. Fewer search settling periods: the replica's peak follower (xgm.vpk) still creeps 0.75 mV between the third and fifth period at tt and follows the code's load after, so no initial condition from another run sets it to 0.02 mV; at three periods the first decision (code 16) would be read 0.16 mV from settled, with about 0.5 mV of margin at tt, not kept for the risk to the trim code. Fewer held points or other held-band timing: K_VCO at lock moves about 0.2 % a mV of the lock voltage (dK/dv near 550 MHz/V^2 at tt), so the held band's frequencies must stay within about 2 MHz; a 3 ps step shifts them 4 MHz (trapezoidal warp) and unequal steps between levels change the creep's lag at the window edges.

Processor seconds of the fit (fit_run under `/usr/bin/time`, and `cpu_s`):

| corner | before | after | detector iterations before / after | all iterations before / after |
|---|---|---|---|---|
| tt | 382 (cpu_s 380) | 291 (cpu_s 289) | 84.2k / 58.5k | 149.5k / 123.3k |
| slow | 363 (cpu_s 361) | 252 (cpu_s 251) | 81.5k / 58.0k | 145.0k / 121.0k |
| fast | 371 (cpu_s 369) | 261 (cpu_s 260) | 85.5k / 57.7k | 151.8k / 123.5k |

The processor time per iteration changed with the machine's load between the runs (walk at slow 2.67 ms an iteration before, 2.41 after), so the iterations are the fairer measure: 17 to 19 % fewer over the fit, 29 to 33 % fewer in the detector runs. The fit stays over its 3 minutes. At the same load the after runs would take about 300 to 320 s; what is left: detector runs 58k iterations (about 140 to 160 s), held band 25k (40 to 53 s), end bands 14k (25 to 34 s), dead-zone walks 16k (31 to 45 s), receiver 9k (6 to 8 s). Reaching 3 minutes needs the three detector runs made into fewer (the window run needs the search's held voltage to place its samples, and the search needs the walk's zero, so they cannot share a run as they stand; a window placed from an estimate shifts every sample alike, which the mean of the two sides cancels, but at tt the +0.17 V sample is 9 mV inside the comparator's flip), or a held band read at fewer or shorter levels with the creep's lag kept equal.
