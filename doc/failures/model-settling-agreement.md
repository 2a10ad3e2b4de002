# Model against the settling run: the receiver's start

The settling run keeps every block as transistors except the oscillator and the dividers, which are the
model's, fitted at the corner. The loop bench holds the model's phase-step response against it and reports
the largest difference as a share of the run's peak (`settle_model_error_pct`, at most 20 %). In the local
CI run on commit be68332 it read 24.6 % at tt, 27.3 % at slow and 19.0 % at fast, while the whole
transistor deck at tt, started 25 ps from lock, read 12.3 %.

## What the runs give

We read the held swing, the charge per radian and the divider's edge from the same waveforms in each run:
the held sample 1.5 ns after each reference edge, the filter's charge between edges from its two capacitors
(C1 on the inner node, C2 on vctrl), and div_out against the tank's rising crossing and against ref_cmos.
Slopes are taken from the seventh closed cycle on. The phase is read two ways: at the pad's edge, as the
bench's comparison reads it, and at the sampling edge (falling clk_s, or rising ref_cmos where clk_s was not
saved), which is the phase the sampler sees.

| Figure | Model | Settling run | Whole deck | Settling run, mended |
|---|---|---|---|---|
| first error at the pad's edge | 16.10 ps | 14.02 ps | 22.28 ps | 17.96 ps |
| first error at the sampling edge | 16.10 ps | 2.63 ps | 15.22 ps | 17.7 ps |
| sampling edge after the pad's edge, first closed edge to last | constant | 268.7 to 280.1 ps | 340.0 to 347.1 ps (ref_cmos) | 279.7 to 280.0 ps |
| held swing, against the pad's phase | 0.411 V | 0.409 V | 0.419 V | 0.420 V |
| held swing, against the sampling edge's phase | 0.411 V | 0.443 V | 0.437 V | (the same) |
| charge per radian, against the pad's phase | 18.5 fC | 19.5 fC | 20.2 fC | 20.4 fC |
| charge per radian, against the sampling edge's phase | 18.5 fC | 21.2 fC | 21.1 fC | (the same) |
| charge of the first closed cycle | -11.3 fC | +7.4 fC | +0.2 fC | -2.0 fC |
| the same, from the first held sample and g_m·τ | -11.3 fC | -1.4 fC | -9.0 fC | -11.2 fC |
| divider edge after the tank's crossing | 76.1 ps | 90.5 ps | 81.6 ps | 90.1 ps |
| divider edge after ref_cmos | 69.8 ps | -19.2 ps | -28.2 ps | -176.0 ps |
| model's difference, share of the peak | | 24.59 % | 10.69 % | 10.15 % |

The fit at tt gives A = 0.439 V and g_m·A·τ = 20.1 fC per radian. The model's slopes sit 6 to 8 % below
those, and the transistor runs' slopes at their sampling edges 0 to 6 % above, so no two runs differ by
anything near the quarter in question.

The runs, all at tt on the schematic:

- Model: `model::phase_step_deck` from 16 ps for 150 cycles, with the parameters that the loop bench's fit
  gave on 2026-12-21, in a copy that saves the detector's nodes.
- Settling run: the loop bench of commit b829609 (closing at the fifth reference edge, 70 cycles from
  15 ps, reference delay 4.943 ns), run with `signoff sim signoff/azorel.toml loop --corner tt` from a copy
  that takes the same recorded fit and held zero (25.86 ps), leaves out the whole deck and the ten cycles
  and saves the detector's nodes. It reproduced 24.59 %.
- Whole deck: 25 ps for 45 cycles as the bench of commit 436caa7 writes it (closing at the third edge,
  reference delay 2.628 ns), run on its own from that bench's probe, read here from its waveform. Our copy
  of the bench's comparison gives 10.69 % for it.
- Settling run, mended: attempt 3 below, compared by the same copy of the comparison.

## Cause

Read at the sampling edge, the held swing and the charge per radian of both transistor runs agree with the
fit within 1 to 6 %, and with each other within 2 %. The divider's edge differs by 6 to 15 ps, which moves
the PFD's edges but stays far inside D_lock (321 ps), and no run fired the pump. The gain is not what
differs. The start is:

- The sampling edge drifts after the loop closes, by +11.4 ps in the settling run and +7.1 ps in the whole
  deck. Every run starts the receiver's coupling capacitor at the first probe's mean voltage and holds the
  reference low until its first edge, so that first low phase lasts the run's reference delay, anywhere from
  1 to 6 ns. While the pad is low the receiver's input rises about 57 mV a nanosecond, so each run starts its
  receiver at another point of its cycle, and the receiver returns over its 15 ns coupling. The placement
  picks the delay from the oscillator's and divider's phases, so it differs between runs and corners.
- The first g_m pulse after ss_en rises carries 9 to 13 fC more than its held sample asks for, in both
  runs, and steps vctrl by about 1.5 mV. The model's first pulse is its held sample's.

