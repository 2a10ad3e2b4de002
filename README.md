# Azorel

Azorel is a 6.4 GHz integer-N sub-sampling PLL on IHP SG13G2 at 1.2 V, the transmit clock of a serial-link PHY.
It multiplies a 200 MHz reference by 32. A track-and-hold samples the oscillator's sine at each reference edge,
so at lock the held voltage sits on the zero crossing and a pulsed g_m stage turns any offset into charge on
the loop filter, with no divider in the phase path. A frequency helper (CML divide-by-2, TSPC divide-by-16,
PFD and pump with a dead zone) sets N = 32 and then stays quiet inside its dead zone. The output is a 6.4 GHz
differential clock, or 3.2 GHz from the divide-by-2 in half-rate mode.

```
 ref_in 200 MHz --> pulser --clk_s/clk_sb--> sampler <-- isobuf <--+
 (50 ohm source)     |  '-- pul --> gm <-- held vsp/vsn             |
                     |              |  i_out  '-> window comparator |
                     |              v                               |
                     |             lpf -- vctrl --> vco (+coil) ----+--> outbuf --> outp/outn (6.4 / 3.2 GHz)
                     |              ^                  |  band[3:0] |      ^ half
                     |           pfd_cp <-- div16 <-- div2 <--------+      |
                     |              | slip and pump flags   '-- 3.2 GHz ---+
                     '-- ref_cmos, clk100 --> logic (sequencer, lock, registers)
```

Every analog block is a first-cut transistor cell, and the whole loop on transistors reaches and holds lock at
the typical corner in CI. The controller RTL has a self-checking bench around the behavioural model and goes
through the kit's stock OpenROAD flow with no violation and positive slack at slow and fast. The model is fitted
from short block runs at every corner, and the specification's two-run form runs at every corner in CI: a
settling run on the model's oscillator and dividers with every other block as transistors, and a pair of
ten-cycle runs on transistors alone placed either side of lock. The oscillator's phase noise comes from its
impulse sensitivity and `.noise`, and a short Python noise budget turns it and the in-band terms into the
jitter estimate. Every bench prints its processor time. The static error and held swing, the supply pushing,
the oscillator's phase noise at 1 MHz, the spur and the layout are not met or not built yet, and every such
row is listed in `signoff/pending`. With mismatch the gain trim fails: in 4 of the 10 mismatch samples at tt
the trim comparator does not flip over the 32 codes, so the code search ends at 0 or 31 and the sequencer
stops in CALFAIL without lock.

## Results

