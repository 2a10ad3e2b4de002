# Loop: the model misses the first cycles of the transistor runs

The model's phase-step response is held against the settling run at every corner
(`settle_model_error_pct`) and against the whole transistor deck at tt (`model_error_pct`), as the largest
difference over the response as a share of the transistor run's peak. The settling run keeps every block
as transistors except the oscillator and the dividers, so we first compared what the two runs and the fit
give for the held swing, the charge per radian and the divider's edge.

## Comparison

Loop bench at tt on 2026-12-21 (`signoff sim signoff/azorel.toml loop --corner tt`, schematic, the bench of
commit 436caa7 with the whole deck placed at 10 ps for 40 cycles). Held swing and charge are slopes against
the phase over a whole run, before the first six cycles were left out of them.

| Figure | Settling run | Whole deck | Fit |
|---|---|---|---|
| first error after closing | 10.61 ps | 6.04 ps | (model starts at the run's) |
| held swing from one run's slope | 0.232 V | 0.293 V | A = 0.439 V |
| held swing from the pair's difference at its first edge | | 0.426 V | |
| charge per radian from one run's slope | 9.5 fC | 10.6 fC | 19.8 fC (g_m A times the width) |
| divider edge after the tank's crossing | 90.2 ps | 81.6 ps | 75.7 ps |
| divider edge from ref_cmos | -20.0 ps | -26.7 ps | |
| model's difference, share of the peak | 49.2 % | 35.1 % | |

The single-run slopes disagree with the fit by a factor of about two, while the ten-cycle pair, whose two
runs differ only in their 6 ps offset, gives A within 3 % of the fit's. The single-run slopes are biased by
a common start transient (below), so they do not show a gain error. Taken from the seventh cycle on, as the
bench now does, the whole deck placed at 25 ps for 45 cycles (the same probe, the deck run on its own) gives
a held swing of 0.419 V and 20.3 fC per radian, against the fit's 0.439 V and 19.8 fC, and the model
differs from it by 10.7 % of the peak. The divider's edge differs by 6 to
15 ps from the fit's, which moves the PFD's edges but stays far inside D_lock, and no pump pulse fired in
any run.

## What differs

The difference sits in the first cycles. The model decays from the run's first error at once (settling run
10.23, 9.92, 9.41, 8.79 ps over its first four cycles), while the settling run first moves away from lock,
10.61, 11.31, 12.44, 13.22, 13.59 and 13.60 ps, and only then decays. The whole deck from 6 ps does the same
by 1.0 ps over three cycles. Both runs share two start effects that the model does not have.

- The held sample starts off when the sampler path comes on. In the ten-cycle pair it read -0.186 and
  -0.289 V at the first closed edge, both on the same side of zero, and lost about a third of its error a
  cycle. Its charge steps vctrl by about 4 mV at the first pulse in both runs.
- The receiver is still settling. With the coupling capacitor started at the first probe's mean voltage,
  falling clk_s came 294.2, 290.2, 287.3 and 285.4 ps after the first four pad edges in the second probe,
  so about 4 ps of sampling-edge movement remains after the third edge, where the runs now close.

The detector bench sees the same start over its first recorded cycles (`detector-receiver-settling.md`).
The model's sampler starts settled and its receiver has no coupling, so the model cannot follow either. At
a 25 ps step (the whole deck before this change) the same few picoseconds were 12.3 % of the peak; at the
settling run's 15 ps, less the placement's error, they are a larger share.

## Mend

The mend is at the start of the transistor runs rather than in the model: a receiver start state that
matches the reference's phase at time zero, which is the bench's, and a sampler path that runs before the
g_m stage's output is enabled, which is a cell change, since the pulser's ss_en enables both today. Giving
the model a start transient to match would only copy the bench's artefact. Closing at the fifth edge, as
before this change, leaves about 2.7 ps of the receiver's movement instead of 4 ps.

## Attempts

| Attempt | Change | Result |
|---|---|---|
| 1 | settling run of 70 cycles from 15 ps, closing at the fifth edge | 24.6 % at tt, 27.3 % at slow, 19.0 % at fast (local CI run on commit be68332) |
| 2 | 51 cycles at tt and 70 at slow from the model's length rule, closing at the third edge | 49.2 % at tt (run above), 45.7 % at slow (loop bench at slow, the bench of commit 49513b4 with the fit of commit b829609's parent); fast not run |

The comparison was taken further, read at the sampling edge rather than the pad's, in
`model-settling-agreement.md`: the gain agrees within 6 %, the receiver's start is the cause, and a
reference train that runs from before time zero gave 10.15 % at tt. That change is not in the bench yet,
because it has run at tt only.
