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
the typical corner (`make lock`). The controller RTL has a self-checking bench around the behavioural model and
goes through the kit's stock OpenROAD flow with no violation and positive slack at slow and fast. The model is
fitted from short block runs at every corner, and the specification's two-run form runs at every corner in CI:
a settling run on the model's oscillator and dividers with every other block as transistors, and a pair of
ten-cycle runs on transistors alone placed either side of lock. Every bench prints its processor time. The
loop's bandwidth over the corners, the ten-cycle pair at fast, the static error and held swing, the spur, the
jitter estimate and the layout are not met or not built yet, and every such row is listed in `signoff/pending`.

## Results

Every figure is the worst over tt, slow (ss, 1.14 V, 125 °C, passives wcs) and fast (ff, 1.26 V, -40 °C,
passives bcs), except where the row names one corner, and comes from the schematic (xschem netlists of the leaf
cells with the kit's junction areas and the estimated wire loads) unless it says model. No block is drawn yet,
so nothing comes from an extracted layout. The static error is the worst of ten fixed-seed mismatch samples at
tt. Every figure comes from a local run of `.ci/run` on commit 42e18ed (a clean clone, empty HOME, on
2026-12-22), whose figures are the same as those of the runs on commits 889785c, 85e21e3 and 2a651a5 before it,
except the whole transistor deck's, which comes from `make lock` (below).

`build/signoff/azorel/spec/table.md` holds the full table after a run of `make test`.

| Row | Figure | Limit | Bench | Status |
|---|---|---|---|---|
| Lowest frequency | 5.92 GHz (fast) | at most 6.25 GHz | osc | met |
| Highest frequency | 6.90 GHz (slow) | at least 6.55 GHz | osc | met |
| Band overlap | 36.1 % of a step (slow) | at least 30 % | osc | met |
| Mode shift | 0.202 MHz (fast) | at most 1 MHz | osc | met |
| Static phase error, mismatch included | 5.13 ps (tt, sample 1; 0.74 ps without mismatch) | at most 5 ps | detector | not met |
| Held swing A at the sampler (project row) | 0.333 V (slow; 0.439 V at tt, 0.501 V at fast) | at least 0.5 V | detector | not met |
| Pump charge at zero phase error (project row) | 0.0055 fC (slow) | at most 1 fC | pfd_cp | met |
| Pump charge 20 ps inside the zone (project row) | 0.031 fC (slow) | at most 1 fC | pfd_cp | met |
| Wrong or missing charge 20 ps outside the zone (project row) | 0 cases | 0 | pfd_cp | met |
| D_lock - D_acq (project row) | 189.7 ps (fast; 251.8 ps at tt) | at least 160 ps | pfd_cp | met |
| Missed slip flags, one and two bands both ways (project row) | 0 cases | 0 | pfd_cp | met |
| vc_low threshold (project row) | 0.333 V (slow) to 0.369 V (fast) | 0.30 to 0.40 V | pfd_cp | met |
| vc_high threshold (project row) | 0.807 V (slow) to 0.894 V (fast) | 0.80 to 0.90 V | pfd_cp | met |
| Window comparators' hysteresis (project row) | 3.5 mV (fast) | at most 10 mV | pfd_cp | met |
| Window comparators of the wrong sense (project row) | 0 cases | 0 | pfd_cp | met |
| Lock of the whole transistor loop (at tt in CI: settling run and ten-cycle pair both locked) | locked: settling run spread 0.67 ps over its last 20 of 49 cycles, pair correction 2.99 to 0.58 ps with a drift of 1.65 ps | locked | loop, tt | met |
| Supply power, locked loop (in CI: the pair's two runs over their ten closed cycles) | 21.5 mW (tt) | at most 36 mW | loop, tt | met |
| Model against the loop at tt (in CI: the pair's correction) | 11.9 % of the peak (tt) | at most 20 % | loop, tt, model and schematic | met |
| Settling run locks (model oscillator and dividers, every other block transistors) | locked at every corner: spread 0.67 ps in 49 cycles (tt), 0.37 ps in 56 (slow) and 1.05 ps in 40 (fast) | locked | loop | met |
| Pump pulses while the settling run is locked | 0 at every corner | 0 | loop | met |
| Ten-cycle pair, 3 ps either side of the held zero | tt locked (correction 2.99 to 0.58 ps, drift 1.65 ps) and slow locked (3.01 to 1.19 ps, drift 0.63 ps); fast corrects 3.03 to 0.00 ps but drifts 3.61 ps, over the 3 ps offset; 32 cycles in each, no pump pulse and no window drop everywhere | locked by the pair's rule | loop | not met |
| Model against the settling run, phase step | 15.7 % (fast; 12.1 % at tt, 13.9 % at slow) | at most 20 % | loop, model and schematic | met |
| Loop bandwidth after trim | 2.45 MHz (slow; 3.62 MHz at tt, 6.87 MHz at fast) | 3 to 8 MHz | model | not met |
| Phase margin after trim | 61.4° (slow; 63.2° at tt and fast) | at least 50° | model | met |
| Cold start | 14.61 µs (tt, 195.3 MHz from band 8; 15.64 µs at 198.82 MHz in the sweep of `make cold-starts`) | at most 20 µs | model with the logic | met |
| Codes moved by mode changes | 0 at every corner | 0 | model with the logic | met |
| Lock drops on mode changes | 0 at every corner | 0 | model with the logic | met |
| Failed checks of the logic bench | 0 of 20 | 0 | logic, model at tt | met |
| Calibration that can't succeed raises cal_fail | raised | raised | logic, model at tt | met |
| Outputs unknown after reset | 0 | 0 | reset, Icarus | met |
| Setup slack of the routed logic, slow and fast with a 5 % derate | 4.21 ns | at least 0 | flow | met |
| Hold slack, the same | 0.133 ns | at least 0 | flow | met |
| Derate | 5 % | at least 5 % | flow | met |
| Detailed-routing violations | 0 | 0 | flow | met |

The reference-rate ripple on vctrl at lock, from the ten-cycle pair (`ripple_uv`), is 1.17 mV at tt, 1.47 mV
at slow and 1.30 mV at fast in the same run. No row judges it yet; the reference spur's row will sum it with the
sampler's kickback. The cold-start sweep over the reference range (`make cold-starts`, results in
`model/README.md`) locked all 54 of its starts within 15.64 µs.

The logic's flow gives 13,902 µm² of cells (901 cells, 116 flip-flops) and 1.57 mW at typical with OpenSTA's
default switching activity, about 1.3 mA against the 1.0 mA in the power budget (`flow/README.md`). The
reference spur and the jitter estimate are not built yet. `signoff/pending` lists every row above that is not
met, with its reason, and every part not built.

The whole transistor loop at tt comes from `make lock` on commit 3c1956e (a copy of the tree on 2026-12-21,
schematic). It locked: 32 oscillator cycles in each of the last 20 of 45 reference cycles, a sampling-phase
spread of 1.44 ps, win_out in window and no pump pulse, started 29.4 ps and -0.14 MHz off. It drew 21.5 mW,
the model's phase step differed from it by 8.0 % of its peak, and every other loop row was met at tt in the same
run. `doc/plots/lock.png` (the whole loop's phase and vctrl) was drawn by `scripts/plot_lock.tcl` in that run,
`doc/plots/tuning.png` (the bands' tuning) by `scripts/plot_tuning.tcl` from the CI run's osc folder at tt, and
`doc/plots/flow_layout.png` by `scripts/plot_layout.py` from the flow bench's routed block.

## Commands

| Command | What it does |
|---|---|
| `make lock` | The main job: the loop bench at typical (whole transistor loop, settling run and ten-cycle pair), every verdict, and `doc/plots/lock.png`; it fails only when the whole loop does not lock |
| `make test` | Builds from source, runs the project's tests and the behavioural loop, `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make flow` | The controller through the kit's stock OpenROAD flow, then OpenSTA at the kit's slow and fast corners (`flow/README.md`) |
| `make cold-starts` | The model's cold start at the three corners with the reference at nine points over its range, from both bands the band search can leave; the table goes to `build/cold-starts/table.md` and the results to `model/README.md` (about 120 processor minutes) |
| `make rtl-check` | Synthesises the controller with Yosys (`read_slang`) and fails on an error |
| `make setup` | Installs the Debian packages the commands need when they are missing and checks the machine's tools; `make lock` and `make test` run it first |

`make test` fails when signoff says SIGNOFF FAIL. signoff's last line is its verdict, and only SIGNOFF PASS is
signed off; while rows stand in `signoff/pending` the verdict is SIGNOFF OPEN.

## Tools

The project needs the machine's `signoff` command, which is its sign-off: it runs the benches at the corners,
judges every row and holds the locked limits. Besides it: ngspice 45 with OSDI and its Icarus library for
d_cosim (`ivlng`), Icarus Verilog 13, Yosys with `read_slang`, xschem, OpenVAF, Tcl 8.6 with tcltest, GNU make,
the IHP SG13G2 kit under `$PDK_ROOT`, the stock OpenROAD flow under `$FLOW_HOME` with OpenROAD and OpenSTA,
Magic and KLayout for the drawn blocks (`make layout`), gnuplot for the plots and GNU time for the benches'
processor time. `make setup` (`scripts/setup.tcl`) installs gnuplot-nox, gawk and time from Debian when they
are missing, and checks that the others are on the machine.

## How the loop bench runs

The loop bench (`benches/loop.tcl`) stands in for the sequencer with preset codes, dz_lock high, and the
sampler path and the pump off until the loop closes. At typical the presets are fixed (band 6, pulse-width code
12, about 0.77 ns), because the probes start before anything is fitted. At slow and fast the band, the code
and a first control voltage come from the corner's fit (`model/fit.tcl`).

The open-loop probes come first. The tank gets a 100 mV kick and the dividers a given state, so a probe
predicts the oscillator and divider phases of every later run from the same start. The first probe runs 60 ns
and measures its frequency from 40 ns on, because the bank, varactor and buffer bias nodes take about 60 ns to
settle after a kick about the wrong common mode. It gives the tank's settled common mode, and every later run
kicks the tank about that (`doc/failures/loop-start-frequency.md`). Further probes of 24 ns move vctrl until the
oscillator is within 0.3 MHz of 6.4 GHz. The first probe also records the reference receiver's input over its
last reference period. The receiver's 150 fF coupling is still settling at 60 ns, so that cycle is moved to the
mean that the last three periods extrapolate to. Every later run holds its reference low until its first edge
and starts the receiver's input where the settled cycle has it that long before a rising edge, so the
sampling edge stays put once the loop closes (`doc/failures/model-settling-agreement.md`). Each run's
operating point comes from the first of four hints (a side for the trim comparator's latch, or a shunt on every
node) with which a 10 ps trial of the same deck converges, the receiver's start moved by 10 or 20 mV where none
does.

Every run is placed from the transistor detector's held zero: the phase, after the isolation buffer's rising
crossing, at which the held sample crosses zero rising, from the fit's detector walk at the corner (at tt the
walk runs beside the probes). The sampler path and the pump come on together at the fifth reference edge, as
at handover.

The specification's two-run form runs at every corner. The settling run keeps every block as transistors
except the oscillator and the dividers, which are the model's fitted at the corner (`netlist/azorel.spice` with
those four instances swapped by the bench), at a 6 ps step limit where the transistor tank needs 3 ps. It
starts from the model's control voltage for 6.4 GHz, 15 ps from the held zero. Lock is judged on its last 20
reference cycles: exactly 32 oscillator cycles in each, a sampling-phase spread under 2 ps from interpolated
crossings, win_out in window and no pump pulse beyond D_lock (the sticky up and down flags stay low); its pump
pulses over those cycles are `fll_pulses`. Its length comes from the model's own phase-step response at the
corner: the first length whose last 20 cycles spread under 1 ps, and 5 cycles more, at most 70.

The ten reference cycles on transistors alone are a pair of runs from the same probe state, placed 3 ps either
side of the held zero. Half their difference is the loop's correction, which must shrink by at least a third of
the offset over the ten cycles, and half their sum is the drift that the start's leftover frequency error and
offset charge give both runs, which must stay under the 3 ps offset. Each run must hold exactly 32 oscillator
cycles in each of its ten reference cycles, with win_out in window and no pump pulse (`crossings::pair`). The
bench prints `cycles_correction_start_ps`, `cycles_correction_end_ps`, `cycles_correction_share` and
`cycles_drift_ps`, and `cycles_locked` is 1 only when all of it holds. `ripple_uv` is the reference-rate
component of vctrl over the same ten cycles, averaged over each oscillator period and with a straight line
through the reference periods' means taken off, from the mean of the two runs' components, in which their
corrections of opposite sign cancel (`crossings::ripple`); the whole deck prints its own over its judged
cycles (`whole_ripple_uv`). The model's phase-step response from the
settling run's first error is held against it, and the largest difference as a share of the run's peak is
`settle_model_error_pct`.

At typical in CI the two-run form also gives the rows of the whole loop, as the architecture's Run time
allows: `locked` is 1 when the settling run and the pair both hold, `power_mw` is the mean supply power of the
pair's two runs over their ten closed cycles, and `model_error_pct` holds the model against the pair's
correction (the model's responses from the pair's first correction either side of its settled phase, half
their difference against the pair's at each edge, as a share of the pair's largest). The bench keeps at most
four ngspice processes at once at typical, where the fit (`model/fit_run.tcl`) and the detector walk run
beside the first probe, and three at slow and fast, the fit counted as its two.

`make lock` runs this bench at typical with the whole transistor deck as well (`LOOP_WHOLE_DECK=1`). The
deck is launched as soon as the probes and the detector walk are done, with the reference placed so that the
sampler sees the held zero 25 ps early at the first closed edge and the divider's edge nearest the PFD's
reference edge, and runs 45 reference cycles, judged as the settling run is. There `locked`, `power_mw` and
`model_error_pct` come from the whole deck, and the bench also prints the initial phase error, the open-loop
frequency error at the preset, the final control voltage and, from the seventh cycle on, the held swing, the
charge per radian and the divider's edge. `make lock` draws `doc/plots/lock.png` whatever the verdicts, prints
every row the bench feeds with its figure and limit (`scripts/lock_report.tcl`), names the missed ones, and
exits non-zero only when the whole loop did not lock.

## Run time

Every bench prints processor time, user and system, read from `/usr/bin/time` around each ngspice run or
from ngspice's own clock ticks in `/proc` (the deck benches), never from ngspice's "analysis time", which is
elapsed time here. The figures below come from the local CI run on commit 42e18ed (a clean clone, empty
HOME, the machine otherwise idle, 2026-12-22), which took 49 minutes: about 1.5 for the build, the tests and
the behavioural loop, 35.7 for signoff's spec group and 11.9 for its four faults. The load stood at 11 to 17
on 8 cores for most of the spec group. The loop benches run at normal priority, their ten-cycle pairs at nice
5, and the model and logic benches at nice 10, so the loop's settling runs keep their cores. The budgets are
the architecture's.

At every corner the fit runs beside the first probe, and at slow and fast it gives the band and its control
voltage before its code search, so the probes no longer wait for it; the settling run's chain runs beside the
second probe (`doc/failures/loop-run-time.md`). The settling runs started 12.0 to 12.8 minutes into the loop
benches, against 18 to 22.5 before, and ended 28.8 to 31.5 minutes in. The pairs, which yield their cores to
the settling runs, ended the three loop benches 35.5 to 35.7 minutes in, and the spec group with them. The runs on
commit 85e21e3 (58 minutes) and 2a651a5 (65 minutes, spec group 43.4) had the same decks in the older order.

| Bench | Runs in `make test` | Processor minutes a run | In all | Budget |
|---|---|---|---|---|
| loop at tt | fit (4.5), probes and detector walk (12.9), operating-point trials (3.0), ten-cycle pair (17.9), settling run of 49 cycles (19.0), model (1.0); four processes at once | 58.3 | 58.3 | 25 without the whole deck |
| loop at slow and fast | fit (4.5, 4.3), probes (10.3, 11.2), trials (3.6, 1.3), pair (17.4, 18.1), settling run of 56 and 40 cycles (19.6, 16.4), model (0.9, 0.9); three at once | 56.4 (slow), 52.2 (fast) | 108.6 | 35 each |
| model | 3 corners: fit (4.3 to 4.4), linear loop at both window edges, and the phase-step check, two cold starts and the mode case side by side; two at once, at nice 10 | 10.1 to 10.7 | 31.1 | 10 each, the fit 3 |
| detector | 3 corners and 10 mismatch samples at tt | 1.9 to 2.8 | 29.3 | 3 a run |
| osc | 3 corners, 16 band ramps, the mode step and the supply step | 6.5 to 7.5 | 21.3 | 8 each |
| pfd_cp | 3 corners | 4.0 to 4.1 | 12.1 | 4 each |
| logic | once, 18 cases on the model with the controller, two at once, at nice 10 | 9.0 | 9.0 | 15 |
| flow | once, the stock OpenROAD flow on two threads and OpenSTA at slow and fast | 8.5 | 8.5 | |
| reset | once, Icarus | below 0.1 | below 0.1 | |
| faults | lpf C2 (25.3) and g_m degeneration (25.9) rerun the model bench at three corners, the vc_low swap pfd_cp at three (12.8), the band search the logic bench (7.5) | | 71.5 | 60 |
| total | | | about 350 | 330 |

The whole transistor deck runs in `make lock`, not in CI (architecture, Run time): in the `make lock` run
recorded here, on a commit before 42e18ed, it took 28.2 processor minutes, launched 12.9 and ended 41.1 minutes
into the bench, whose runs took 85.6 in all. `make lock` has not been run since the reordering, which still
launches the whole deck when the probes are done. The loop, model and fault benches, the fit and the pfd_cp
bench at slow and tt (4.08 and 4.04 minutes) are over their budgets (`doc/failures/loop-run-time.md`).

## Repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells, one block each, with the reason for each size beside the device |
| `netlist/` | `azorel.spice`, the hand-written top level with the estimated wire loads, and `coil.spice`, the tank coil's pi model |
| `rtl/` | the controller, `azorel_ctrl.sv` (see `doc/logic.md`) |
| `flow/` | the controller's OpenROAD flow settings, constraints and the script that runs it and OpenSTA (`flow/README.md`) |
| `benches/` | ngspice benches `osc`, `detector` and `pfd_cp`, the loop bench, and the controller's logic and reset benches |
| `model/` | the behavioural loop (Verilog-A oscillator, XSPICE dividers, behavioural blocks in the cells' port order), the block fits at a corner (`fit.tcl`), the linear loop (`linear.tcl`), the model bench (`azorel.tcl`), parameters at typical and the controller's d_cosim harness; `model/README.md` gives the equations |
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
| vco | outp outn ct vctrl band3..band0 vbias_tail vb_var en vdd vss | NMOS cross-coupled pair, PMOS tail into the coil's centre tap, 4-bit cap_cmim bank, MOS varactor; frequency rises with vctrl, a larger band code is a lower band |
| isobuf | inp inn outp outn vbias vdd vss | AC-coupled 5 mA differential stage, non-inverting, between tank and sampler |
| sampler | inp inn clk_s clk_sb vsp vsn vdd vss | track-and-hold on cap_cmim, tracking while clk_s is high, and a dummy in antiphase |
| pulser | ref_in clk_s clk_sb pul ref_cmos clk100 wcode4..wcode0 ss_en vdd vss | 50 ohm termination, self-biased receiver, sampling clocks, pulse of 0.25 to 1.5 ns after the sampling edge, ref/2 |
| gm | vsp vsn pul clk_s vctrl ibias vref_win vref_trim win_out trim_cmp vdd vss | degenerated pair whose output, -g_m(vsp-vsn), flows into vctrl while pul is high; window comparator; replica trim comparator |
| lpf | vctrl vss | 3.3 kohm rppd with 60 pF, and 3 pF, cap_cmim |
| div2 | inp inn outp outn ibias vdd vss | CML master-slave divide-by-2, AC-coupled from the tank |
| div16 | inp inn div_out vdd vss | CML-to-CMOS converter and four TSPC divide-by-2 stages |
| pfd_cp | ref div fll_en dz_lock clamp vmid vctrl vref_lo vref_hi up_seen dn_seen slow_seen fast_seen vc_low vc_high clr ibias vdd vss | PFD, dead zone D_acq or D_lock on the difference pulses, 0.6 mA pump (UP sources into vctrl), clamp, sticky pump and slip flags, and two latches on vctrl at the window edges, clocked by ref |
| bias | en ib_vco ib_iso ib_gm ib_div2 ib_pfd ib_out vmid vb_var vref_win vref_trim vref_lo vref_hi vdd vss | beta multiplier with start-up, six 50 µA outputs, rppd ladder for vmid, the comparators' references (0.711 and 0.20 V at tt) and the window edges (0.35 and 0.85 V) |
| outbuf | fullp fulln halfp halfn half outp outn ibias vdd vss | an always-on input stage for each rate, selection after them by half, CML driver |

The coil is a pi model: 0.5 nH and 1.83 ohm from each end to the centre tap (L_diff 1 nH, Q 11 at 6.4 GHz) and
25 fF from each end to the substrate. Wire loads are estimated at 0.15 fF/µm from a floorplan of about
600 x 500 µm and are placed on the nets between blocks in `netlist/azorel.spice`.
