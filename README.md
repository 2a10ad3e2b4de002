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
                     '-- ref_cmos, clk100 --> logic (not built yet)
```

This release is the first whole loop on transistors: every analog block is a first-cut transistor cell, and the
loop reaches and holds lock at the typical corner. The logic, the model's corners and the layout come later,
and every row that is not met or not built yet is listed in `signoff/pending`.

## Results

RESULTS_TABLE

Every figure above is from the schematic (xschem netlists of the leaf cells with the kit's junction areas and
the estimated wire loads). No block is drawn yet, so nothing comes from an extracted layout. The runs are the
ones that `make test` makes; `build/signoff/azorel/spec/table.md` holds the full table after a run.

## Commands

| Command | What it does |
|---|---|
| `make lock` | The main job: the whole transistor loop at typical, its lock verdict, and `doc/plots/lock.png` |
| `make test` | Builds from source, runs the project's tests and the behavioural loop, `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

`make test` fails when signoff says SIGNOFF FAIL. Only SIGNOFF PASS is signed off; while rows stand in
`signoff/pending` the verdict is SIGNOFF OPEN.

## Tools

The project needs the machine's `signoff` command, which is its sign-off: it runs the benches at the corners,
judges every row and holds the locked limits. Besides it: ngspice 45 with OSDI, xschem, OpenVAF, Tcl 8.6 with
tcltest, GNU make, the IHP SG13G2 kit under `$PDK_ROOT`, and gnuplot for the plots. `.ci/run` installs the
Debian packages and checks that the others are on the machine.

## How the loop bench starts

The loop bench (`benches/loop.tcl`) stands in for the sequencer with preset codes: band 6, pulse-width code
WCODE, dz_lock high, the sampler path and the pump off. It first runs the deck open loop (28 ns each) until the
oscillator is within 1 MHz of 6.4 GHz, which gives the preset control voltage. From the same run it places the
reference so that, at the fifth reference edge, the sampler sees the oscillator's crossing 25 ps early (a sixth
of a cycle) and the divider's edge lies nearest the PFD's reference edge. The sampler path and the pump then
come on together between two reference edges, as at handover, and the run goes on for 100 reference cycles.

Lock is judged on the last 20 reference cycles: exactly 32 oscillator cycles in each, a sampling-phase spread
under 2 ps from interpolated crossings, and no pump pulse beyond D_lock (the sticky up and down flags stay
low). `scripts/lock_verdict.tcl` does the judging for every loop run, behavioural or transistor.

## CPU time

CPU_TABLE

## Repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells, one block each, with the reason for each size beside the device |
| `netlist/` | `azorel.spice`, the hand-written top level with the estimated wire loads, and `coil.spice`, the tank coil's pi model |
| `benches/` | ngspice benches `osc`, `detector` and `pfd_cp`, and the loop bench |
| `model/` | the behavioural loop: Verilog-A oscillator, XSPICE dividers, behavioural blocks in the cells' port order |
| `scripts/` | measurements (crossings and lock verdict, band overlap, static error, pump charge) and plot generators |
| `tests/` | tcltest tests of the measurements; their inputs are in `tests/cases/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review table, design failure notes and plots |

## Interfaces

INTERFACE_TABLE