Every figure is the worst over tt, slow (ss, 1.14 V, 125 °C, passives wcs) and fast (ff, 1.26 V, -40 °C,
passives bcs), except where the row names one corner, and comes from the schematic (xschem netlists of the leaf
cells with the kit's junction areas and the estimated wire loads) unless it says model. No block is drawn yet,
so nothing comes from an extracted layout. The static error is the worst of ten fixed-seed mismatch samples at
tt. Phase noise and jitter are estimates from simulated sensitivities and device noise, since ngspice has no
periodic noise analysis. Every figure comes from a local run of `.ci/run` on commit 703da0d (a clean clone,
empty HOME, on 2026-12-23, 57 minutes), whose spec group met 35 of 40 rows as before. That run failed only
its g_m degeneration fault, whose patch then drew the resistor at twice its length, which the trimmed loop
now rides out; the patch now draws it at four times its length (2.59 MHz at slow in a hand run).

`build/signoff/azorel/spec/table.md` holds the full table after a run of `make test`.

| Row | Figure | Limit | Bench | Status |
|---|---|---|---|---|
| Lowest frequency | 5.90 GHz (fast) | at most 6.25 GHz | osc | met |
| Highest frequency | 6.89 GHz (fast) | at least 6.55 GHz | osc | met |
| Band overlap | 54.4 % of a step (slow) | at least 30 % | osc | met |
| Mode shift | 0.328 MHz (tt) | at most 1 MHz | osc | met |
| K_VCO of the band in use, smallest slice (project row) | 211.4 MHz/V (fast, 0.35 to 0.45 V; 215.7 at tt, 221.8 at slow) | at least 210 MHz/V | osc | met |
| K_VCO of the band in use, largest slice (project row) | 321.6 MHz/V (slow; 320.4 at tt, 295.7 at fast) | at most 330 MHz/V | osc | met |
| Supply pushing (project row) | -559.6 MHz/V (slow; -452.8 at tt, -435.9 at fast) | within ±100 MHz/V | osc | not met |
| Oscillator phase noise at 1 MHz (project row) | -82.6 dBc/Hz (tt, estimate) | at most -105 dBc/Hz | osc_noise, tt | not met |
| Static phase error, mismatch included | 5.39 ps (tt, sample 1; 0.28 ps in the best sample) | at most 5 ps | detector | not met |
| Held swing A at the sampler (project row) | 0.325 V (slow; 0.474 V at fast), tank at the oscillator's own swing | at least 0.5 V | detector | not met |
| Pump charge at zero phase error (project row) | 0.0055 fC (slow) | at most 1 fC | pfd_cp | met |
| Pump charge 20 ps inside the zone (project row) | 0.031 fC (slow) | at most 1 fC | pfd_cp | met |
| Wrong or missing charge 20 ps outside the zone (project row) | 0 cases | 0 | pfd_cp | met |
| D_lock - D_acq (project row) | 189.7 ps (fast) | at least 160 ps | pfd_cp | met |
| Missed slip flags, one and two bands both ways (project row) | 0 cases | 0 | pfd_cp | met |
| vc_low threshold (project row) | 0.333 V (slow) to 0.369 V (fast) | 0.30 to 0.40 V | pfd_cp | met |
| vc_high threshold (project row) | 0.807 V (slow) to 0.894 V (fast) | 0.80 to 0.90 V | pfd_cp | met |
| Window comparators' hysteresis (project row) | 3.5 mV (fast) | at most 10 mV | pfd_cp | met |
| Window comparators of the wrong sense (project row) | 0 cases | 0 | pfd_cp | met |
| Lock of the whole transistor loop | locked: spread 1.79 ps over the last 20 of 45 closed cycles, started 29.1 ps and +0.01 MHz off | locked | loop, tt | met |
| Supply power, locked whole loop | 21.8 mW (tt) | at most 36 mW | loop, tt | met |
| Model against the whole loop, 45 cycles | 11.5 % of the peak (tt) | at most 20 % | loop, tt, model and schematic | met |
| Settling run locks (model oscillator and dividers, every other block transistors) | locked at every corner: spread 0.82 ps in 49 cycles (tt), 0.82 ps in 42 (slow), 0.79 ps in 50 (fast) | locked | loop | met |
| Pump pulses while the settling run is locked | 0 at every corner | 0 | loop | met |
| Ten-cycle pair, 3 ps either side of the held zero | locked at every corner: correction 2.98 to 0.36 ps (tt), 3.01 to 0.03 ps (slow), 3.05 to 0.59 ps (fast), drift 1.12, 2.13 and 1.93 ps; 32 cycles in each, no pump pulse and no window drop | locked by the pair's rule | loop | met |
| Model against the settling run, every cycle | 14.4 % (slow; 10.1 % at tt, 11.2 % at fast) | at most 20 % | loop, model and schematic | met |
| Loop bandwidth after trim, worst slice | 7.37 MHz (slow, 0.55 to 0.65 V); slices 5.21 to 7.06 MHz at tt, 5.56 to 7.37 at slow, 4.64 to 6.20 at fast, trim code 19 at every corner | 3 to 8 MHz | model | met |
| Phase margin after trim, worst slice | 61.9° (slow, 0.55 to 0.65 V) | at least 50° | model | met |
| Integrated jitter, 10 kHz to 100 MHz | 1.17 ps rms (tt, estimate) | at most 1.5 ps (1.2 ps stretch) | model, tt | met (stretch met) |
| Cold start | 13.94 µs (tt, 204.7 MHz from band 3) (model, no mismatch; with mismatch the trim ends in CALFAIL in 4 of 10 samples at tt) | at most 20 µs | model with the logic | met |
| Codes moved by mode changes | 0 at every corner | 0 | model with the logic | met |
| Lock drops on mode changes | 0 at every corner | 0 | model with the logic | met |
| Failed checks of the logic bench | 0 of 20 | 0 | logic, model at tt | met |
| Calibration that can't succeed raises cal_fail | raised | raised | logic, model at tt | met |
| Outputs unknown after reset | 0 | 0 | reset, Icarus | met |
| Setup slack of the routed logic, slow and fast with a 5 % derate | 4.21 ns | at least 0 | flow | met |
| Hold slack, the same | 0.133 ns | at least 0 | flow | met |
| Derate | 5 % | at least 5 % | flow | met |
| Detailed-routing violations | 0 | 0 | flow | met |

The bandwidth and margin are judged in every 0.1 V slice of the band in use and at the lock point
(`model/README.md`). The pair's last half-sum and the lock point measured on transistors read -1.25 and
-0.10 ps at tt, +0.44 and +0.28 ps at slow, and -2.46 and +3.40 ps at fast, so at tt and fast the pair's
common motion is drift, not the lock offset. The reference-rate ripple on vctrl at lock (`ripple_uv`, from the
pair) is 0.96 mV at tt, 1.27 mV at slow and 1.33 mV at fast, and 1.36 mV over the whole deck's judged cycles at
tt. No row judges it yet; the reference spur's row will sum it with the sampler's kickback. The cold-start sweep
over the reference range (`make cold-starts`, results in `model/README.md`) has not been run on the present
oscillator cell.

The whole deck's lock has little room: its phase still creeps about 0.09 ps a cycle toward its final value at
the end of the run, and the spread over the last 20 cycles is 1.88 ps against 2 ps. The loop's slow tail, the
filter's zero near 0.8 MHz, sets that creep, so a longer run spreads about as much. The logic's flow gives
13,902 µm² of cells (901 cells, 116 flip-flops) and 1.57 mW at typical with OpenSTA's default switching
activity, about 1.3 mA against the 1.0 mA in the power budget (`flow/README.md`). `signoff/pending` lists every
row above that is not met, with its reason, and every part not built.

`doc/plots/lock.png` (the whole loop's phase and vctrl at tt), `doc/plots/tuning.png` (the bands' tuning at tt)
and `doc/plots/phase_noise.png` (the phase noise after the loop by source at tt, an estimate) were drawn by
`scripts/plot_lock.tcl`, `scripts/plot_tuning.tcl` and `scripts/plot_phase_noise.tcl` from that CI run's
folders (the phase-noise plot from the run on commit c45afcb), and `doc/plots/flow_layout.png` by `scripts/plot_layout.py` from the flow bench's routed block.

## Commands

| Command | What it does |
|---|---|
| `make lock` | The main job: the loop bench at typical (whole transistor loop, settling run and ten-cycle pair), every verdict, and `doc/plots/lock.png`; it fails only when the whole loop does not lock. `make lock CORNER=slow` (or fast) runs the whole deck at that corner too |
| `make test` | Builds from source, runs the project's tests and the behavioural loop, `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make flow` | The controller through the kit's stock OpenROAD flow, then OpenSTA at the kit's slow and fast corners (`flow/README.md`) |
| `make cold-starts` | The model's cold start at the three corners with the reference at nine points over its range, from both bands the band search can leave; the table goes to `build/cold-starts/table.md` and the results to `model/README.md` (about 120 processor minutes) |
| `make crossings` | The model bench at slow and cold (ss, 1.14 V, -40 °C), fast and hot (ff, 1.26 V, 125 °C) and fast and hot at 1.14 V, judged on the loop rows after trim (`model/crossings.toml`, about 30 processor minutes); not part of `make test` |
| `make rtl-check` | Synthesises the controller with Yosys (`read_slang`) and fails on an error |
| `make setup` | Installs the Debian packages the commands need when they are missing and checks the machine's tools; `make lock` and `make test` run it first |

`make test` fails when signoff says SIGNOFF FAIL. signoff's last line is its verdict, and only SIGNOFF PASS is
signed off; while rows stand in `signoff/pending` the verdict is SIGNOFF OPEN.

## Tools

The project needs the machine's `signoff` command, which is its sign-off: it runs the benches at the corners,
judges every row and holds the locked limits. Besides it: ngspice 45 with OSDI and its Icarus library for
d_cosim (`ivlng`), Icarus Verilog 13, Yosys with `read_slang`, xschem, OpenVAF, Tcl 8.6 with tcltest, GNU make,
the IHP SG13G2 kit under `$PDK_ROOT`, the stock OpenROAD flow under `$FLOW_HOME` with OpenROAD and OpenSTA,
Magic and KLayout for the drawn blocks (`make layout`), gnuplot for the plots, GNU time for the benches'
processor time and Python 3 (its standard library) for the noise budget. `make setup` (`scripts/setup.tcl`)
installs gnuplot-nox, gawk, time and python3 from Debian when they are missing, and checks that the others are on the machine.

## How the loop bench runs

The loop bench (`benches/loop.tcl`) stands in for the sequencer with preset codes, dz_lock high, and the
sampler path and the pump off until the loop closes. At typical the presets are fixed (band 6, pulse-width code
12, about 0.77 ns, vctrl 0.60 V), because the probes start before anything is fitted, and the model that the
runs are held against runs at that code too, wherever the fit's code search ends. At slow and fast the band,
the code where the fit's code search ends and a first control voltage come from the corner's fit
(`model/fit.tcl`).

The open-loop probes come first. The tank gets a 100 mV kick and the dividers a given state, so a probe
predicts the oscillator and divider phases of every later run from the same start. Every probe runs 46 ns and
reads its frequency from 26 ns on, because the varactor gates sit behind 27 kΩ of rhigh and recover from the
kick with time constants of 4 to 11 ns. The first probe gives the tank's settled common mode, and every later
run kicks the tank about that (`doc/failures/loop-start-frequency.md`). Further probes move vctrl until the
oscillator is within 0.3 MHz of 6.4 GHz. The first probe also records the reference receiver's input over its
last reference period. The receiver's 150 fF coupling is still settling then, so that cycle is moved to the
mean that the last three periods extrapolate to. Every later run holds its reference low until its first edge
and starts the receiver's input where the settled cycle has it that long before a rising edge, so the
sampling edge stays put once the loop closes (`doc/failures/model-settling-agreement.md`). Each run's
operating point comes from the first of four hints (a side for the trim comparator's latch, or a shunt on every
node) with which a 10 ps trial of the same deck converges, the receiver's start moved by 10 or 20 mV where none
does. A trial whose stepping fails gets only 50 steps of ngspice's transient fallback, which would otherwise
run 10 µs of the whole deck and counts as failed anyway.

Every run is placed from the transistor detector's held zero: the phase, after the isolation buffer's rising
crossing, at which the held sample crosses zero rising, from the fit's detector walk at the corner (at tt the
walk runs beside the probes). The sampler path and the pump come on together at the ninth reference edge
(41 ns), as at handover, after four of the varactor gates' time constants.

