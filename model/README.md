# Behavioural model

The behavioural loop runs the whole of Azorel at tt in about 75 CPU seconds for 1.5 µs, so we use it to check the loop dynamics and the lock verdict before the transistor cells exist. Every subcircuit in `blocks.spice` has the port order of the cell it stands in for, so the cells can replace their models one at a time in `loop_tt.spice`.

## Oscillator

`vco.va` integrates the phase, in cycles, on its `phase` terminal and drives a sine on outp and outn around vcm. The bank and the varactor add capacitance to the tank, so the model reads its frequency as

    (f_top / f)² = 1 + step·band + (c1 + d1·band)·dv + (c2 + d2·band)·dv² + (c3 + d3·band)·dv³,   dv = vctrl - vmid

where band is the code read from band3..band0 against vdd/2, so a larger code is a lower frequency. The d terms let the varactor's share of the tank fall as the bank grows. The defaults put band 8 at 6.39 GHz with 225 MHz/V at vmid, the plan's values; the model bench replaces them with a fit at the corner.

| Parameter | Default | Meaning |
|---|---|---|
| f_top | 6.95 GHz | band 0 at vmid |
| step | 0.022869 | bank capacitance per code, relative to band 0 |
| c1, c2, c3 | -0.083306, 0, 0 | varactor, per volt to the third power |
| d1, d2, d3 | 0 | change of c1 to c3 per code |
| vmid | 0.6 V | centre of the control window |
| vcm | 0.6 V | output common mode |
| amplitude | 1.0 V | differential peak |
| vdd | 1.2 V | sets the band threshold |

The vco cell has no half-rate input, so the output buffer's mode shift lives beside the model: `mode_step_model` (ports half, phase, vdd, vss) injects cphase·shift into the oscillator's phase node while half is high, for example `Xmode half xvco.phase vdd 0 mode_step_model shift={osc_mode_shift}`. shift is the half-rate frequency minus the full-rate one.

The phase terminal has no DC path, so the testbench must start it with `.ic`, for example `.ic v(xvco.phase)=0.6` for a start 0.6 of a cycle into the sine. We tried to pin it inside the module with `analysis("static")`, but ngspice does not flag the transient operating point as static to OSDI models.

The model is compiled with OpenVAF and loaded before the deck is parsed, either by a line `osdi /path/to/build/model/vco.osdi` in a `.spiceinit` beside the deck or by `pre_osdi` in its control section. A Makefile rule:

    build/model/vco.osdi: model/vco.va
    	@mkdir -p $(@D)
    	openvaf $< -o $@

## Blocks

| Subcircuit | What it does |
|---|---|
| vco_model | the oscillator above (ct, vbias_tail, vb_var and en are not used) |
| isobuf_model | gain 0.6 without delay, output common mode 0.6 V |
| sampler_model | switch of 33 ohm whose conductance follows (clk_s/vdd)², onto 150 fF per side, conducting only over the end of each track phase (from 2.15 ns after clk_s rises: 0.30 ns at 204.7 MHz, 60 time constants) |
| pulser_model | 50 ohm termination, clk_s falls as ref_in rises through 0.4 V, pul from a 1 V/ns ramp started by ref_cmos (100 ps lead, width 0.25 ns + code·1.25 ns/31 from wcode), clk100 from a toggle flip-flop |
| gm_model | current -g_m·(vsp-vsn) into vctrl while pul is high, g_m = 72 µS, window comparator at ±0.3 V clocked by the fall of pul, replica trim comparator high when the pulse is longer than tau_target (0.5 ns, code 6.2) |
| lpf_model | R 3.3 kohm to C1 60 pF, C2 3 pF |
| div2_model, div16_model | XSPICE toggle flip-flops, 20 ps for the ÷2 and 30 ps for each ÷2 of the ÷16, about 165 ps from a tank crossing to div_out |
| divider_phase_model | ÷32 read from the oscillator's phase node: div_out rises as the phase passes 1 + 32k (as the flip-flops do from a start at 0.6) and falls 16 cycles later, each edge `delay` after that tank crossing (an XSPICE buffer after a bridge); the model and logic decks use it in place of div2_model and div16_model |
| pfd_cp_model | XSPICE PFD with a 50 ps reset delay, dead zone D_acq 70 ps or D_lock 250 ps chosen by dz_lock, 0.6 mA pump whose current fades within 0.1 V of either rail, clamp of 1 kohm, sticky flags set only by pump pulses of 10 ps or more, vc_low and vc_high from vctrl against vref_lo and vref_hi at each reference edge |
| bias_model | vmid, vb_var and the ladder taps (vref_lo 0.35 V, vref_hi 0.85 V) as fractions of en, which the controller drives to vdd |

