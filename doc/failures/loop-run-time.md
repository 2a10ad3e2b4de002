# Loop: the bench takes more processor time than its budget

The loop bench runs the fit, the open-loop probes, the ten-cycle pair and the settling run at every corner,
and at tt the whole transistor deck as well. The budget is the whole deck alone at tt and at most 25
processor minutes for the rest, and at most 35 minutes a corner at slow and fast. The bench now reads the
processor time of every ngspice run it starts from `/usr/bin/time`, and that of the fit's and the model's
runs from its own reaped children, and prints `cpu_minutes` (every run) and, at tt, `whole_cpu_minutes`.

## Processes at once

Every run waits for a free slot, with the fit counted as its two parallel runs.

| Corner | Slots | What runs together |
|---|---|---|
| tt | 4 | the fit (2), the detector walk and the first probe; then the second probe beside the model's length run and the settling probe; then the settling run, the whole deck and the pair (2) |
| slow, fast | 3 | the fit (2) alone until it gives the band; then the rest of the fit beside the first probe; then the second probe beside the model's length run and the settling probe; then the settling run and the pair (2) |
| slow, fast with `LOOP_WHOLE_DECK=1` | 4 | as above, with the whole deck beside the settling run and the pair |

## What was changed

- The whole deck starts as soon as the probes and the detector walk are done, and runs 45 cycles from a
  25 ps step instead of 68. A 10 ps step over 40 cycles kept the lock rule but not the model's row
  (`loop-model-settling.md`).
- The settling run's length comes from the model's own phase-step response at the corner: the first length
  whose last 20 cycles spread under 1 ps, and 5 cycles more, at most 70. At tt that gave 51 cycles, and the
  run's last 20 spread 0.47 ps.
- Every run closes the loop at the third reference edge instead of the fifth, and the probes after the
  first run 18 ns instead of 24 ns.
- A deck whose start (top level, control voltage, settled tank common mode and receiver voltage) has
  converged once takes no further operating-point trial.

## Figures

Loop bench at tt on 2026-12-21 (`signoff sim signoff/azorel.toml loop --corner tt`, schematic), the bench
of commit 436caa7 except the whole deck, which was placed at 10 ps for 40 cycles. The load on the machine
was 6 to 12 on 8 cores.

| Part | Processor minutes |
|---|---|
| fit (`model/fit_run.tcl`) | 12.46 |
| probes: first (60 ns) 7.46, second (18 ns) 2.36, detector walk 2.67 | 12.49 |
| operating-point trials | 4.15 |
| ten-cycle pair, two runs | 18.70 |
| settling run, 51 cycles, and its probe | 28.51 |
| model's phase-step runs | 1.43 |
| whole deck, 40 cycles | 29.35 |
| all (`cpu_minutes`) | 107.09 |

The whole deck was launched 13.9 minutes into the bench and ended 44.0 minutes in, against the 35 aimed at.
The first probe alone took 11 minutes of wall time under that load. The deck as the bench now
writes it, 25 ps over 45 cycles from the same probe, was run on its own (`ngspice -b loop.sp` in the
loop's run folder, the reference 15 ps later): it took 29.0 processor minutes, locked with the last 20
cycles spread 1.25 ps, drew 21.49 mW, and the model differed from it by 10.7 % of its peak.

At slow (the bench of commit 49513b4 with the fit of commit b829609's parent, run from an export of the
tree) the bench took 76.9 processor minutes against 35: fit 14.2, probes 11.8 (three probes), trials 0.4,
pair 16.3, settling run of 70 cycles 33.1, model 1.1. Fast was not run.

The rest at tt is 78 processor minutes against 25, and the fit's share will fall to about 3 once it is cut.
The settling run and the pair cost about 0.55 processor minutes a reference cycle on the schematic, so the
two-run form alone (51 to 70 settling cycles, and two runs of ten cycles with their warm-up) needs 45 to
55 minutes a corner. The budget cannot be reached by run lengths alone, so the next step is cheaper decks for the
two-run form, which needs a review of what each run must keep.

## The two-run form at typical

The local CI run on commit 1677425 took 69 minutes, 54 of them for the spec group, and the whole deck was
its critical path: launched 17.4 minutes into the loop bench behind the first probe, it ended 52.9 minutes
in, for 28.3 processor minutes at a load of 10 to 18. Once the receiver started settled, the ten-cycle pair
locked at tt (`loop-ten-cycles-start.md`, attempt 6), so the whole deck moved to `make lock`
(`LOOP_WHOLE_DECK=1`), and in CI the two-run form serves at typical as at slow and fast, as the
architecture's Run time allows: `locked` is 1 when the settling run and the pair both hold, `power_mw` is
the mean supply power of the pair's two runs over their ten closed cycles, and `model_error_pct` holds the
model against the pair's correction (the model's responses from the pair's first correction either side of
its settled phase, half their difference against the pair's at each edge, as a share of the pair's
largest).