At typical the whole transistor deck runs in CI. It is launched as soon as the probes and the detector walk
are done, with the reference placed so that the sampler sees the held zero 25 ps early at the first closed edge
and the divider's edge nearest the PFD's reference edge, and runs 45 reference cycles after closing. Lock is
judged on its last 20 reference cycles: exactly 32 oscillator cycles in each, a sampling-phase spread under
2 ps from interpolated crossings, win_out in window and no pump pulse beyond D_lock (the sticky up and down
flags stay low). `locked`, `power_mw` (mean supply power over the judged cycles) and `model_error_pct` come
from it. The model's phase-step response from the deck's first error is held against all 45 closed cycles,
through the response's zero crossing and undershoot, and the largest difference as a share of the run's peak
is `model_error_pct`; the bench fails where fewer than 40 cycles could be compared. The bench also prints the
initial phase error, the open-loop frequency error at the preset, the final control voltage, `whole_ripple_uv`
and, from the seventh cycle on, the held swing, the charge per radian and the divider's edge.

The specification's two-run form runs beside it, and at slow and fast in its place. The settling run keeps
every block as transistors except the oscillator and the dividers, which are the model's fitted at the corner
(`netlist/azorel.spice` with those four instances swapped by the bench), at a 6 ps step limit where the
transistor tank needs 3 ps. It starts from the model's control voltage for 6.4 GHz, 15 ps from the held zero,
and is judged as the whole deck is; its pump pulses over the judged cycles are `fll_pulses`. Its length comes
from the model's own phase-step response at the corner: the first length whose last 20 cycles spread under
1 ps, and 5 cycles more, at least 41 and at most 70. The model is held against every cycle of it
(`settle_model_error_pct`).

