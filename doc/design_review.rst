Design review
=============

The architecture was reviewed before any circuit was drawn, by reading and arithmetic with no simulation.
Eleven faults came back (DR-01 to DR-11) and the architecture carries every fix. A second reading of the
architecture against the specification gave four more cases (C-1 to C-4). A review of the changed
architecture added DR-19, DR-22 and DR-23, which bear on the controller and are listed here too. A review of
the logic, the model and the corners added DR-25 to DR-32 and DR-38 to DR-40, and a review of their fixes
DR-33 to DR-37; rows whose fix belongs to the loop's gain over the corners name the test planned for them.
A review of the CI cut and the two-run form added DR-41 to DR-47, and a review of their fixes DR-48 to DR-51.
DR-52 came from running the fit's code search as the sequencer runs it.
The table keeps, for each, the
failing case, its severity, the fix, and the test or run that covers it. Where that test does not exist yet,
the last column names the key under which it waits in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-01
     - The FLL parks near the edge of its dead zone (fast corner, +150 ps inside 170 ps). The sampler pulls to
       the nearest zero crossing up to half an oscillator period away, outside the zone, and the pump and the
       sampler then balance with the pump firing every cycle.
     - blocker
     - Two dead-zone widths from one set of delay cells: D_acq during acquisition, D_lock from handover on
       (dz_lock rises with ss_en), with D_lock - D_acq at least T_vco/2 + 30 ps. Handover after 128 silent
       cycles.
     - ``pfd_cp`` bench (rows ``pfd_zone_gap``, ``pfd_inside_zone_charge``); logic bench cases
       ``handover_plus`` and ``handover_minus`` at typical (row ``logic_bench``); the model's handover case at
       every corner and the row ``fll_silent`` wait under ``model`` and ``azorel:spec:fll_silent``
   * - DR-02
     - Band search on sticky up/down flags reads the sign of the phase, not of the frequency, so a wrong first
       step can end three bands off and in CALFAIL.
     - blocker
     - Decide on cycle-slip flags; no slip within the window means the band is within one step. One correction
       after the FLL.
     - Slip flags: ``pfd_cp`` bench (row ``pfd_slip_flags``). Logic bench cases ``band_195_lead``,
       ``band_195_lag``, ``band_205_lead`` and ``band_205_lag`` (row ``logic_bench``)
   * - DR-03
     - The PFD's own reset pulse (about 250 ps at fast) is wider than the dead zone, so UP and DN both pass every
       cycle and the flags always set.
     - blocker
     - The dead zone gates the difference pulses UP and not DN, DN and not UP, and the flags come from those.
     - ``pfd_cp`` bench at every corner: rows ``pfd_zero_error_charge``, ``pfd_inside_zone_charge`` and
       ``pfd_outside_zone_sign`` with both D_acq and D_lock
   * - DR-04
     - A 2 mA isolation buffer puts only 0.26 to 0.32 V on the sampler, the loop gain halves and trim ends at its
       bottom code.
     - major
     - Isolation buffer at 5 mA. The trim range is set from the buffer's A at every corner.
     - ``detector`` bench, row ``sampled_swing`` (A at least 0.5 V)
   * - DR-05
     - The varactor covers only 1.10 to 1.20 band steps at slow (overlap 10 to 20 %), and at fast the lowest
       frequency is above 6.25 GHz.
     - major
     - Varactor of at least 1.6 steps at typical, bank span 5.85 to 6.95 GHz, loop rescaled.
     - ``osc`` bench: rows ``range_low``, ``range_high``, ``band_overlap``
   * - DR-06
     - Trim that reads A alone leaves tau's drift with gate delay, and the bandwidth reaches 8.9 to 11.8 MHz at
       slow.
     - blocker
     - Trim closes on A·tau against the reference period with a replica charge and a reference charge on matched
       rppd and cap_cmim.
     - First-cut replica comparator in ``gm``; rows ``loop_bandwidth`` and ``phase_margin`` wait under ``model``
   * - DR-07
     - The transistor loop has about 450 devices, so a settling run takes 30 to 55 minutes a corner, and CI
       would take over an hour.
     - major
     - Two-run form at every corner, the whole transistor run at typical only, and a CPU table per bench.
     - ``loop`` bench at typical (row ``lock_typical``) and the run-time table in the README; rows ``lock_settling``
       and ``lock_cycles`` wait under ``model``
   * - DR-08
     - A CML mux that steers the unused input's tail off changes the tank's load by 6.7 to 9 fF, a 17 to 47 MHz
       step on a mode change.
     - major
     - An always-on input stage for each output-buffer input, selection after them. The model applies the
       measured step at a mode write.
     - ``osc`` bench, row ``mode_shift``
   * - DR-09
     - Lock and lol watched only the FLL, so a sampler slip inside D_lock is never seen and a dead sampler path
       still shows lock.
     - major
     - Window comparator on the held voltage at about A/2, clocked late in the hold; lock after 256 in-window
       cycles, lol on window exits or pump pulses.
     - First-cut window comparator in ``gm``; logic bench cases ``slip``, ``dead_quarter`` and ``dead_bound``
       (row ``logic_bench``)
   * - DR-10
     - The noise arithmetic gave the sampler's kT/C 7 dB low and the g_m stage 11 dB low.
     - minor
     - Corrected in the budget.
     - Tests of the noise budget wait under ``noise_budget``
   * - DR-11
     - A band correction waits 300 cycles, so the worst cold start is 18 µs, not 15 µs.
     - minor
     - One correction at most; budget 17 µs at slow.
     - Row ``cold_start`` waits under ``model``
   * - C-1
     - With a PFD reset of 100 ps and a band 110 MHz low, the divider edge can land in the reset and be ignored,
       so "a second reference edge while UP is high" never occurs. BAND reads no slip and stops bands away.
     - blocker
     - The slip flags come from flip-flops the PFD reset does not touch, which see two successive edges of one
       input with none of the other between.
     - ``pfd_cp`` bench at one- and two-band errors of both signs (row ``pfd_slip_flags``)
   * - C-2
     - Locked hot at fast with D_acq/D_lock of 62/170 ps, then cooled: the divider path speeds up by about 50 ps
       and the offset reaches 190 ps, beyond D_lock, so the pump fires against the sampler.
     - major
     - D_lock - D_acq carries the drift of the divider and reference paths and of D_lock itself over
       temperature and supply at fixed process; our row holds the gap at 160 ps.
     - Row ``pfd_zone_gap``; the hot-start, cold-end bench waits under ``case_dead_zone_drift``
   * - C-3
     - BAND accepts a band within one step at vmid, but at slow the window spans 1.3 steps, so a band 0.9 step
       low needs vctrl of 0.95 V, above the linear window.
     - major
     - Comparators on vctrl at the window edges; before HANDOVER, a vctrl outside moves the band one step that
       way and FLL runs again. The cold-start case sweeps the reference frequency.
     - Logic bench case ``window_band`` (row ``logic_bench``); the cold-start sweep over the reference range
       from both bands the search can leave, ``make cold-starts`` (results in ``model/README.md``)
   * - C-4
     - A reference phase jump in LOCKED fires the pump; ss_en and D_lock stay, and the pump and the sampler
       balance 17 ps off the crossing with the pump firing every cycle.
     - major
     - On lol, clear ss_en and dz_lock and return to FLL with band and trim codes kept, then HANDOVER and LOCKED
       again. The reference-step case must regain lock.
     - Logic bench case ``phase_step`` (row ``logic_bench``)
   * - DR-19
     - With the pump at its rail short of the target, the FLL never has a silent count and waits for a slip
       that comes once every 16 µs or never.
     - blocker
     - The window comparators on vctrl are read at the end of every count and move the band whether or not the
       pump runs. At most 4 counts after the last move, then CALFAIL.
     - Logic bench cases ``reach_high`` and ``reach_low`` (row ``logic_bench``)
   * - DR-22
     - The divider and reference paths drift by about 50 ps with temperature after lock, which can put the
       divider edge past D_lock.
     - major
     - D_lock - D_acq of at least 160 ps at every corner.
     - Row ``pfd_zone_gap``; logic bench cases ``div_later`` and ``div_earlier`` (row ``logic_bench``); the
       hot-start, cold-end bench waits under ``case_dead_zone_drift``
   * - DR-23
     - With the sampler path dead and a small frequency error left by the FLL, lock can rise and then be lost and
       regained for ever.
     - major
     - A loss of lock is watched through the lock count as well, and the third loss within 100 µs of the first
       goes to CALFAIL.
     - Logic bench cases ``dead_quarter`` and ``dead_bound`` (row ``logic_bench``)
   * - DR-12
     - CI took 72 of its 120 minutes, with the 64-minute whole transistor deck listed last, so it started after
       the detector's samples. The model, the two-run form and the faults in the same order pass 120 minutes.
     - blocker
     - The loop bench is listed first and launches the whole deck as its own ngspice process right after its
       open-loop probes; the fit, the settling run and the ten cycles run beside it. The run is 68 reference
       cycles, not 100: the 25 ps step of the CI run on commit 6eedcac spread 1.4 ps over the 20 cycles ending
       at 68. The detector walks the phase in 16 steps after 5 settling cycles. The model's cases run at a
       50 ps step with the divider read from the oscillator's phase and a sampler that conducts only near its
       edge (under 3 minutes each), and the model and logic benches run at nice 10 beside the loop bench: in
       the local CI run on commit be68332 the spec checks took 71 minutes, against 87 before.
     - Order in ``signoff/azorel.toml``; the run-time table in the README from the CI run
   * - DR-13
     - Static phase error 6.05 ps in the worst of ten mismatch samples against 5 ps.
     - blocker
     - Contributions measured before a change, then the largest fixed; each attempt is recorded in the g_m
       stage's failure notes.
     - ``detector`` bench, row ``static_phase_error`` (ten samples); pending while missed
   * - DR-14
     - Held swing 0.44 V at tt and 0.33 V at slow against the project's 0.5 V.
     - major
     - Buffer current, switch size, C_s and the g_m stage's input load traded together; attempts recorded in the
       isolation buffer's failure notes.
     - ``detector`` bench, row ``sampled_swing`` at every corner; pending while missed. The trim's reach: the
       fit's trim runs find codes 4, 12 and 20 of 31 at slow, tt and fast, inside the range but moving against
       A (``doc/failures/gm-trim-replica-offset.md``)
   * - DR-15
     - The ladder's vref_win and vref_trim were placeholders, so win_out and trim_cmp meant nothing in the loop.
     - major
     - Real ladder taps for vref_win, vref_trim and the window edges vref_lo and vref_hi. Every loop verdict
       requires win_out in window.
     - ``pfd_cp`` bench rows ``pfd_window_low``, ``pfd_window_high``, ``pfd_window_hysteresis`` and
       ``pfd_window_sense``; ``-window`` in the loop bench's three verdicts; the fit's trim and window runs at
       every corner (``fit trim_code`` and ``fit window_v`` in the model and loop benches' logs, tests
       ``trim-*`` and ``window-*``); the detector bench's own printout of them waits under ``bias_taps``
   * - DR-16
     - The osc bench loaded the isolation buffer with a capacitor, and pushing was not measured.
     - minor
     - The sampler cell, clocked at 200 MHz, loads the buffer; the bench steps the supply.
     - ``osc`` bench, figure ``pushing_mhz_per_v``
   * - DR-17
     - ``make lock`` ended in a gnuplot plot that nothing installed.
     - minor
     - ``.ci/run`` installs gnuplot-nox, and ``make test`` draws both plots from its own run.
     - ``make plots`` inside ``make test``
   * - DR-18
     - The loop bench printed an initial error of -132.9 ps for +23.5 ps, and the lock plot wrapped.
     - minor
     - ``crossings::wrap`` folds the error into one oscillator period; the plot shows the phase from its final
       value, unwrapped, and marks the closing time and the initial error.
     - Tests ``wrap-*`` in ``tests/test_crossings.tcl``; ``doc/plots/lock.png``
   * - DR-20
     - The run-time plan did not add up: the model and loop benches re-ran the block benches, and the faults and
       the flow were not costed.
     - major
     - The loop and model benches characterise with short runs made for the fit (``model/fit.tcl``); the whole
       deck starts from the probes' voltage.
     - The run-time table in the README from the CI run
   * - DR-21
     - The ten-cycle run had no rule of its own and nothing measured a correction of the right sign.
     - major
     - Start 3 ps from the settled phase, taken on transistors as the held sample's zero in the fit's detector
       walk at the corner; 32 cycles in each of ten, the phase moving toward the settled phase by at least a
       third of the offset, win_out in window and no pump pulse.
     - ``crossings::correction`` and its tests ``correction-*``; row ``lock_cycles``
   * - DR-24
     - The whole deck closed 6.2 mV (about 1.7 MHz) away from the probe's control voltage, so a frequency error
       set its drift.
     - major
     - The cause was the start: the tank's kick about 0.6 V stepped the bank, varactor and buffer bias nodes,
       which recovered over 60 ns. The kick is now about the settled common mode from a 60 ns first probe, and
       the bench prints the initial frequency error and the final control voltage. A second start effect, the
       reference receiver's 15 ns AC coupling charging from 0 V, moved the sampling edge by tens of
       picoseconds over the first cycles; every run after the first probe now starts the coupling capacitor at
       its settled voltage, and every run is placed from the transistor detector's held zero.
     - ``loop`` bench figures ``initial_frequency_error_mhz`` and ``vctrl_final``; row ``lock_typical``;
       ``doc/failures/loop-start-frequency.md``, ``doc/failures/loop-receiver-drift.md``
   * - DR-25
     - The gain trim moves the pulse width against A (codes 4, 12 and 20 at slow, tt and fast for A of 0.33,
       0.44 and 0.50 V), so A·τ spreads from 0.14 to 0.53 V·ns and the bandwidth falls to 1.41 MHz at slow.
     - blocker
     - Find where the fit's replica and reference charges part from the followers' own reading, mend it, then
       set vref_trim for the A·τ target (planned with the loop's gain over the corners).
     - Planned: the detector bench's ``trim_code`` (printed now in every sample) and ``a_tau_vns`` with a
       project row at every corner and in the ten samples; row ``loop_bandwidth``
   * - DR-26
     - K_VCO of the band in use sags at the window's edges (194 to 288 MHz/V at tt, 153 to 312 at slow and
       fast, 93 from a cubic's end slope at fast's bottom edge).
     - blocker
     - Three varactor units of 11, 18 and 26 µm, the top gate at vdd and the others on ladder taps at 0.64 and
       0.92 V, so that their curves overlap across the window; K_VCO from held control points.
     - Project rows ``kvco_min`` and ``kvco_max`` on the osc bench's held staircases at every corner (tests
       ``held-*`` in ``tests/test_band_overlap.tcl``); the fit's slices (``fit::slice_gains``);
       ``doc/failures/vco-kvco-window.md``
   * - DR-27
     - The trim comparator's offset is worth 8 to 26 codes.
     - major
     - Raise the replica's charge difference a code until the offset, mismatch included, is worth at most one
       code (DR-34).
     - Planned: the A·τ row in the ten mismatch samples at tt
   * - DR-28
     - The ten-cycle verdict cannot tell the loop's correction from the drift that the start's leftover
       frequency error gives.
     - major
     - Two runs from the same probe state, 3 ps either side of the settled phase: half their difference is the
       correction, half their sum the common drift.
     - ``crossings::pair`` and its tests ``pair-*`` in ``tests/test_crossings.tcl``; row ``lock_cycles`` at
       every corner (``doc/failures/loop-ten-cycles-start.md``)
   * - DR-29
     - The model differs from the settling run by 27.3 % at slow and 24.6 % at tt, against 12.3 % from the whole
       deck at tt.
     - major
     - Compare the held swing, charge per radian and divider edge of the settling run, the whole deck and the
       model before changing either. The gain agreed; the reference receiver's start moved the sampling edge,
       so every run now starts the receiver on its settled cycle.
     - Row ``model_agreement_settling`` at every corner; the comparison in
       ``doc/failures/model-settling-agreement.md``; tests ``series-rest-*`` of the receiver's extrapolation in
       ``tests/test_crossings.tcl``
   * - DR-30
     - CI took 100 to 110 of its 120 minutes before any block is drawn.
     - blocker
     - The loop's rows first in the locked file; the fit, the settling and ten-cycle runs and the logic bench
       cut towards their budgets (the fit, the loop, model and fault benches are still over theirs); every
       bench prints processor time; each command bench counts its own processes. The whole deck moved to
       ``make lock`` (DR-37) and came back to CI at tt (DR-42), the settling run to a 6 ps step limit. The fit
       runs beside the first probe at every corner, and the settling run's chain beside the second.
     - The README's run-time table from the clean-clone CI run on commit 1a9e21a, in processor minutes (39
       minutes in all, the spec group 29.9)
   * - DR-31
     - The model's sampler opens at a fixed 2.15 ns, which assumes a reference low phase of at least 2.45 ns.
     - minor
     - The model fails with a clear message when a case's reference breaks that.
     - ``model::check_reference`` on every case and phase-step deck; tests ``reference_low_phase-*`` and
       ``check_reference-*`` in ``tests/test_model.tcl``, among them a 2.3 ns low phase that must fail
   * - DR-32
     - The varactor gates' 1.4 kΩ of rppd costs the tank about a quarter of its Q.
     - major
     - 27 kΩ of rhigh per gate (0.5 × 9 µm). The gates recover in 4 to 11 ns, so the osc bench holds each level
       16 ns and the loop closes at the ninth reference edge.
     - The osc bench's ``tank_amplitude_v`` and ``vco_current_ma`` at every corner (test ``held-amplitude``);
       planned: the oscillator's noise sources in the noise budget (``noise_budget`` in ``signoff/pending``)
   * - DR-33
     - A K_VCO ratio does not bound the loop gain, and the A·τ target was off-centre.
     - blocker
     - K_VCO bounded absolutely (210 to 330 MHz/V at K_SS = 4.0 µA/rad) at every corner; the A·τ target's
       centring waits for the trim that reads A (DR-25).
     - Rows ``kvco_min`` and ``kvco_max`` at every corner; ``loop_bandwidth`` in every slice (DR-41)
   * - DR-34
     - Two codes of comparator offset break the ±10 % A·τ bound.
     - major
     - Offset worth at most one code at the shortest τ, the reference half a code low (planned).
     - Planned: the A·τ row in the ten mismatch samples at tt and at every corner
   * - DR-35
     - Equal follower densities make the replica read low by 88 to 130 mV.
     - major
     - Keep the baseline follower near 20 times the peak follower's density, set by simulation at the three
       corners so that the replica reads A/2 within ±3 % (planned).
     - Planned: the A·τ row at slow and fast
   * - DR-36
     - The top varactor unit's tap would sit above the supply.
     - major
     - The top unit's gate at vdd and its width (26 µm) set so that its curve's tail holds K_VCO at 0.85 V.
     - ``kvco_min`` at slow, whose top slice reads 221.8 MHz/V
   * - DR-37
     - The extracted whole deck may not fit CI.
     - major
     - If the whole deck keeps CI over 60 minutes, or its extracted form passes 45 processor minutes, it moves
       to ``make lock`` and the two-run form serves at tt.
     - Superseded by DR-42 and DR-49: the whole deck runs in CI at tt, and its place is decided from timed
       ``make lock`` runs that the README records.
     - The README's run-time table
   * - DR-38
     - Supply pushing is about K_VCO itself (-224 to -347 MHz/V), because the varactor taps follow vdd.
     - major
     - Taps from a ladder fed by the tail mirror. The bias reference, the tail mirror, the ladder's mirror (near
       triode) and the top gate at vdd still follow the supply; the bias filters and their switches (DR-48) come
       next.
     - Project row ``pushing`` (at most 100 MHz/V), read 40 ns after each supply step; not met
       (``azorel:spec:pushing`` in ``signoff/pending``, three attempts in ``doc/failures/vco-kvco-window.md``)
   * - DR-39
     - The g_m stage leaves a reference-rate ripple on vctrl at lock, which the spur plan did not count.
     - major
     - The loop bench prints the ripple, and the spur row sums it with the kickback (planned).
     - Planned: the loop bench's ``ripple_uv`` at every corner; the spur row's inputs
   * - DR-40
     - ``make lock`` stopped with make's error before its plot when a two-run row missed, and a new machine
       had no gnuplot.
     - major
     - ``make setup`` installs and checks what the commands need before the long runs; ``make lock`` always
       draws its plot and prints every verdict, its exit status following the whole loop's lock.
     - ``make lock`` on a fresh clone; ``scripts/lock_report.tcl``
   * - DR-41
     - The bandwidth row looks only at the window's two outer slices, while the steepest slice can lie
       mid-window (8.06 MHz at fast's 0.55 to 0.65 V slice where the edges read 4.67 and 6.87 MHz).
     - blocker
     - Bandwidth and margin judged in every held 0.1 V slice and at the lock point, the worst taken by its ratio
       to the nearer bound; every slice printed at every corner.
     - Rows ``loop_bandwidth`` and ``phase_margin``; tests ``loop_rows-*`` in ``tests/test_model.tcl`` (among
       them ``loop_rows-steep-middle``) and ``slice_gains-*`` in ``tests/test_fit.tcl``
   * - DR-42
     - In CI the whole transistor loop never ran, although the whole deck fits the specification's 30 minutes
       a corner.
     - blocker
     - The loop bench runs the whole deck at tt by default, launched when the probes allow, and ``locked``,
       ``power_mw`` and ``model_error_pct`` come from it; the two-run form runs beside it.
     - Rows ``lock_typical``, ``power`` and ``model_agreement`` from the CI log's whole deck; its processor time
       in the README
   * - DR-43
     - The model's agreement at tt saw only the pair's first ten cycles (8.5 % for a loop with a third of C1,
       22.5 % over 40 cycles).
     - major
     - The model is held against at least 40 reference cycles after the loop closes (the whole deck at tt, the
       settling runs at slow and fast), and the bench fails below 40.
     - Tests ``agreement-*`` in ``tests/test_loop_agreement.tcl`` (a third of C1 reads 22.6 % over 40 cycles);
       rows ``model_agreement`` and ``model_agreement_settling``
   * - DR-44
     - The pair is placed about the detector walk's held zero, while the record said the settled phase, so the
       pair's drift could not be told from an offset.
     - minor
     - The record says what the code does, and the bench prints the pair's last half-sum beside the lock point
       from the detector walk at every corner.
     - The loop bench's ``cycles_drift_end_ps`` and ``lock_offset_ps``; tests ``lock-offset-*`` in
       ``tests/test_loop_agreement.tcl``; ``doc/failures/loop-ten-cycles-start.md``
   * - DR-45
     - On the schematic the spur is set by the g_m stage's ripple on vctrl (about -62 dBc), not by the
       kickback.
     - major
     - The spur row sums the kickback's phase and the ripple's modulation at their worst relative phase
       (planned with the layout).
     - The loop bench's ``ripple_uv`` (printed now); planned: the spur row (``azorel:spec:reference_spur``)
   * - DR-46
     - The run-time budget held back a green change that met more rows.
     - major
     - A green change that meets more rows lands once CI passes on a clean clone within 90 minutes.
     - Each landing's CI time in the README
   * - DR-47
     - The tail and bias noise give about -83 dBc/Hz at 1 MHz and 2.1 ps inside a 4 MHz loop.
     - blocker
     - RC low-pass filters of rhigh and cap_cmim on every bias that reaches the tank, longer tail and mirror
       devices (planned with the oscillator's noise).
     - Planned: the oscillator's noise by source and ``jitter`` (``noise_budget`` and ``azorel:spec:jitter`` in
       ``signoff/pending``)
   * - DR-48
     - A bias filter with its corner under 100 kHz cannot settle within BIAS, and the band search then ends in
       CALFAIL.
     - blocker
     - A switch across each filter resistor, closed in RESET and BIAS and opened when BAND starts, driven by
       the sequencer (planned).
     - Planned: an osc-bench start-up case at every corner and the logic bench's check of the switch in every
       state
   * - DR-49
     - The whole deck's place in CI rested on one ``make lock`` with the bench alone, while a loaded CI run can
       double processor time.
     - major
     - The 30 minutes are decided once a deck, from timed ``make lock`` runs at tt, slow and fast, recorded in
       the README.
     - The README's run-time table, with the deciding figures beside the CI run's
   * - DR-50
     - At a factor of 2 to 4 for the extracted blocks the whole deck and the settling runs leave no room in CI.
     - major
     - Time a loop bench and a ``make lock`` with the extracted blocks before the layout lands, and place the
       whole deck by DR-49's rule (planned with the layout).
     - Planned: the README's run-time table from the first layout change's CI (``layout_*`` in
       ``signoff/pending``)
   * - DR-51
     - A filter's own resistor is a noise source: 1.7 MΩ on 0.94 pF gives only -94 dBc/Hz at 1 MHz on the tail
       gate, and the varactor gates' rhigh add about -113 dBc/Hz.
     - major
     - At least 10 pF on the tail filter with its corner at or below 30 kHz, every rhigh counted as a source
       (planned with the oscillator's noise).
     - Planned: the oscillator's noise by source with every rhigh term, and ``osc_pn_1mhz``
   * - DR-52
     - Run as the sequencer's search, the trim ended at code 4 at slow (2.41 MHz): its baseline read the
       held value, on the sampler's pedestal.
     - major
     - Baseline follower on the track common mode; search as the sequencer's.
     - ``loop_bandwidth``, ``phase_margin``
