# Loop: the ten transistor cycles start farther from lock than placed

The ten reference cycles on transistors alone first started 3 ps from the settled phase of the settling
run, carried over in the placement's terms (the sampling edge's delay after the isolation buffer's
crossing). Since attempt 2 they are placed about the held zero of the detector walk instead (below). At fast
the settling run locked and gave its settled phase as 2.22 ps after the crossing, so the ten cycles were
placed at 5.2 ps. Their held samples say otherwise: -0.25 V at the first edge after the loop closed,
about 13 ps on the sine, and the held voltage crossed zero with the phase near -14.8 ps, where the run had
started at -17.4 ps. The ten-cycle verdict took the lock point as 3 ps below the first phase (-20.4 ps), so
the correction read as -1.27 ps, a share of -0.42, and win_out left the window for the two edges at the
start. The run itself corrected toward its own lock point within four cycles. Figures from the loop bench
at fast (`signoff sim signoff/azorel.toml loop --corner fast`, schematic, before commit 6eedcac).

So the settled phase does not carry over from the model's oscillator driving the isolation buffer to the
transistor tank driving it, by about 5 to 6 ps at fast. The held samples also move about four times faster
with the phase than A times the oscillator's angular frequency, so the held voltage is not yet understood as
a measure of the phase in these runs, and the held-voltage fit of the lock point is not used for the
verdict.

The row `lock_cycles` stays pending. The next attempt places the ten cycles from a short transistor run
that finds where the held sample crosses zero, rather than from the settling run's phase.

## Attempts