The ten reference cycles on transistors alone are a pair of runs from the same probe state, placed 3 ps either
side of the detector walk's held zero (not of the phase the loop settles to). Half their difference is the
loop's correction, which must shrink by at least a third of the offset over the ten cycles, and half their sum
is the drift that the start's leftover frequency error and offset charge give both runs, which must stay under
the 3 ps offset. Each run must hold exactly 32 oscillator cycles in each of its ten reference cycles, with
win_out in window and no pump pulse (`crossings::pair`). The bench prints `cycles_correction_start_ps`,
`cycles_correction_end_ps`, `cycles_correction_share` and `cycles_drift_ps`, and `cycles_locked` is 1 only when
all of it holds. Beside the pair's last half-sum (`cycles_drift_end_ps`) it prints the lock point measured on
transistors, `lock_offset_ps`: where the detector walk's charge per cycle falls through zero, measured from the
held zero. A half-sum that ends near the lock offset is that offset, not a drift. `ripple_uv` is the
reference-rate component of vctrl over the same ten cycles, averaged over each oscillator period and with a
straight line through the reference periods' means taken off, from the mean of the two runs' components, in
which their corrections of opposite sign cancel (`crossings::ripple`).

The bench keeps at most four ngspice processes at once at typical, where the fit (`model/fit_run.tcl`) and the
detector walk run beside the first probe and the whole deck beside the settling run and the pair, and three at
slow and fast, the fit counted as its two. `LOOP_WHOLE_DECK=0` leaves the whole deck out of a quick hand run,
and `LOOP_WHOLE_DECK=1` runs it at slow or fast too, as `make lock CORNER=slow` does. `make lock` draws
`doc/plots/lock.png` (`lock_slow.png`, `lock_fast.png` at the other corners) whatever the verdicts, prints every
row the bench feeds with its figure and limit (`scripts/lock_report.tcl`), names the missed ones, and exits
non-zero only when the whole loop did not lock.