Two more cuts came with it:

- The settling run, whose oscillator is the model's, runs at a 6 ps step limit instead of 3 ps. At slow its
  57 cycles followed the 3 ps run within 0.09 ps at every edge (spread 0.44 against 0.45 ps, the same
  control voltage to 0.01 mV) on 21.3 processor minutes against 31.5 (235 000 iterations against 341 000),
  from the same deck run both ways on 2026-12-21.
- The fit at tt runs at normal priority, since no whole deck runs beside it in CI and the settling run
  waits for it.

In the local CI run on commit 889785c the spec group took 44.5 minutes and CI 61: the loop bench took 63.0
processor minutes at tt, 58.2 at slow and 56.0 at fast, against 99.5, 65.0 and 61.5 on commit 1677425, and
the whole deck's 28 minutes left CI. The benches at slow and tt ended last, 43.6 and 44.2 minutes in. At
slow the chain is the fit (4.5), two probes (10.8), the model's length, the settling probe and the settling
run of 56 cycles (21.6), one after the other, at a load of 10 to 15 on 8 cores. The settling chain needs
only the fit and the receiver's cycle from the first probe, so the next cuts are to start it beside the
second probe, to give the pair's runs (which end long before it) a lower priority than the chain, and a
shorter settling probe, since the model's oscillator has no bias nodes to settle.

With the pair's runs at nice 5 (commit 85e21e3) the local CI run took 58 minutes, the spec group 40.3: the
slow corner's settling run ended 39.1 minutes into its bench against 43.6, and the tt bench at 40.3 against
44.2, with the same figures.

## Runs on commit 2a651a5

Two local CI runs on commit 2a651a5 (clean clone, empty HOME, 2026-12-22) took longer than the run on 85e21e3,
with the same decks. The first shared the machine with two other simulations and took 67 minutes (spec group
47.1, faults 17.1). The second had the machine alone and took 65 minutes: spec group 43.4, faults 19.0. The
loop bench at slow started its settling run 22.5 minutes into the run, behind its fit (about 4 minutes), the
first probe (8.3 minutes of wall time) and the second probe, so the spec group ends with it. The
next cut is at slow and fast, where the fit runs before the probes. The probes run with the sampler path and
the pump off, so they may need only the fit's band and control voltage, which the oscillator's held band gives
before the detector's runs, and then they could start beside the rest of the fit as they do at tt. This is
not checked yet.

## The fit and the settling chain beside the probes (commit 42e18ed)

Two cuts to the chain that ends the spec group:

- At slow and fast the fit now runs as its own process, as at tt (`model/fit_run.tcl`), and writes the band,
  its control voltage for 6.4 GHz and its gain to `fit.progress` as soon as it has them, after the held band's
  run and before the code search and the window runs. The first probe starts from them, at the fit's walk
  code. The trim code sets the pulser's width and so the sampling edge, so no run is placed from the first
  probe: the second probe and every later run wait for the fit's end and take its code.
- The settling run needs only the fit, the held zero and the first probe's settled receiver and amplitude,
  so its chain (the model's length run, the settling probe and the settling run's launch) goes on beside the
  second probe, and the pair follows the second probe. The first and second probes' amplitudes differed by
  0.06 % at slow (0.8510 and 0.8515 V).