| Attempt | Placement | Result (loop bench, schematic) |
|---|---|---|
| 1 | 3 ps from the settling run's settled phase, carried over in the placement's terms | share -1.34 (tt), -2.85 (slow), -0.42 (fast); win_out left the window at the start (commit 7114cf1) |
| 2 | 3 ps from the held zero of the transistor detector, read by the fit's walk on the isolation buffer's output; the receiver's coupling capacitor started at its settled voltage (`loop-receiver-drift.md`) | fast locked by its rule (moved 3.37 ps of 3, share 1.12); tt share 0.115 and slow -0.26; 32 cycles in each, no pump pulse and no window drop at every corner (`signoff sim signoff/azorel.toml loop --corner C` on 2026-12-20, before this note was committed) |
| 3 | as 2, with the control voltage set for the probe's settled frequency rather than its mean: the tank's start kicks vctrl by a few millivolts, which relax through R into C1 with R(C2 + wire), 8 to 12 ns, and from the probe's mean frequency and its change between the window's halves an exponential of that time constant gives the frequency after the window (6.3995 GHz at tt against a mean of 6.3999, and 6.39956 GHz in a 60 ns probe run to check it); the placement allowed for the oscillator running 0.9 to 1.5 ps ahead until the loop closed | worse: moved 1.81 ps away at tt (share -0.60) and 3.41 ps away at slow (-1.14); fast locked (moved 2.22 ps, share 0.74); 32 cycles in each, no pump pulse and no window drop. Ten-cycle runs on 2026-12-21 from a copy of the loop bench, with the fit, probes and settling run replayed from the recorded runs of attempt 2 and the ten cycles simulated |
| 4 | the pair (below): two runs 3 ps either side of the held zero from the same probe, judged on half their difference and half their sum; the loop closes at the third reference edge | tt: correction 3.01 ps to 0.51 ps (0.83 of the offset), 32 cycles in each and no pump pulse, but a common drift of 5.97 ps and win_out out of window for the first two to four edges, so not locked (loop bench at tt on 2026-12-21, the bench of commit 436caa7 with the whole deck at 10 ps); slow: correction 3.00 to 1.79 ps (0.40 of the offset, at trim code 4), drift 3.76 ps, win_out out of window at the start, so not locked (the bench of commit 49513b4 with the fit of commit b829609's parent) |
| 5 | as 4, closing at the fifth edge, the reference a train from before time zero and the receiver's input on the first probe's last period | slow locked by the pair's rule: correction 3.00 to 1.20 ps (0.60 of the offset, trim code 9), drift 0.91 ps, held samples +0.041 and -0.039 V at the first closed edge, 32 cycles in each, no pump pulse and no window drop. At fast the train put time zero in the reference's high phase, and the pair ran 40 ps off its placement with two pump pulses (the runs' operating points with the reference high needed other hints). `signoff sim signoff/azorel.toml loop --corner C` on 2026-12-21 |
| 6 | as 5, the reference low until its first edge and the receiver's input on the settled cycle that long before a rising edge, the cycle extrapolated to its settled mean | tt locked by the pair's rule: correction 2.98 to 0.58 ps (0.80 of the offset), drift 1.58 ps, held samples +0.073 and -0.037 V at the first closed edge, 32 cycles in each, no pump pulse and no window drop (loop bench at tt on 2026-12-21). Slow locked: correction 3.01 to 1.19 ps (0.61), drift 0.63 ps, held samples +0.041 and -0.038 V. Fast corrected 3.03 to 0.00 ps (1.01) with 32 cycles in each, no pump pulse and no window drop, but both runs drifted together by 3.61 ps, over the 3 ps offset, so not locked. The same day's runs at slow and fast |

In attempt 2 the phase first moves away from the held zero for three to five cycles (by 1.0 ps at tt and 1.2 ps at
slow) and then turns toward it. The probes' frequency still falls by 0.27 to 0.30 MHz from the first half of
their window to the second at every corner, which alone walks the phase by about 0.2 ps a reference cycle, so
the control voltage chosen from the probe's mean frequency leaves a frequency error when the ten cycles close.
Attempt 3 took the frequency after the window from the probe's own drift, which a 60 ns probe run confirmed.

Attempt 3 shows that the ten cycles run faster than even the probe's mean frequency: 0.4 MHz more control
made the phase run away further and later at tt and slow. So the frequency that the open-loop probe finds is
not the one the loop runs at once it closes. The step that closes the loop (ss_en with the g_m stage's first
pulses) is the next suspect. After three recorded attempts `lock_cycles` stays in `signoff/pending` with the
best figures, those of attempt 2.

## The pair

A single run cannot tell the loop's correction from the drift that every run shares after the start, so
the ten cycles are now two runs from the same probe, placed 3 ps either side of the held zero. The loop's
correction is half their phase difference and must shrink by at least a third of the offset; half their
sum, from its value at the first edge, is the common drift and must stay under the offset
(`crossings::pair`).

At tt the pair shows a clear correction: half the difference falls 3.01, 2.97, 2.78, 2.49, 2.17, 1.84,
1.52, 1.23, 0.96, 0.72 and 0.51 ps over the ten cycles. Both runs move the same way by 5.97 ps, though,
and settle near 74.5 ps after the pad's edge where they were placed about 68.6 ps. Two things of the start
give that drift.

- The sampler path's start. The held sample at the first closed edge reads -0.186 V and -0.289 V, both
  on the same side, where a 3 ps offset either side of zero would give opposite signs. It loses about a
  third of its error a cycle, as the fit's detector runs see after their tank starts, and it pumps
  charge the same way in both runs: vctrl steps up 3.6 and 4.1 mV at the first pulse. The window
  comparator stays out of window until that error has decayed (to the third and fifth edge).
- The receiver's start. With the coupling capacitor started at the first probe's mean voltage, the second
  probe's falling clk_s comes 294.2, 290.2, 287.3 and 285.4 ps after the first four pad edges. The loop
  holds the sampling edge, so the pad's phase follows the last of that settling, about 4 ps after the
  third edge.

At slow, where the trim's code 4 leaves a weak loop, half the difference still falls from 3.00 to
1.79 ps (0.40 of the offset), and the common drift is 3.76 ps, with held samples of -0.181 and -0.243 V
at the first closed edge and win_out again out of window at the start. There the sampling edge came
374.6 ps after the pad's edge at the first closed edge and 383.9 ps at the last, where the second probe,
with its reference 1.67 ns earlier, read 396.4 to 389.7 ps over its first four edges. So the receiver's
start depends on how long the reference stays low before its first edge, which the placement changes,
and a single coupling voltage cannot start it settled.

The pair's own verdict is the right one, so the next attempt was at the start.

## The receiver started settled

The first probe now records the receiver's input over its last reference period, moved to where the
coupling capacitor's mean settles (the last three periods' means extrapolated as a geometric series: 8.5 mV
still to go at tt, 16.8 mV at slow, which a later probe at slow confirmed to 0.1 mV). Every later run holds
its reference low until its first edge and starts the receiver's input where that settled cycle has it
that long before a rising edge (`doc/failures/model-settling-agreement.md`). The second probe's falling clk_s
then came 280.6, 280.8, 280.8, 280.7 and 280.7 ps after its first five edges at tt, against 294.2 to 284.0 ps
before, and the held samples at the first closed edge read on opposite sides, +0.073 and -0.037 V at tt.
Their common offset fell from about -0.24 V to +0.02 V, so most of what looked like the sampler path's start came from the receiver as well.

The pair now locks at tt and slow. At fast the correction is the strongest of the three corners, and the
common drift grows from the third edge on by about 0.5 ps a cycle and then slows, the shape of the loop's
answer to a step of charge or frequency. The first g_m pulse after ss_en carries 9 to 13 fC more than its
held sample asks for (`model-settling-agreement.md`), about 1.5 mV on vctrl, which at fast's K_VCO of
300 MHz/V is 0.45 MHz; and the open-loop frequency still falls by about 0.3 MHz between the halves of the
probe's window. `lock_cycles` stays in `signoff/pending` at fast with these figures.

## The pair's record

The pair is placed 3 ps either side of the detector walk's held zero, but the loop settles where the charge
per cycle falls through zero, which the walk also gives (`lock_offset_s` of `fit::detector`, the detector's
nominal static error with its sign). A half-sum that ends near that offset is the loop finding its lock
point, and one that ends elsewhere is a common drift. So the bench now prints, at every corner, the pair's
half-sum at its last edge (`cycles_drift_end_ps`) beside the lock point (`lock_offset_ps`), both positive
for a later sample.

In the loop bench at tt on commit 2454390 (schematic, the loop closed at the ninth edge) the half-sum rose
to +0.71 ps by the third edge and ended at -0.67 ps, while the walk put the lock point 0.10 ps before the
held zero. The common motion is therefore mostly drift, not the detector's offset. The correction fell from
2.98 to 0.62 ps (0.79 of the offset), and the pair locked.