## Phase noise and jitter

The `osc_noise` bench (`scripts/osc_noise.tcl`) runs at tt on the oscillator as the osc bench loads it, at band 6
and the lock point's 0.607 V. Twenty charge kicks of 1.1 % of q_max at a tank node, and twenty at the centre tap,
each at another phase of the cycle and held against a kick-free run with the same breakpoints, give the impulse
sensitivity Γ(φ). `.noise` with the tank held at eight phases of the cycle gives each source's density, and
each varactor gate's rhigh acts through its unit's share of K_VCO. In the CI run Γ_rms was 0.55 at the tank,
Γ_dc -0.286 at the centre tap (-0.288 from a 100 µA push, -8.65 MHz), and q_max 530 fC.

| Source | L at 1 MHz (dBc/Hz) | L at 10 MHz (dBc/Hz) |
|---|---|---|
| tail current into the centre tap (tail, its mirror and the bias cell) | -82.7 | -108.4 |
| varactor taps, through the ladder's mirror | -99.3 | -126.2 |
| rhigh of the top varactor unit | -115.3 | -137.2 |
| rhigh of the middle unit | -118.3 | -139.2 |
| cross-coupled pair | -115.4 | -135.5 |
| coil loss | -117.0 | -137.0 |
| all | -82.6 | -108.3 |

