# vco: start-up gain below 3x the tank loss in the lowest bands

## What we saw

The first core used an 80 um pair. At its operating point the small-signal ratio of the pair's
negative conductance (gm/2) to the tank loss was 3.2 at code 0, 2.7 at code 8 and 2.4 at code 15.

## Cause

The coil's loss is a series resistance, so its parallel resistance falls with frequency as f²:
442 ohm at 6.4 GHz but about 365 ohm at 5.85 GHz. At the bottom band the coil alone takes 2.7 mS,
and the pair's own output conductance (gds/2, about 0.5 mS at 1.8 mA) comes on top. At a fixed
3.6 mA the pair's gm grows only slowly with its width.

## Fix, and what is left

The pair is now 160 um (gm 22 mS at 1.78 mA), and the fixed tank capacitor was reduced to keep
the band positions. With the real readers at tt the ratio is:

| code | frequency (GHz) | gm/2 over tank loss and pair gds | gm/2 over tank loss alone |
|---|---|---|---|
| 0 | 6.95 | 3.5 | 4.4 |
| 7 | 6.36 | 3.1 | 3.8 |
| 15 | 5.84 | 2.8 | 3.3 |

Counting the pair's own gds as loss, the lowest band is still under 3. A tail of 4.0 mA raised
that figure only to 2.9 and the swing by about 0.05 V, so we kept the 3.6 mA of the power budget.
The slow corner has not been run.
