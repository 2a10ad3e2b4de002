# isobuf: plain pair isolated only 17 dB

## What was seen

The first isolation buffer was a bare differential pair with rppd loads. A differential current injected at its outputs came back at the tank only 17.4 dB down at 6.4 GHz (small signal at the balanced operating point, tank as 220 ohm, 0.5 nH and 1.19 pF a side). The target is at least 25 dB.

## Cause

The pair is 40 um wide, so each device has about 16 fF from drain to gate. Through the 0.5 pF coupling capacitor that is a direct path from the sampler's kick to a 220 ohm tank.

## Fix

A cascode does not fit in 1.2 V with a 0.6 V swing a side, so we neutralise instead. A 3.2 um by 3.2 um cap_cmim (about 16 fF) runs from each gate to the output of the same polarity, which carries the opposite current of the pair's own gate-drain capacitance. A sweep of that capacitor from 0 to 20 fF put the best isolation at 16 to 17 fF. With 16 fF the same measurement gives 39.7 dB. The neutralising cap is a MIM and the capacitance it cancels is a MOS overlap, so the cancellation will be poorer at the corners. In the same sweep 12 fF gave 27.9 dB and 20 fF gave 33.8 dB, so a 25 % error either way still meets 25 dB.
