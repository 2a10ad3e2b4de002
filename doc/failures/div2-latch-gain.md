# div2: latch gain below one

## What was seen

The first tailless div2 used 4 um data and hold pairs with 480 ohm loads. It drew 1.7 mA at 6.4 GHz but did not divide: after a 10 fC kick the output toggled at 3.2 GHz with an amplitude that halved about every input cycle.

## Cause

Carrying a latch's 0.45 mA, a 4 um device runs at about 110 uA/um, so the pairs needed roughly 0.4 V of differential input to steer the current fully. The loads could give about that much only once fully steered, so the hold pair's loop gain stayed below one and the data pair passed on less than it received. The divider behaved as a damped linear circuit rather than as two latches.

## Fix

The data and hold pairs went to 10 um (about 45 uA/um) and the loads to about 550 ohm. The divider now starts from the slight imbalance of its load and divides by 2 from 1 to 10 GHz at tt, with 0.36 V differential peak at its outputs at 6.4 GHz.
