# No trim code and no window threshold from the transistor g_m stage

The model bench takes the gain-trim code and the window comparator's threshold from the fit's detector runs
(`model/fit.tcl`).

## First cut: placeholder taps

At tt (signoff sim of bench model, schematic) trim_cmp stayed low at every code and win_out never reported
inside. The bias ladder's vref_trim and vref_win were placeholders (0.45 and 0.30 V where the comparators need
about 0.19 and 0.95 V). Fixed by the real taps (`doc/failures/bias-window-tap-first-cut.md`).

## Second cut: one walk for everything

With vref_trim at 0.26 V and vref_win at 0.711 V, the fit still found no single trim_cmp flip and a window
threshold on one side only (model bench at tt, slow and fast, schematic). The walk stepped the pulse-width code
and the sampling phase together, one period each. Two causes, found by reading the walk's records:

- The replica's baseline follower takes the larger of vsp and vsn, so it rises by half the held voltage, and
  the replica charge with it. Over a walk whose held voltage swings ±0.4 V the trim comparator read the phase
  as much as the code: at tt it rose at code 12, fell at 24 and rose again at 31.
- Eight phases a cycle left no point inside the window on one side: the nearest held voltages were +0.066 V and
  -0.156 V against a threshold near 0.15 V.

A scratch run with the phase held at the held zero (reference period exactly 5 ns) read trim_cmp low up to code
24 and high at 31, one flip, with replica minus reference rising 0.35 mV a code. So the comparator works where
the loop uses it, in lock; but vref_trim at 0.26 V put its flip at the top of the range at tt, because the
replica reads about 0.6 of A/2 (the peak follower against the baseline follower), not the A/2 the tap was cut
for. The slow corner's smaller A would then have run past code 31 to CALFAIL.

Fix, in the fit: the walk steps the phase alone at code 12; the trim comparator is read at the held zero at
the codes 0, 4, …, 28 and 31, then at every code between its last low and first high; the window comparator is
read over twelve phases 9 degrees apart about the held zero, out to 49.5 degrees. Each run settles five periods
first (`model/fit.tcl`). Fix, in the bias ladder: vref_trim moves so that the flip falls at the code the
transistor loop was built and judged at.

| Attempt | vref_trim | Flip at tt (model bench, schematic) |
|---|---|---|
| 0.26 V (design value) | 0.26 V | above code 31 by the charges' line (scratch run) |
| 1 | 0.152 V (R7 11.44 µm, R8 11.74 µm) | between codes 0 and 4 |
| 2 | 0.20 V (R7 7.73 µm, R8 15.45 µm) | code 12 (charges equal at code 22.9: the comparator's offset is about 2 mV) |

The window comparator's flip moves by about 0.01 V with what came before it (a record at +0.178 V read outside in
the walk and one at +0.186 V inside in the window run), so its threshold comes from the window run alone. At tt
it reads inside from -0.084 to +0.186 V and outside at -0.159 and +0.237 V, so it is centred about 0.045 V above
the held zero.