The sampler turns off over about 15 ps rather than at once. A hold that is sharper than the time step lets the time grid around each reference edge move the lock point (see the failure note on the sampler). The turn-off and the 5 ps time constant delay the held voltage, so the loop locks with the oscillator crossing about 6.2 ps ahead of the reference edge. This is a delay and not a phase error.

Every model deck includes `params_tt.spice`, which holds the parameters at typical. Until the blocks are fitted it repeats the subcircuits' defaults.

## Controller

`cosim.tcl` builds decks of the whole model with the controller RTL (`rtl/azorel_ctrl.sv`) running in Icarus through XSPICE `d_cosim`. The wrapper `azorel_ctrl_cosim.sv` gives d_cosim one input vector and one output vector, can start the controller from a preset state (band, trim code, lock, earlier losses) and writes every change of the controller's outputs and flag inputs to `ctrl_events.log` in the run folder. The register bus and the reset come from a `d_source` file. A case is a dict of options (reference frequency and delay, start voltages, preset, bus accesses, a reference phase step, a divider delay step, block parameters and a condition that ends the run), and `cosim::run FOLDER OPTIONS` compiles, writes the deck and runs it:

    source model/cosim.tcl
    cosim::run build/cold [dict create f_ref 195.3e6 stop 8e-6 stop_when {lock rise 0}]
    cosim::events build/cold