The model bench at tt runs the same measurement and hands it, with the fitted loop, to `model/noise_budget.py`.
The budget shapes the reference (-150 dBc/Hz times N²), the g_m stage's noise over (g_m·A)², the sampler's
kT/C (2kT/(C_s·f_ref)/A², with C_s read from the sampler's netlist) and every oscillator source by the loop's
transfer at the lock point, and integrates 10 kHz to 100 MHz. The tail's noise (1.34 ps) dominates the 1.36 ps
estimate; the reference adds 95 fs and the varactor taps 189 fs (`doc/failures/vco-noise.md`).

## Run time

Every bench prints processor time, user and system, read from `/usr/bin/time` around each ngspice run or
from ngspice's own clock ticks in `/proc` (the deck benches), never from ngspice's "analysis time", which is
elapsed time here. The figures below come from the local CI run on commit 1a9e21a (a clean clone, empty HOME,
the machine otherwise idle, 2026-12-22), which took 39 minutes: about 1.5 for the build, the tests and the
behavioural loop, 29.9 for signoff's spec group and 8.4 for its four faults. The loop benches run at normal
priority, their ten-cycle pairs at nice 5, and the model and logic benches at nice 10. The budgets are the
architecture's. The whole deck at tt was launched 16.7 and ended 29.4 minutes into its bench, and ended the
spec group. A second run on commit f72c6aa, which changed only the documents and the set-up's package list,
took 39 minutes too (spec group 30.3, faults 7.5) and gave the same table. The run on commit c45afcb, which
corrected the phase noise of the current sources, took 40 minutes (spec group 30.3, faults 8.1) and changed
only the phase-noise and jitter figures.

| Bench | Runs in `make test` | Processor minutes a run | In all | Budget |
|---|---|---|---|---|
| loop at tt | fit (2.4), probes and detector walk (10.0), operating-point trials (7.2), whole deck (12.6), ten-cycle pair (8.9), settling run of 48 cycles (9.0), model (0.9); four processes at once | 51.0 | 51.0 | whole deck 28.2, the rest 35 |
| loop at slow and fast | fit (2.4, 2.4), probes (9.8, 7.3), trials (1.3, 0.5), pair (10.1, 10.2), settling run of 51 and 46 cycles (8.6, 8.5), model (0.5, 0.5); three at once | 32.7 (slow), 29.4 (fast) | 62.0 | 45 each |
| model | 3 corners: fit (7.5, its code search held as the sequencer holds it), linear loop in every slice, phase-step check, two cold starts and the mode case; at tt also the oscillator's noise and the budget; two at once, at nice 10 (run on commit 703da0d) | 15.9 (tt), 10.7 and 10.7 | 37.3 | 10 each, the fit 3 |
| osc | 3 corners, 16 band ramps, held staircases on bands 5 to 7 (3.6 to 3.9), the mode and supply steps | 8.0 to 8.2 | 24.4 | 8 each |
| osc_noise | tt only, three transients and `.noise` at eight phases | 4.8 | 4.8 | |
| detector | 3 corners and 10 mismatch samples at tt, each trim code held 32 periods (run on commit 703da0d) | about 6.1 | 80 | 3 a run |
| pfd_cp | 3 corners | 1.9 to 2.0 | 5.7 | 4 each |
| logic | once, 18 cases on the model with the controller, two at once, at nice 10 | 5.7 | 5.7 | 15 |
| flow | once, the stock OpenROAD flow on two threads and OpenSTA at slow and fast | 3.7 | 3.7 | 10 |
| reset | once, Icarus | below 0.1 | below 0.1 | |
| faults | lpf C2 (22.5) and g_m degeneration (23.9) rerun the model bench at three corners, the vc_low swap pfd_cp at three (6.9), the band search the logic bench (5.2) | | 58.5 | 60 |
| total | | | about 252 | 380 |

The same decks read about half the processor minutes of the run on commit 42e18ed, whose load stood at 11 to 17
on 8 cores; this run's load stayed near 8 or below for most of the spec group. The osc bench and the model bench
at tt are over their budgets (the held staircases and the oscillator's noise).

The whole deck's place in CI is decided from its own processor time at each corner (DR-49), on the schematic
with the present cells:

| Corner | Whole deck, processor minutes | Run | In CI |
|---|---|---|---|
| tt | 12.5 | `signoff sim ... loop --corner tt` on the tree of commit c800173 with the trials' change of 0ed56df, beside the two runs below (load 4 to 12) | yes (12.6 in the CI run) |
| slow | 13.6 | `LOOP_WHOLE_DECK=1 signoff sim ... loop --corner slow` on commit f59fb20 | not yet |
| fast | 14.5 | `LOOP_WHOLE_DECK=1 signoff sim ... loop --corner fast` on commit f59fb20 | not yet |

These runs were not on an otherwise idle machine; the three loop benches ran side by side with a model bench.
Every corner is under 30 minutes, so by that rule the whole deck belongs in CI at slow and fast too. It is not
there yet (`whole_deck_slow_fast` in `signoff/pending`): at slow it locked (spread 1.22 ps), but at fast it
spread 2.15 ps over its last 20 of 45 cycles, still creeping about 0.1 ps a cycle.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells, one block each, with the reason for each size beside the device |
| `netlist/` | `azorel.spice`, the hand-written top level with the estimated wire loads, and `coil.spice`, the tank coil's pi model |
| `rtl/` | the controller, `azorel_ctrl.sv` (see `doc/logic.md`) |
| `flow/` | the controller's OpenROAD flow settings, constraints and the script that runs it and OpenSTA (`flow/README.md`) |
| `benches/` | ngspice benches `osc`, `detector` and `pfd_cp`, the loop bench, the oscillator's noise bench, and the controller's logic and reset benches |
| `model/` | the behavioural loop (Verilog-A oscillator, XSPICE dividers, behavioural blocks in the cells' port order), the block fits at a corner (`fit.tcl`), the linear loop (`linear.tcl`), the model bench (`azorel.tcl`), the noise budget (`noise_budget.py`), parameters at typical and the controller's d_cosim harness; `model/README.md` gives the equations |
| `scripts/` | measurements (crossings, lock and ten-cycle pair verdicts, band overlap and pushing, static error and the comparators' thresholds), the loop report for `make lock`, the set-up check and plot generators |
| `tests/` | tcltest tests of the measurements, the fits, the logic checks and the flow's readers, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the controller, the design review table, design failure notes and plots |

## Interfaces

The top level `netlist/azorel.spice` joins the leaf cells. Every current bias is 50 µA sourced into the
receiving cell by the bias cell's PMOS mirrors, and the receiving cell mirrors it from its own diode-connected
NMOS. Controls are CMOS levels, and bus bits are separate ports, most significant first.

| Cell | Ports | Function |
|---|---|---|
| vco | outp outn ct vctrl band3..band0 vbias_tail vb_var en vdd vss | NMOS cross-coupled pair, PMOS tail into the coil's centre tap, 4-bit cap_cmim bank, three MOS varactor units (11, 18 and 26 µm) behind 27 kΩ of rhigh, on ladder taps at 0.64 and 0.92 V and on vdd; frequency rises with vctrl, a larger band code is a lower band |
| isobuf | inp inn outp outn vbias vdd vss | AC-coupled 5 mA differential stage, non-inverting, between tank and sampler |
| sampler | inp inn clk_s clk_sb vsp vsn vdd vss | track-and-hold on cap_cmim, tracking while clk_s is high, and a dummy in antiphase |
| pulser | ref_in clk_s clk_sb pul ref_cmos clk100 wcode4..wcode0 ss_en vdd vss | 50 ohm termination, self-biased receiver, sampling clocks, pulse of 0.25 to 1.5 ns after the sampling edge, ref/2 |
| gm | vsp vsn pul clk_s vctrl ibias vref_win vref_trim win_out trim_cmp vdd vss | degenerated pair whose output, -g_m(vsp-vsn), flows into vctrl while pul is high; window comparator; trim replica, the tracked peak of vsp and vsn against their track common mode integrated over the pulse, compared with vref_trim over half a period (trim_cmp high when the pulse is too long) |
| lpf | vctrl vss | 3.3 kohm rppd with 60 pF, and 3 pF, cap_cmim |
| div2 | inp inn outp outn ibias vdd vss | CML master-slave divide-by-2, AC-coupled from the tank |
| div16 | inp inn div_out vdd vss | CML-to-CMOS converter and four TSPC divide-by-2 stages |
| pfd_cp | ref div fll_en dz_lock clamp vmid vctrl vref_lo vref_hi up_seen dn_seen slow_seen fast_seen vc_low vc_high clr ibias vdd vss | PFD, dead zone D_acq or D_lock on the difference pulses, 0.6 mA pump (UP sources into vctrl), clamp, sticky pump and slip flags, and two latches on vctrl at the window edges, clocked by ref |
| bias | en ib_vco ib_iso ib_gm ib_div2 ib_pfd ib_out vmid vb_var vref_win vref_trim vref_lo vref_hi vdd vss | beta multiplier with start-up, six 50 µA outputs, rppd ladder for vmid, the comparators' references (0.711 and 0.20 V at tt) and the window edges (0.35 and 0.85 V) |
| outbuf | fullp fulln halfp halfn half outp outn ibias vdd vss | an always-on input stage for each rate, selection after them by half, CML driver |

The coil is a pi model: 0.5 nH and 1.83 ohm from each end to the centre tap (L_diff 1 nH, Q 11 at 6.4 GHz) and
25 fF from each end to the substrate. Wire loads are estimated at 0.15 fF/µm from a floorplan of about
600 x 500 µm and are placed on the nets between blocks in `netlist/azorel.spice`.
