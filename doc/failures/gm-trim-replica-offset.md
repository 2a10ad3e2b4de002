# Trim replica: the code moves against the held swing over the corners

The gain trim should lengthen the pulse where the held swing A is small, so that A·τ holds. The fit's trim
runs (the comparator read at the held zero, `model/fit.tcl`) give the opposite (model bench, signoff sim at
each corner on 2026-12-20, schematic, vref_trim 0.20 V):

| Corner | A | Code where trim_cmp flips | Code where the charges cross | Loop at that code, worst window edge |
|---|---|---|---|---|
| slow | 0.331 V | 4 | 12.3 | 1.41 MHz, 51.4° (0.85 V) |
| tt | 0.439 V | 12 | 22.9 | 3.08 MHz, 61.6° (0.35 V) |
| fast | 0.499 V | 20 | 31.9 | 2.46 MHz, 54.2° (0.35 V) |

So A·τ spreads from 0.15 V·ns at slow to 0.53 V·ns at fast, wider than with no trim at all.

Cause: the replica current is (vpk − vbl)/R_x. The peak follower runs at 1 µA (for a small droop on its
hold capacitor) and the baseline follower at 20 µA (so that vbl settles before the pulse), so vpk − vbl carries
the difference of their gate-source voltages as well as the swing: about n·V_T·ln 20, near 0.1 V at 25 °C and
more when hot, against A/2 of 0.17 to 0.25 V. At slow (125 °C) that offset is largest while A is smallest, and the
replica reads a larger swing there than at fast. The comparator adds about 2 mV of offset, 8 to 12 codes at
0.2 to 0.35 mV a code.

Next step: the two followers at the same current density (the baseline follower five times wider at 5 µA, or
the peak follower's hold capacitor larger so that it can run at the baseline's current), weighed against the
gate load on vsp and vsn, then the fit's trim runs at the three corners again. Until then `loop_bandwidth` is
not met at slow and fast, and the loop bench's two-run form runs at the codes the fit gives.

## Attempts

| Attempt | Change | Replica minus reference, slope a code at slow / tt / fast | Result |
|---|---|---|---|
| 0 | as drawn: peak follower 1 µA, baseline follower 20 µA | 0.237 / 0.254 / 0.281 mV | slope nearly flat over the corners; the intercept carries the offset, so the code falls where A falls |
| 1 | both followers' sinks 2 µm / 0.5 µm, about 10 µA each | 0.077 / 0.124 / 0.165 mV | the replica now grows with A, and A·τ at the codes it would give spreads ±18 % instead of a factor 3.5; but the peak droops about 50 mV over the hold at 10 µA, the replica reads a third of what it did, and vref_trim would have to fall to about 0.05 V to bring the codes into range |

Attempt 1 ran as the fit's detector runs on a copy of the corner's netlist with the two sink sizes changed
(scratch runs of `fit::characterise` on 2026-12-20, schematic); it is not in the cell, because the loop has not
run with it. The next attempt keeps the followers equal and restores the replica's swing with a larger hold
capacitor (about four times CPK) so that the droop stays under 15 mV.
