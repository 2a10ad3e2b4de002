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
the typical corner. This release adds the controller RTL with its self-checking bench around the behavioural
model, the model fitted from short block runs at every corner, and the specification's two-run form at every
corner: a settling run on the model's oscillator and dividers with every other block as transistors, and ten
reference cycles on transistors alone. The model's loop rows, the ten-cycle runs, the model's agreement, the
logic's flow and the layout are not met or not built yet, and every such row is listed in `signoff/pending`.

## Results

Every figure is the worst over tt, slow (ss, 1.14 V, 125 °C, passives wcs) and fast (ff, 1.26 V, -40 °C,
passives bcs), except where the row names one corner, and comes from the schematic (xschem netlists of the leaf
cells with the kit's junction areas and the estimated wire loads) unless it says model. No block is drawn yet,
so nothing comes from an extracted layout. The static error is the worst of ten fixed-seed mismatch samples at
tt. Every figure comes from a local run of `.ci/run` on commit be68332 (a clean clone, empty HOME, on
2026-12-21), whose circuits, benches and model are this commit's.

`build/signoff/azorel/spec/table.md` holds the full table after a run of `make test`.

| Row | Figure | Limit | Bench | Status |
|---|---|---|---|---|
| Lowest frequency | 5.92 GHz (fast) | at most 6.25 GHz | osc | met |
| Highest frequency | 6.90 GHz (slow) | at least 6.55 GHz | osc | met |
| Band overlap | 38.5 % of a step (slow) | at least 30 % | osc | met |
| Mode shift | 0.086 MHz (slow) | at most 1 MHz | osc | met |
| Static phase error, mismatch included | 5.14 ps (tt, sample 1; 0.75 ps without mismatch) | at most 5 ps | detector | not met |
| Held swing A at the sampler (project row) | 0.334 V (slow; 0.439 V at tt, 0.501 V at fast) | at least 0.5 V | detector | not met |
| Pump charge at zero phase error (project row) | 0.0055 fC (slow) | at most 1 fC | pfd_cp | met |
| Pump charge 20 ps inside the zone (project row) | 0.031 fC (slow) | at most 1 fC | pfd_cp | met |
| Wrong or missing charge 20 ps outside the zone (project row) | 0 cases | 0 | pfd_cp | met |
| D_lock - D_acq (project row) | 187 ps (fast; 251 ps at tt) | at least 160 ps | pfd_cp | met |
| Missed slip flags, one and two bands both ways (project row) | 0 cases | 0 | pfd_cp | met |
| vc_low threshold (project row) | 0.333 V (slow) to 0.369 V (fast) | 0.30 to 0.40 V | pfd_cp | met |
| vc_high threshold (project row) | 0.807 V (slow) to 0.894 V (fast) | 0.80 to 0.90 V | pfd_cp | met |
| Window comparators' hysteresis (project row) | 3.5 mV (fast) | at most 10 mV | pfd_cp | met |
| Window comparators of the wrong sense (project row) | 0 cases | 0 | pfd_cp | met |
| Lock of the whole transistor loop | locked: 32 cycles in each of the last 20 of 68, spread 1.39 ps, win_out in window, no pump pulse; started 24.1 ps and -0.14 MHz off | locked | loop, tt | met |
| Supply power, locked loop | 21.5 mW (tt) | at most 36 mW | loop, tt | met |
| Model against the whole transistor loop, phase step | 12.3 % of the peak (tt) | at most 20 % | loop, tt, model and schematic | met |
| Settling run locks (model oscillator and dividers, every other block transistors) | locked at every corner in 70 cycles: spread 0.71 ps (tt), 1.09 ps (slow, trim code 4) and 0.52 ps (fast) | locked | loop | met |
| Pump pulses while the settling run is locked | 0 at every corner | 0 | loop | met |
| Ten transistor cycles from 3 ps beside the settled phase | fast locked by its rule (moved 3.37 ps of 3); tt moved 0.35 ps (share 0.115) and slow 0.79 ps away (share -0.26); 32 cycles in each, no pump pulse and no window drop at every corner; the best of three recorded attempts | locked by its own rule | loop | not met |
| Model against the settling run, phase step | 27.3 % (slow; 24.6 % at tt, 19.0 % at fast) | at most 20 % | loop, model and schematic | not met |
| Loop bandwidth after trim | 1.41 MHz (slow, vctrl 0.85 V; 3.08 MHz at tt, 2.46 MHz at fast) | 3 to 8 MHz | model | not met |
| Phase margin after trim | 51.4° (slow, vctrl 0.85 V; 61.6° at tt, 54.2° at fast) | at least 50° | model | met |
| Cold start | 13.47 µs (tt, 195.3 MHz) | at most 20 µs | model with the logic | met |
| Codes moved by mode changes | 0 at every corner | 0 | model with the logic | met |
| Lock drops on mode changes | 0 at every corner | 0 | model with the logic | met |
| Failed checks of the logic bench | 0 of 20 | 0 | logic, model at tt | met |
| Calibration that can't succeed raises cal_fail | raised | raised | logic, model at tt | met |
| Outputs unknown after reset | 0 | 0 | reset, Icarus | met |

The reference spur, the jitter estimate and the logic's flow rows are not built yet. `signoff/pending` lists every
row above that is not met, with its reason, and every part not built.

## Commands

| Command | What it does |
|---|---|
| `make lock` | The main job: the loop bench at typical (whole transistor loop, settling run and ten cycles), its verdicts, and `doc/plots/lock.png` |
| `make rtl-check` | Synthesises the controller with Yosys (`read_slang`) and fails on an error |
| `make test` | Builds from source, runs the project's tests and the behavioural loop, `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

`make test` fails when signoff says SIGNOFF FAIL. Only SIGNOFF PASS is signed off; while rows stand in
`signoff/pending` the verdict is SIGNOFF OPEN.

## Tools

The project needs the machine's `signoff` command, which is its sign-off: it runs the benches at the corners,
judges every row and holds the locked limits. Besides it: ngspice 45 with OSDI and its Icarus library for
d_cosim (`ivlng`), Icarus Verilog 13, Yosys with `read_slang`, xschem, OpenVAF, Tcl 8.6 with tcltest, GNU make,
the IHP SG13G2 kit under `$PDK_ROOT`, Magic and KLayout for the drawn blocks (`make layout`), and gnuplot for
the plots. `.ci/run` installs the
Debian packages and checks that the others are on the machine.

## How the loop bench runs

The loop bench (`benches/loop.tcl`) stands in for the sequencer with preset codes, dz_lock high, and the
sampler path and the pump off until the loop closes. At typical the presets are fixed (band 6, pulse-width code
12, about 0.77 ns), because the whole deck starts before anything is fitted. At slow and fast the band, the code
and a first control voltage come from the corner's fit (`model/fit.tcl`).

The open-loop probes come first. The tank gets a 100 mV kick and the dividers a given state, so a probe
predicts the oscillator and divider phases of every later run from the same start. The first probe runs 60 ns
and measures its frequency from 40 ns on, because the bank, varactor and buffer bias nodes take about 60 ns to
settle after a kick about the wrong common mode. It gives the tank's settled common mode, and every later run
kicks the tank about that (`doc/failures/loop-start-frequency.md`). Further probes of 24 ns move vctrl until the
oscillator is within 0.3 MHz of 6.4 GHz. The first probe also gives the settled voltage across the reference
receiver's coupling capacitor, which every later run starts with, so that the sampling edge does not drift
behind the receiver's 15 ns coupling (`doc/failures/loop-receiver-drift.md`). Each run's operating point comes
from the first of four hints (a side for the trim comparator's latch, or a shunt on every node) with which a
10 ps trial of the same deck converges.

Every run is placed from the transistor detector's held zero: the phase, after the isolation buffer's rising
crossing, at which the held sample crosses zero rising, from the fit's detector walk at the corner (at tt the
walk runs beside the probes).

At typical the whole transistor deck is then launched as its own ngspice process, with the reference placed so
that the sampler sees the held zero 25 ps early at the first edge after the loop closes, and the divider's edge
nearest the PFD's reference edge. The sampler path and the pump come on together between two reference edges,
as at handover, and the run goes on for 68 reference cycles. Lock is judged on the last 20: exactly 32
oscillator cycles in each, a sampling-phase spread under 2 ps from interpolated crossings, win_out in window
and no pump pulse beyond D_lock (the sticky up and down flags stay low). The bench prints the initial phase
error folded into one oscillator period, the open-loop frequency error at the preset and the final control
voltage.

At typical the fit (`model/fit_run.tcl`) starts as its own process beside the probes, since the whole deck
starts before anything is fitted; at slow and fast it runs first and gives the presets.

Beside the whole deck, and at slow and fast on their own, run the two runs of the specification's two-run form.
The settling run keeps every block as transistors except the oscillator and the dividers, which are the model's
fitted at the corner (`netlist/azorel.spice` with those four instances swapped by the bench). It starts from the
model's control voltage for 6.4 GHz, 15 ps from the held zero, and runs 70 reference cycles, judged as the whole
deck is; its pump pulses over the judged cycles are `fll_pulses`. The ten reference cycles on transistors
alone start 3 ps from the transistor detector's settled phase, where its held sample crosses zero as the fit's
walk at the corner reads it on the isolation buffer's output (the settling run's phase does not carry over from
the model's oscillator, `doc/failures/loop-ten-cycles-start.md`): each of the ten must hold exactly 32 oscillator
cycles, the phase must move toward the settled phase by at least a third of the offset, win_out must stay in
window and the pump must not fire (`crossings::correction`). The model's phase-step response from the same
error is held against the settling run and, at typical, against the whole deck; the largest difference as a
share of the transistor response's peak is `settle_model_error_pct` and `model_error_pct`.

## Run time

The benches print ngspice's analysis time (`cpu_s`, or `cpu_minutes` for the loop bench). This ngspice counts
it as the elapsed time of each run, not its processor time, so runs that share cores, or run at a lower
priority, read long. The figures below add up those elapsed times, from the local CI run on commit be68332;
the budgets are the architecture's.

| Bench | Runs in `make test` | Minutes a run | Minutes in all | Budget |
|---|---|---|---|---|
| loop | every corner: fit, probes, ten cycles beside the settling run (70 cycles); at tt also the whole deck (68 cycles), launched first, and the detector walk beside the probes | 72 (slow) to 154 (tt) | 301 | 75 a corner |
| model | 3 corners: block fits (the detector in three steps), linear loop, phase-step check, two cold starts and the mode case, at nice 10 | 66 to 67 (fit 48 to 50); 15.4 to 16.6 (fit 10 to 11.4) in runs with two benches on the machine | 199 | 20 a corner |
| logic | once, 18 cases on the model with the controller, 4 at once, at nice 10 | 68; 21 beside one model bench | 68 | 15 |
| detector | 3 corners and 10 mismatch samples at tt, 16 phase steps after 5 settling cycles | 2.3 to 3.2 | 35 | 3 a run |
| osc | 3 corners, 16 band ramps, the mode step and the supply step | 9.2 to 10.8 | 29 | 5 in all |
| pfd_cp | 3 corners | 5.5 to 6.3 | 18 | 3.5 in all |
| reset | once, Icarus | below 0.1 | below 0.1 | |
| behavioural loop (`make model-lock`) | tt, 1.5 µs | 1.5 | 1.5 | |

Every model case runs at a 50 ps step limit, with the divider read from the oscillator's phase and a sampler that
conducts only near its edge (`model/README.md`), and stays under 3 minutes (139 to 150 s for a cold start beside
another bench). The model and logic benches, and the fit that the loop bench runs beside its probes at tt, start
their ngspice runs at nice 10, so that the loop bench's own runs, above all the whole transistor deck, keep their
cores. In the local CI run on commit be68332 the spec checks ended 74 minutes after the run started (71 minutes
of signoff's spec group, against 87 in the run on commit f491a93), and its three faults were caught in the 27
minutes after them (the vc_low latch's inputs swapped, the band search on the pump flags, and the g_m stage's
degeneration resistor at twice its length, which drops the model's phase margin to 43.5° at slow and 48.0° at
fast): 100.5 minutes in all, inside CI's 120 but over the 90 that the architecture allows. The g_m fault reruns
the model bench at three corners, two at a time, so the fit's length sets that stage. The fit, and the loop,
logic, osc and pfd_cp benches are over their budgets.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells, one block each, with the reason for each size beside the device |
| `netlist/` | `azorel.spice`, the hand-written top level with the estimated wire loads, and `coil.spice`, the tank coil's pi model |
| `rtl/` | the controller, `azorel_ctrl.sv` (see `doc/logic.md`) |
| `benches/` | ngspice benches `osc`, `detector` and `pfd_cp`, the loop bench, and the controller's logic and reset benches |
| `model/` | the behavioural loop (Verilog-A oscillator, XSPICE dividers, behavioural blocks in the cells' port order), the block fits at a corner (`fit.tcl`), the linear loop (`linear.tcl`), the model bench (`azorel.tcl`), parameters at typical and the controller's d_cosim harness; `model/README.md` gives the equations |
| `scripts/` | measurements (crossings, lock and ten-cycle verdicts, band overlap and pushing, static error) and plot generators |
| `tests/` | tcltest tests of the measurements, the fits and the logic checks, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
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