Receiver-alone runs show the first effect by itself (pulser cell at tt, the reference through 50 ohm, the
coupling capacitor started at the probe's mean voltage):

| Reference delay | Falling clk_s after the pad's edge at the 3rd / 5th edge | Settled | Movement after the 3rd / 5th edge |
|---|---|---|---|
| 1.0 ns (the probes) | 278.2 / 274.8 ps | 271.5 ps | -6.6 / -3.3 ps |
| 2.61 ns (near the whole deck's) | 264.6 / 267.9 ps | 271.5 ps | +6.9 / +3.6 ps |
| 4.94 ns (the settling run's at tt) | 250.4 / 260.1 ps | 271.4 ps | +21.0 / +11.3 ps |

The bench compares the phases at the pad's edge and starts the model from the run's first error there. In
the settling run at tt the sampler saw 2.6 ps at the first closed edge, and the other 11.4 ps of the 14 ps
at the pad were the receiver's drift, which the model has no part to follow. In the whole deck from 25 ps
the drift was 7.1 ps of 22.3 ps. The bench of be68332, which closes at the fifth edge, placed the whole
deck's reference at 2.632 ns in the settling run's bench run above, where the receiver alone moves 3.6 ps
after the fifth edge, against a 25 ps step. The same few picoseconds are thus a share of the peak three to six times larger
in the settling run, which explains 24.6 % against 12.3 %, and the placement's reference delay at each corner
sets how large they are, which is why slow, tt and fast read differently.

## Mend

In `benches/loop.tcl` the first probe records the receiver's input over its last reference period. Its
coupling capacitor's mean over a period still moves by about 0.7 of its last step each period at the end of
the 60 ns probe, so the cycle is moved to the mean that the last three periods extrapolate to as a geometric
series (8.5 mV still to go at tt, 16.8 mV at slow and 3.4 mV at fast; at slow a later probe started from the
first's last period settled to the extrapolated mean within 0.1 mV). Every later run holds its reference low
until its first edge and starts the receiver's input where the settled cycle has it that long before a rising
edge, on the low phase's mean slope where the delay is longer than the low phase. The second probe's falling
clk_s then came 280.6, 280.8, 280.8, 280.7 and 280.7 ps after its first five edges at tt, against 294.2, 290.2,
287.3, 285.4 and 284.0 ps before.

We first started the reference as a train from before time zero (attempts 1 to 4). That gives the same
receiver state, but where the placement put time zero in the reference's high phase the operating point
needed other hints: the whole deck at tt found none in 20 trials, and at fast the pair converged into a
state that ran 40 ps off its placement. With the reference low at time zero every run converged with the
bench's hints. The operating point still depends on the receiver's start (at tt a probe converged with the
receiver's input at 0.22, 0.24 and 0.30 V and failed at 0.18 V and from 0.256 to 0.28 V with the same hint),
so where no hint converges the start moves by 10 and then 20 mV.

In the hand-placed run at tt (attempt 3) the settling run's sampling edge moved 0.3 ps after the loop closed,
against 11.4 ps, and the model's difference fell from 24.59 % to 10.15 % of the peak. What remained was
mostly the first pulse's extra charge: started from the run's own control and filter voltages after that
pulse, the model differed from the mended run by 4.74 % and from the unmended one by 13.30 %. That charge
comes from the g_m stage's first pulse after ss_en and is not explained yet.

## Attempts

| Attempt | Change | Result |
|---|---|---|
| 0 | none (bench of commit b829609, fit and held zero replayed) | 24.59 % at tt |
| 1 | the reference train and receiver start above | no operating point for the second probe with any hint or the bench's three kicks of the tank (receiver's input at 0.2579 V) |
| 2 | as 1, with the receiver's start moved 10 or 20 mV where no hint converges | the settling run's operating point, 53 ps into a rising edge, had not converged after 6 processor minutes; stopped |
| 3 | as 2, with the settling run's reference one oscillator period later, so that time zero lies 103 ps before a rising edge (the deck written by hand from attempt 2's probes) | settling run locked, sampling edge moved 0.3 ps, model 10.15 % of the peak at tt (the deck run with `ngspice -b` in our run folder, 34.7 processor minutes) |
| 4 | the train and the settled cycle of attempt 1 in the loop bench, closing at the fifth edge | 14.09 % at slow, the settling run locked (spread 0.45 ps), held swing 0.303 V against the fit's 0.330 V (`signoff sim signoff/azorel.toml loop --corner slow` on 2026-12-21); fast's pair ran off its placement with the reference high at time zero, so the train was dropped |
| 5 | the reference low until its first edge, the receiver on the extrapolated settled cycle that long before an edge | 12.17 % at tt, the settling run locked (spread 0.61 ps), held swing 0.430 V against 0.437 V and charge 20.4 fC/rad against 19.9 (loop bench at tt on 2026-12-21). 13.90 % at slow (spread 0.37 ps, the settling run at a 6 ps step limit) and 15.79 % at fast (spread 1.09 ps), both locked, the same day's runs at slow and fast. The row is met at every corner |
