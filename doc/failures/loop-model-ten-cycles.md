# Loop: ten cycles cannot show the model's error

At typical the `model_agreement` row held the model against the ten-cycle pair's correction, while the
whole transistor deck ran only in `make lock`. The comparison takes the largest difference between the
model's phase-step response and the transistor run's at each reference edge, as a share of the run's peak
(`model::difference_pct`). Over ten cycles it sees only the first part of the step, which every loop of
similar bandwidth follows closely, and not the zero crossing and the undershoot, where the filter's zero and
so C1 show.

## A loop with a third of C1

We worked the linear loop (`linear::step_response`, the sampled loop of the model README) from the fitted
figures at tt of the model bench (g_m 59.2 µS, A 0.437 V, code 12 at 0.769 ns, R 3.29 kΩ, C1 60.1 pF, C2
3.00 pF and 45 fF of wire, K_VCO 261 MHz/V at lock, 25 ps step), once as fitted and once with C1 divided by
three. The model's figures came from the linear loop alone, and no ngspice run was made for this note.

| Cycles compared after the first closed edge | Difference, share of the peak |
|---|---|
| 10 | 8.7 % |
| 20 | 21.4 % |
| 40 | 22.6 % |

Over ten cycles a loop whose C1 is three times too small passes the 20 % row with room to spare. The
nominal loop crosses zero 22 cycles after the first closed edge and bottoms out at -4.8 ps about 44 cycles
after it, so the comparison must reach well into the undershoot.

## What was changed

- The whole deck runs at tt in CI again, and `locked`, `power_mw` and `model_error_pct` come from it. The
  pair keeps only its own row, `lock_cycles`.
- The model is held against at least 40 cycles after the first closed edge, and the bench fails where a run
  gives fewer. The whole deck's 45 cycles give 44 or 45, and every settling run is at least 41 cycles long.
  The log names the count.
- `tests/test_loop_agreement.tcl` holds the same comparison: above 20 % over 40 cycles, about 8.7 % over
  ten, and zero for the nominal loop against itself.

In the loop bench at tt on commit 2454390 (schematic) the model differed from the whole deck by 9.60 % of
its peak over 45 cycles and from the settling run by 11.59 % over 49. Slow and fast were not run with this
change.