The three loop benches run side by side by hand on that commit (`signoff sim signoff/azorel.toml loop
--corner C` in three copies of the tree, a model bench at tt beside them for 12 minutes, load 7 to 10) launched
their settling runs 12.7, 12.9 and 13.5 minutes into the benches at tt, slow and fast, against 18 to 22.5 before,
and ended 31.3, 32.1 and 29.0 minutes in. Processor minutes were 61.1, 60.2 and 55.8. The figures that the README cites
from the CI run on commit 2a651a5 came out the same: ripple 1168.4, 1465.5 and 1297.9 µV, the model against
the settling run 12.15, 13.90 and 15.74 %, power 21.491 mW at tt, and the pair's drift 1.654, 0.630 and
3.608 ps, so `lock_cycles` still misses at fast.

The model bench runs its phase-step check beside the cold starts and the mode case instead of before them, which
takes about a minute of one process off its chain.

The local CI run on that commit (clean clone, empty HOME, the machine otherwise idle, 2026-12-22) was green
with SIGNOFF OPEN and the same figures, and took 49 minutes: spec group 35.7 (2144 s), faults 11.9 (715 s).
The settling runs started 12.0 (slow), 12.5 (tt) and 12.8 (fast) minutes into the loop benches and ended
31.5, 30.8 and 28.8 minutes in. The pairs, at nice 5, had 5 of their 9 processor minutes a run when the first
settling run ended, and ended the three benches 35.5 to 35.7 minutes in, so they are now the loop bench's
last part. The loop benches took 58.3, 56.4 and 52.2 processor minutes, and the four faults 71.5 against
85.8 on commit 85e21e3. Their decks are the same, so the drop in processor time is the machine's (the cause was
not examined); their wall time fell from 15.6 to 19.0 minutes to 11.9, with the model bench's phase-step check
now beside its logic cases.

## The whole deck at typical in CI again (commit 2454390)

The two-run form may stand in for the whole loop only where the whole loop would take over 30 minutes a
corner, and the whole deck took 28.2 processor minutes at tt. So the bench runs it at tt by default again,
launched as soon as the probes and the detector walk are done, and `locked`, `power_mw` and
`model_error_pct` come from it. `LOOP_WHOLE_DECK=0` leaves it out for a quick run by hand, and
`LOOP_WHOLE_DECK=1` runs it at slow or fast (`make lock CORNER=slow`), so that its time can be measured
once at each corner. The same commit closes every run at the ninth reference edge (41 ns) instead of the
fifth, for the varactor bias of about 10 ns, so every probe runs 46 ns and reads its frequency from 26 ns,
and every run takes 20 ns more before it closes.

Loop bench at tt on that commit (`signoff sim signoff/azorel.toml loop --corner tt`, schematic, with the
oscillator cell as it stood before its varactor bias changed), 2026-12-22, at a load of 3 to 9 on 8 cores.
It ended 30.3 minutes after it started, with every loop row met.

| Part | Processor minutes |
|---|---|
| fit (`model/fit_run.tcl`) | 1.72 |
| probes: three of 46 ns and the detector walk | 7.64 |
| operating-point trials | 9.30 |
| ten-cycle pair, two runs | 9.71 |
| settling run, 49 cycles, and its probe | 9.23 |
| model's phase-step runs | 0.82 |
| whole deck, 45 cycles | 13.33 |
| all (`cpu_minutes`) | 51.76 |

The whole deck was launched 16.4 minutes into the bench and ended 29.7 minutes in. Its 13.3 processor
minutes are less than half of the 28.2 that `make lock` read before, for a longer deck, so the machine's
load, not the deck, made most of that figure, and the time at each corner needs to be read again in a CI
run. The operating-point trials grew from 3.0 to 9.3 minutes: probes 2 and 3 converged only with the
receiver's input started 10 mV above its settled cycle, after the trials at the settled start and 10 mV
below had failed. This was not examined further.

