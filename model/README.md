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

`fit.tcl` (namespace `fit`) measures the transistor cells at the corner through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` with short decks made for the fit, and `fit::characterise DIR` returns the fitted values in SI units. The decks run in six steps, each placed by the one before, as separate ngspice processes, at most `fit::jobs` (2) at a time; the model bench's own cases use the same limit. Each process runs under `/usr/bin/time`, and `cpu_s` is the sum of their user and system seconds. `fit::model_params` turns the values into the `.param` file that the model decks include.

| Step | Deck | Blocks | What is fitted |
|---|---|---|---|
| 1 | receiver | pulser on the detector runs' reference | the receiver's input 1 to 2 ns before the last of 12 edges, which the detector runs start from |
| 1 | osc_0, osc_15 | vco with coil, wire loads, isobuf into 220 fF, div2 into div16, outbuf | the bank's end bands held at 0.35, 0.5, 0.7 and 0.85 V, 1.3 ns each; with the tuning form they give the band that holds 6.4 GHz |
| 1 | acq, lock | pfd_cp with the filter held at 0.6 V | the divider's edge walked 15 ps a period over 14 periods (D_acq, upward) and 30 ps over 15 (D_lock, downward): the zone where the charge first passes 2 fC, and the pump current from the slope beyond it |
| 1 | filter | lpf | R, C1 and C2 from the admittance at 1 kHz and 100 MHz |
| 2 | osc at that band | as osc_0 | vctrl held at 0.25 V for 30 ns from the kick, measured over its second half, then at 0.35 to 0.85 V in steps of 0.1 V, 1.5 ns each, measured over the last 0.9 ns; at 0.85 V half rate off, on and off again, 1.5 ns each: the mode shift, the delay of div2, the time from a tank crossing to div_out modulo a tank cycle, and the tank's differential peak and common mode at each level |
| 3 | walk | pulser, sampler, isobuf and gm on a tank driven at 6.4 GHz with the oscillator's differential peak and common mode at the lock voltage (from step 2), as in the detector bench | one settling period, then 8 with the sampling phase walking one cycle at code 12: A from a sine fit of the held voltage, g_m from charge = -g_m·held·width, the held zero on the isolation buffer's output (where the loop bench places its runs) |
| 4 | fixed | the same, reference period exactly 5 ns | four periods at the walk's zero: the held voltage of a sample that stays at one phase, which places the lock point |
| 5 | search | the same | four settling periods at the lock point, then the controller's 5-step search of the code on trim_cmp, each code held for 32 periods and read at the end of its hold: the trim code where the search ends |
| 6 | window | the same, at code 12 | one settling period, then eight phases placed where a sample at one phase holds ±0.04, ±0.11, ±0.18 and ±0.25 V about the lock point: the window threshold from what they hold |

The tuning fit takes the form above through every held point, with the held band's points weighted ten times, so the model follows the band in use closely (within 0.4 MHz at tt) and the end bands to 15 to 30 MHz. K_VCO in each 0.1 V slice of the window (0.35 to 0.45 V and so on up to 0.85 V) is the slope between the two held points of the band in use that bound it, not the fit's slope, and K_VCO at lock is the fit's slope at the lock voltage, which is also the gain the behavioural loop runs with there. After each 0.1 V step the frequency goes on creeping by 10 to 20 % of the step for a few nanoseconds (the varactors' bias behind their coupling capacitors). Equal steps leave every point about the same lag, so the slopes between points hardly see it, and the mode shift is taken against the mean of the full-rate frequency before and after.

The held band's first level is 30 ns long and its frequency is read over the second half. The varactor gates are biased through about 27 kΩ behind 0.1 to 0.3 pF of coupling, so they recover from the start-up kick with a time constant near 10 ns, and the steps must start from a settled bias. The 0.25 V point lies outside the window and serves neither the tuning fit nor the slices. In the model bench at tt on commit facee0c (schematic cells) the slices read 205, 271, 292, 260 and 199 MHz/V from 0.35 to 0.85 V. The same held deck with the former 2.5 ns first level, run beside it on the same cells, read 214, 269, 286, 254 and 191 MHz/V. The decks differ only in that level's length, so the present cells, too, were still settling after 2.5 ns. The long level costs processor time: that held deck took 46 s against 18 s.

The detector runs start the reference low with the receiver's input where the receiver run leaves it at the same time before an edge. With the reference held at its mean until its first edge, as before, the sampling edge drifted 14 ps over the first 14 periods behind the receiver's 15 ns coupling, so the trim comparator was read up to 0.05 V away from the held zero. Started this way the edge drifts 0.2 ps. The mean voltage across the coupling capacitor does not serve as the start: the input swings about 0.1 V over each period, and at tt the capacitor holds -0.30 V just before an edge against a mean of -0.20 V. The runs use a 6 ps step limit: against 3 ps, A, g_m, the held zero and the trim comparator's inputs moved by under 0.4 %, 0.02 ps and 0.01 mV, and the search found the same code.

The detector's charge per radian at the lock point is g_m·A·τ, and the model's g_m is scaled so that the pulser model's own width law (0.25 ns + 1.25 ns·code/31) gives the same charge at the trim code. The trim code is the code where the controller's search ends: from code 16, a high read of trim_cmp at the end of a hold clears the bit under test and the next bit down is set, and after the fifth decision the code is final (codes 16, 8, 12, 14 and 13 read high, low, low, high and low end at 13). A search that ends at code 0 or 31 is CALFAIL, as in the sequencer, and gives no trim code. The model's replica flips half a code above the trim code, so the controller's search on the model ends there too. The crossing of the replica and reference charges, from a line through the five decisions, is printed beside the code and differs by the comparator's offset. The bench also prints the decisions (`trim_codes`, code:read) and how many holds read the other way before their end (`trim_unsettled`).

At the walk's held zero a sample that stays at one phase reads about +0.035 V (tt), since the walk's phase steps 45 degrees a period, so the zero of a sample that stays at one phase, as in lock, lies about 2 ps before the walk's. The search and the window run at that lock point, where the search's samples hold about -0.005 V. The loop bench places its runs from the walk's zero. A comparator that never changes state leaves its value out (`window_error`, `trim_error`), and the model bench then fails after printing the rest.

The detector runs drive the isolation buffer from a test tank whose differential peak and common mode are the oscillator's own at the band in use and its lock voltage, read from the held-band run (`tank_swing_v`, `tank_cm_v`). The tank's drive scales from 2.43 mA a side, which gave 1.0 V with the buffer on it, and the walk's tank comes out 1 to 1.6 % below the oscillator's (`detector_tank_v`).

## Model bench

`azorel.tcl` is the command bench `model`. It fits the blocks, then works out the loop rows:

- `bw_mhz` and `pm_deg` from the linear loop (`linear.tcl`) at the trim code, run with K_VCO of the band that holds 6.4 GHz in each of its five 0.1 V slices and at the lock point. The open-loop gain is

      L(s) = K_d · Z(s) · 2π·K_VCO / s · exp(-s·t_d),   K_d = g_m·A·τ / T_ref

  with Z(s) the filter (C2 plus 45 fF of wire) and t_d the pulse's lead plus half its width. The steepest part of the tuning curve can lie inside the window rather than at an edge (at fast, on commit 3cf2284, band 7's slices read 173, 243, 304, 297 and 256 MHz/V), so every slice is judged. A bandwidth is judged by its ratio to the nearer limit of 3 to 8 MHz, the smaller of bw/3 MHz and 8 MHz/bw, because the bandwidth moves in proportion to the loop gain. So 7.4 MHz (1.08) counts as worse than 3.5 MHz (1.17), and a ratio below 1 lies outside the limits. `bw_mhz` is the bandwidth with the smallest ratio and `pm_deg` the smallest margin. The bench prints a line for each slice and the lock point (K_VCO, bandwidth and margin) and names the ones that gave the two figures.
- A phase-step check: the behavioural loop started 16 ps from lock (about 10 ps beyond its settled phase, at the fitted lock voltage) must follow the sampled linear loop within 20 % of the step over 100 reference cycles.
- `lock_us`: a cold start through the controller (d_cosim) from the worst first band at each end of the reference range, 195.3 and 204.7 MHz. The band search ends in a band whose frequency at vmid lies within a band step of the target, because a band farther off slips within the search's window, and FLL starts there with vctrl at vmid, where the clamp leaves it. Of those bands, `model::worst_first_band` takes the one whose lock voltage by the tuning fit needs the most band moves (a slip where the target lies beyond the pump's reach, vc_low or vc_high where it lies outside the window), and of equals the one farthest from the target at vmid. The case starts the controller in FLL in that band (preset state 3), runs to lock or CALFAIL, and adds the bias count and a search of all four steps at full length (520 cycles of clk100, read from the RTL's constants, 5.33 µs at 195.3 MHz) to the time from reset release. `lock_us` is the longer of the two. `make cold-starts` runs the same case over the whole range (below). The cases run at a 50 ps step limit with the divider at the fitted phase after a tank crossing (`model::divider_delay`).
- `mode_code_changes` and `mode_lock_drops`: from a preset lock in the fitted band at its control voltage for 6.4 GHz, half rate is written on at 0.5 µs and off at 1.5 µs, with the fitted mode shift applied. The model sees the preset band and code from time zero (the wrapper's `PRESET_OUTPUTS`), while the controller takes its preset state about 30 ns after reset.
- `jitter_ps` at tt only: an estimate from simulated sensitivities and device noise. The bench runs the oscillator's noise measurement (`scripts/osc_noise.tcl`, the same as the `osc_noise` bench) and hands it to `noise_budget.py` with the fitted figures and the linear loop's |H|² and |1-H|² at the lock point. The reference's -150 dBc/Hz is multiplied by N², the g_m stage's 4kT·g_m is divided by (g_m·A)² and the duty cycle τ·f_ref, the sampler's kT/C is 2kT/(C_s·f_ref)/A² with C_s read from the sampler's netlist, and each oscillator source is fitted as a·f⁻² + b·f⁻³ through its levels at 1 and 10 MHz. The shaped densities are integrated from 10 kHz to 100 MHz, with the rms jitter sqrt(2·∫L df)/(2π·6.4 GHz). The densities go to `noise/densities.dat` for `scripts/plot_phase_noise.tcl`.
- `cpu_s`: processor seconds (user and system) of every ngspice process of the bench, fit included.

The sampler model opens 2.15 ns after clk_s rises (`t_open`) and needs the rest of the reference's low phase to settle on the sine, so every case deck and phase-step deck is checked before it runs (`model::check_reference`): a reference low for less than t_open plus 0.25 ns (50 time constants of its switch), 2.40 ns, stops the bench with a message naming the low phase. At 204.7 MHz and half duty the reference is low for 2.443 ns. A reference switched to a second source for a phase step is checked across the switch as well.

The bench's ngspice processes run at nice 10. That costs no processor time and keeps the loop bench's whole transistor deck, the longest run of a CI run, on its core when more runs than cores are waiting.

`model::phase_step_response DIR PARAMETERS START` gives the behavioural loop's phase at each reference edge for a start (vctrl, vfilter and phase_error, the sampling phase at the first edge), for the loop bench to compare with transistor runs.

## The loop worked by hand at typical

The linear loop can be checked with a pocket calculator from the fitted figures. These come from the model bench at tt in the local CI run on commit 85e21e3 (schematic blocks): g_m = 59.2 µS, A = 0.437 V, code 12 with τ = 0.292 ns + 12 · 39.8 ps = 0.769 ns, so K_SS = g_m·A·τ/T_ref = 3.98 µA/rad. The filter has R = 3.29 kΩ, C1 = 60.1 pF and C2 = 3.00 pF plus 45 fF of wire. Take the top window edge, where K_VCO is 191 MHz/V.

Above the filter's zero (1/(2π·R·C1) = 0.80 MHz) the open loop is close to K_SS·R·K_VCO·2π/s, so the crossover is near

    ω_c = K_SS · R · 2π · K_VCO = 3.98 µA/rad · 3.29 kΩ · 1.20e9 rad/s/V = 15.7e6 rad/s,  f_c = 2.50 MHz

The margin is the zero's lead less the ripple pole's lag and the pulse's delay t_d = lead + τ/2 = 0.49 ns:

    PM = atan(ω_c·R·C1) - atan(ω_c·R·C1·C2/(C1+C2)) - ω_c·t_d = 72.0° - 8.5° - 0.4° = 63.1°

The model bench reads 63.2° there. Its closed-loop -3 dB point, 3.62 MHz, is 1.45 times the crossover, as expected for a loop with this much margin. At the bottom edge (214 MHz/V) the same steps give f_c = 2.81 MHz and 64.0°, against the bench's 4.02 MHz bandwidth and 63.8°.

## Results

Figures from `signoff sim signoff/azorel.toml model --corner C` on the schematic, one run a corner on 2026-12-21, one corner at a time beside the other benches of the machine (load average 5 to 9 on 8 cores): tt on commit bff9479, slow on b9657e2 and fast on 3cf2284. Between them the fit's least squares came to scale its regressors, the D_acq walk to take 14 periods in place of 12 (slow had failed the singular test with 12), and a window phase may lie across the zero (fast had failed with none inside on one side); tt was not run again. Every corner prints its figures from parameters fitted in the same run. Times are processor seconds (user and system) of the bench's ngspice processes, from `/usr/bin/time`.

| Fitted at the corner | tt | slow | fast |
|---|---|---|---|
| band that holds 6.4 GHz, its vctrl | 6, 0.477 V | 5, 0.455 V | 7, 0.608 V |
| held band, 0.35 to 0.85 V in 0.1 V steps | 6371.8, 6393.2, 6420.0, 6448.6, 6474.0, 6493.1 MHz | 6376.7, 6398.8, 6424.2, 6449.4, 6470.8, 6486.3 MHz | 6341.2, 6358.5, 6382.8, 6413.2, 6442.9, 6468.5 MHz |
| K_VCO at the low edge / lock / high edge | 214 / 261 / 191 MHz/V | 220 / 244 / 155 MHz/V | 173 / 300 / 256 MHz/V |
| mode shift (half rate minus full rate) | -0.09 MHz | 0.02 MHz | -0.06 MHz |
| A, g_m | 0.437 V, 59.2 µS | 0.330 V, 53.8 µS | 0.498 V, 70.0 µS |
| trim code (charges equal at), window threshold | 12 (20.6), 0.147 V | 9 (14.5), 0.184 V | 22 (28.8), 0.145 V |
| D_acq, D_lock, pump | 76 ps, 312 ps, 0.65 mA | 106 ps, 421 ps, 0.76 mA | 61 ps, 241 ps, 0.66 mA |
| R, C1, C2 | 3.29 kΩ, 60.1 pF, 3.00 pF | 3.69 kΩ, 66.2 pF, 3.30 pF | 2.94 kΩ, 54.1 pF, 2.70 pF |
| `bw_mhz`, `pm_deg` (worst window edge) | 3.62 MHz, 63.2° (0.85 V) | 2.45 MHz, 61.4° (0.85 V) | 6.88 MHz (0.85 V), 63.2° (0.35 V) |
| phase-step check against the linear loop | 4.9 % | 7.2 % | 4.1 % |
| cold start, 195.3 MHz: first band, moves, lock with bias and whole search | band 8, 0, 14.61 µs | band 8, 0, 13.30 µs | band 9, 0 (1 predicted), 13.30 µs |
| cold start, 204.7 MHz: first band, moves, lock with bias and whole search | band 5, 1, 13.94 µs | band 4, 0, 13.94 µs | band 4, 0, 12.69 µs |
| mode change: codes moved, lock drops | 0, 0 (band 6) | 0, 0 (band 5) | 0, 0 (band 7) |
| processor time: fit | 343 s | 275 s | 330 s |
| processor time: phase-step check, cold starts, mode case | 30, 147, 132, 44 s | 27, 134, 138, 35 s | 43, 124, 106, 42 s |
| bench (`cpu_s`) | 697 s (11.6 min) | 609 s (10.2 min) | 645 s (10.8 min) |

The bench is 0.2 to 1.6 minutes over its budget of 10, and the fit 1.6 to 2.7 minutes over its 3. The fit's share at tt: receiver 8 s, end bands 17 and 16 s, dead zones 19 and 25 s, held band 55 s, walk 83 s, code search 62 s, window 58 s. The fit took 275 to 366 s in the day's runs of these decks, since processor time per iteration moved by up to a factor of two with the machine's load (`doc/failures/model-fit-cost.md`). Before this fit, at commit 49aed4f, the fit took 643 processor seconds at tt and the bench 1051, with the band-8 cold starts at 190 and 122 s.

On those cells `loop_bandwidth` missed at slow, at the top edge (2.45 MHz, K_VCO 155 MHz/V there and trim code 9). With the present trim replica and the code search run as the sequencer's, the search ends at code 19 at tt, slow and fast, and the slices read 5.21 to 7.06 MHz at tt, 5.56 to 7.37 MHz at slow and 4.64 to 6.20 MHz at fast, with at least 61.9° of margin (`signoff sim` of the model bench on 2026-12-23, schematic). `make crossings` gives codes 20, 16 and 18 and worst bandwidths of 6.09, 3.09 and 3.55 MHz at slow and cold, fast and hot, and fast and hot at 1.14 V (`doc/failures/gm-trim-replica-offset.md`). The cold start's worst first band comes from the tuning fit alone and predicted no band move at tt from either end. From band 5 at 204.7 MHz the controller still moved once: the FLL was still pumping at the end of its first count and the pump's step across R lifted vctrl above 0.85 V, so vc_high moved it to band 4. Ranking bands of equal moves by their distance from the target at vmid had picked band 5 there. At fast it predicted a move from band 9 at 195.3 MHz, and the FLL locked there without one. Every start locked within 14.7 µs with the bias and the whole search added.

## Cold-start sweep

The two cold starts of CI take one first band at each end of the reference range. `make cold-starts` runs the model bench at the three corners with `MODEL_COLD_SWEEP=1`: the reference at nine points from 195.3 to 204.7 MHz, 1.175 MHz apart (37.6 MHz at the oscillator, about half a band step), and FLL started in every band the search can leave at each of them (`model::first_bands`, the two bands within a band step of the target at vmid). Each band move is read from the controller's events as a slip move where a slow or fast slip was flagged within the count that ends at it, and as a window move otherwise (`model::move_kinds`). `scripts/cold_report.tcl` writes the table below to `build/cold-starts/table.md` and fails when a start does not lock or locks later than the `cold_start` row allows.

Lock time in µs from reset release (bias and a whole band search added), from `make cold-starts` on commit aebaaec (2026-12-21, schematic blocks fitted at each corner). "Window move" marks a start whose FLL moved the band once on vc_low or vc_high; a bracket gives the tuning fit's prediction where the run differed from it.

| Reference (MHz) | tt | slow | fast |
|---|---|---|---|
| 195.30 | band 8: 14.61; band 9: 11.99 | band 7: 13.30; band 8: 13.30 | band 9: 13.30 [1 predicted]; band 10: 11.99 |
| 196.47 | band 8: 13.22; band 9: 13.22 [1 predicted] | band 6: 14.52 (window move); band 7: 13.22 | band 9: 13.22; band 10: 13.22 |
| 197.65 | band 7: 13.14; band 8: 11.85 | band 6: 13.14; band 7: 13.14 | band 8: 11.85; band 9: 11.85 |
| 198.82 | band 7: 13.06; band 8: 15.64 (window move) | band 5: 14.35 (window move); band 6: 13.06 | band 7: 13.06 [1 predicted]; band 8: 11.78 |
| 200.00 | band 6: 12.99; band 7: 11.71 | band 5: 12.99; band 6: 12.99 | band 7: 11.71; band 8: 12.99 |
| 201.18 | band 5: 14.19 (window move); band 6: 12.91 | band 4: 14.19 (window move); band 5: 12.91 | band 6: 11.64; band 7: 12.91 |
| 202.35 | band 5: 11.57; band 6: 12.84 | band 4: 12.84; band 5: 14.10 | band 5: 12.84 [1 predicted]; band 6: 11.57 |
| 203.53 | band 4: 12.76; band 5: 12.76 | band 3: 14.02 (window move); band 4: 12.76 | band 5: 11.51; band 6: 11.51 |
| 204.70 | band 4: 12.69; band 5: 13.94 (window move) [0 predicted] | band 3: 12.69; band 4: 12.69 | band 4: 12.69; band 5: 11.44 |

All 54 starts locked. The longest took 15.64 µs, at tt from band 8 at 198.82 MHz, against 20 µs and 14.61 µs for the worst of the two CI starts at tt. A window move costs 1.2 to 2.6 µs against the other band at the same reference. The sweep made seven window moves (three at tt, four at slow, none at fast) and no slip move. A slip move cannot follow the search here: by the tuning fit, every band within one step of the target at vmid reaches it inside the pump's range of 0.1 to 1.1 V at each corner, and the prediction listed no slip for any of the 54 starts. At tt a band step is about 79 MHz (the fitted step of 0.0248 in (f_top/f)² is 1.24 % in frequency), while the held band 6 spans 121 MHz over the window's 0.5 V alone. The cold-start budget's 3 µs slip correction is therefore margin, and the logic bench's cases force both kinds of move. The tuning fit's prediction differed from the run in five of the 54 starts, four of them a predicted move that the FLL did not need.

The sweep took 122 processor minutes (`/usr/bin/time` of make: 121.7 user, 9.5 system, 23.4 minutes on 8 cores, three ngspice runs a corner at once): 35 to 39 minutes of cold starts a corner, and the fit and the other cases as in CI.