d_cosim maps the first node of a vector to its most significant bit, and it passes the controller's outputs to ngspice at its next input event, so they arrive up to half a clk100 period after their edge. The logic bench's decks use an 8 ps maximum step because the adc_bridges that read the divider and the flags add up to one step of jitter, and its timings were set at that step (the divider's `delay` is 171 ps there, which gives the 172 ps that the flip-flop dividers took at that step). The model bench's cases use 50 ps (below).

Two things set a case's cost, not the step limit: the flip-flop dividers' events on every tank crossing (about 14 time points a tank cycle), and the sampler following the 6.4 GHz sine through its 5 ps time constant for half of each reference period. The divider read from the phase and the sampler that conducts only near its edge leave the time points at the reference edges. A cold start at tt (recorded parameters, the same deck) then ran 11.66 µs to lock in 162 s of ngspice's analysis time at a 50 ps limit against 400 to 450 before, locking at the same time with the same vctrl (0.69449 V) at 20 and 50 ps; at 100 ps it locked 1.3 µs later, so the model keeps 50 ps.

## Loop at tt

The detector gain is K_SS = g_m·A·τ/T_ref = 72 µS · 0.6 V · 0.5 ns / 5 ns = 4.32 µA/rad. Above the zero the filter looks like R, so the crossover is near K_SS·R·K_VCO = 4.32 µA/rad · 3.3 kohm · 1.41e9 rad/s/V = 2.0e7 rad/s, or 3.2 MHz. Solving |L| = 1 with C1 and C2 (plus the 45 fF of wire) gives 3.10 MHz. The zero 1/(2π·R·C1) is at 0.80 MHz and the pole at 16.6 MHz, so the phase margin is atan(3.10/0.80) - atan(3.10/16.6) = 75.5° - 10.6° = 64.9°. The closed-loop -3 dB bandwidth is 4.5 MHz.

`loop_tt.spice` starts in band 8 (6.39 GHz at vmid) with vctrl at 0.640 V, 1 MHz below lock, and the sampling phase 25 ps from the nearest crossing. The dead zone is D_lock and the sampler path is on, as after handover.

| Result (max step 3 ps) | Value |
|---|---|
| end of the first 20-cycle window that passes the verdict | 435 ns |
| sampling phase within 1 ps of final | 495 ns |
| sampling phase within 0.1 ps of final | 750 ns |
| largest undershoot | -2.8 ps at 150 ns |
| final sampling phase | 6.2 ps |
| spread over the last 20 cycles | below 0.001 ps |
| vctrl at the end | 0.6444 V |
| pump pulses | 0 |
| CPU time | 74 s |

A run with a 2 ps maximum step ends at 6.223 ps against 6.215 ps. A time-domain calculation of the linear loop with ideal sampling follows the run within 0.6 ps at every edge. The table predates the sampler that conducts only near its edge: with it, `make model-lock` ends locked at 6.32 ps from 25.4 ps, with no pump pulse and no window drop, in 87 CPU seconds (2026-12-21).

## Judging a run

`scripts/lock_verdict.tcl` reads the deck's `wrdata` file and prints the verdict:

    tclsh scripts/lock_verdict.tcl loop_tt.txt

The columns of `loop_tt.txt` are the defaults of the script.

| Column | Signal |
|---|---|
| 2 | v(outp)-v(outn) |
| 4 | v(ref_in) |
| 6, 8 | up_seen, dn_seen |
| 10, 12 | slow_seen, fast_seen |
| 14 | win_out |
| 16 | vctrl |
| 18, 20 | div_out, ref_cmos |

Odd columns hold the time. The sampling phase is the reference edge (rising through `-ref_threshold`, 0.4 V) minus the nearest rising zero crossing of the oscillator, so it is positive when the oscillator crosses first. Inside the judged window each edge is matched to the crossing nearest to the edge less the final phase, and the cycles of a period are counted between the crossings matched to its two edges. A plain count between the edges would read 31 and 33 in turn whenever a locked loop holds its crossing within its jitter of the edge, and a lock point near half an oscillator period would flip between neighbouring crossings. A flag already high when the window opens counts as one pump pulse, and `-window` takes columns that must stay high, such as win_out.

## Fitting at a corner

`fit.tcl` (namespace `fit`) measures the transistor cells at the corner through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` with short decks made for the fit, two at a time as separate ngspice processes, and `fit::characterise DIR` returns the fitted values in SI units. `fit::model_params` turns them into the `.param` file that the model decks include.

| Deck | Blocks | What is fitted |
|---|---|---|
| osc_0, osc_7, osc_15 | vco with coil, wire loads, isobuf into 220 fF, div2 into div16, outbuf | one frequency a cycle over a 5 ns ramp of vctrl from 0.35 to 0.85 V, fitted to the form above over all three bands; band 7 also gives the mode shift (half on and off at 0.85 V), the delay of div2, and the time from a tank crossing to div_out modulo a tank cycle (the divider's count decides which crossing an edge follows) |
| detector walk | pulser, sampler, isobuf and gm on a tank driven at 6.4 GHz, as in the detector bench, five settling periods first | 8 periods with the sampling phase walking one cycle at code 12: A from a sine fit of the held voltage, g_m from charge = -g_m·held·width, the held zero on the isolation buffer's output (where the loop bench places its runs) |
| trim | the same, reference period exactly 5 ns with the sample at the held zero | codes 0, 4, …, 28, 31, then every code between the last low and first high of trim_cmp: the trim code and the pulse width against code |
| window | the same, at code 12 | twelve sampling phases 9 degrees apart about the held zero: the window threshold |
| acq, lock | pfd_cp with the filter held at 0.6 V | the divider's edge walked 10 ps (D_acq, upward) and 20 ps (D_lock, downward) a period: the zone where the charge first passes 2 fC, and the pump current from the slope beyond it |
| filter | lpf | R, C1 and C2 from the admittance at 1 kHz and 100 MHz |

The detector's charge per radian at the lock point is g_m·A·τ, and the model's g_m is scaled so that the pulser model's own width law (0.25 ns + 1.25 ns·code/31) gives the same charge at the trim code. The trim code is where the search ends, the lowest code at which trim_cmp is high with the sample at the held zero, where the loop reads it; the crossing of the replica and reference charges is printed beside it and differs by the comparator's offset. A comparator that never changes state leaves its value out (`window_error`, `trim_error`), and the model bench then fails after printing the rest.

## Model bench

`azorel.tcl` is the command bench `model`. It fits the blocks, then works out the loop rows:

- `bw_mhz` and `pm_deg` from the linear loop (`linear.tcl`) at the trim code, with K_VCO of the band that holds 6.4 GHz taken at vctrl 0.35 and 0.85 V. The open-loop gain is

      L(s) = K_d · Z(s) · 2π·K_VCO / s · exp(-s·t_d),   K_d = g_m·A·τ / T_ref

  with Z(s) the filter (C2 plus 45 fF of wire) and t_d the pulse's lead plus half its width. The worst bandwidth is the one nearest a limit of 3 to 8 MHz, and the worst margin the smaller.
- A phase-step check: the behavioural loop started 16 ps from lock (about 10 ps beyond its settled phase, at the fitted lock voltage) must follow the sampled linear loop within 20 % of the step.
- `lock_us`: cold starts through the controller (d_cosim) with the reference at 195.3 and 204.7 MHz, from reset release to the lock flag, each stopped at lock or at 21 µs. Every start begins at the register default band 8. The cases run at a 50 ps step limit with the divider at the fitted phase after a tank crossing (`model::divider_delay`); each stays under 3 CPU minutes.
- `mode_code_changes` and `mode_lock_drops`: from a preset lock in the fitted band at its control voltage for 6.4 GHz, half rate is written on at 0.5 µs and off at 1.5 µs, with the fitted mode shift applied. The model sees the preset band and code from time zero (the wrapper's `PRESET_OUTPUTS`), while the controller takes its preset state about 30 ns after reset.

`model::phase_step_response DIR PARAMETERS START` gives the behavioural loop's phase at each reference edge for a start (vctrl, vfilter and phase_error, the sampling phase at the first edge), for the loop bench to compare with transistor runs.

## Results

Figures from `signoff sim signoff/azorel.toml model --corner C` on the schematic, one run a corner on
2026-12-21 (tt beside the logic bench, slow and fast side by side). Times are ngspice's analysis times, which
this ngspice counts as the elapsed time of each run. Every corner prints its five figures from
parameters fitted in the same run.

| Fitted at the corner | tt | slow | fast |
|---|---|---|---|
| band that holds 6.4 GHz, its vctrl | 6, 0.509 V | 5, 0.475 V | 7, 0.635 V |
| K_VCO at 0.35 / lock / 0.85 V | 160 / 246 / 161 MHz/V | 192 / 229 / 117 MHz/V | 93 / 286 / 220 MHz/V |
| mode shift (half rate minus full rate) | 0.38 MHz | 0.24 MHz | 0.70 MHz |
| A, g_m | 0.439 V, 59.4 µS | 0.331 V, 53.3 µS | 0.499 V, 65.2 µS |
| trim code (charges equal at), window threshold | 12 (22.9), 0.167 V | 4 (12.3), 0.170 V | 20 (31.9), 0.156 V |
| D_acq, D_lock, pump | 72 ps, 321 ps, 0.66 mA | 101 ps, 421 ps, 0.77 mA | 59 ps, 241 ps, 0.67 mA |
| R, C1, C2 | 3.29 kΩ, 60.1 pF, 3.00 pF | 3.69 kΩ, 66.2 pF, 3.30 pF | 2.94 kΩ, 54.1 pF, 2.70 pF |
| `bw_mhz`, `pm_deg` (worst window edge) | 3.08 MHz, 61.6° (0.35 V) | 1.41 MHz, 51.4° (0.85 V) | 2.46 MHz, 54.2° (0.35 V) |
| phase-step check against the linear loop | 3.5 % | 5.0 % | 3.5 % |
| cold starts, 195.3 / 204.7 MHz (`lock_us` the longer) | 13.47 / 9.35 µs | 11.68 / 10.05 µs | 12.74 / 11.82 µs |
| mode change: codes moved, lock drops | 0, 0 (band 6) | 0, 0 (band 5) | 0, 0 (band 7) |
| analysis time of the cold starts, mode case, phase-step check | 146, 99, 26, 40 s | 139, 115, 27, 31 s | 150, 136, 25, 37 s |
| fit, analysis time | 684 s | 609 s | 606 s |
| bench (`cpu_s`) | 16.6 min | 15.4 min | 15.9 min |

The trim codes move against A over the corners (`doc/failures/gm-trim-replica-offset.md`), and K_VCO at the ends
of the window is well below the plan's 225 MHz/V, so the bandwidth misses 3 MHz at slow and fast. Each case
stays under 3 minutes since the divider is read from the oscillator's phase and the sampler conducts only
near its edge (`doc/failures/model-case-cost.md`); the fit's detector runs, in three steps after five settling
periods each, take most of the rest.
