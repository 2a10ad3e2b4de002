# div2: stacked tail left no headroom

## What was seen

The first div2 had the usual three-high CML latch in each half: a tail NMOS mirrored x20 from the ibias diode, a clock pair on top of it and the data and hold pairs above that, with the clock gates biased from an rppd divider. With 6 um clock devices and the clock bias at 0.8 V the tail drain sat at 0.1 V and the block drew 1.2 mA instead of 2 mA. With 8 um clock and data devices and the bias raised to 0.95 V it drew 1.5 mA, the tail drain still went down to 0.2 V, and the outputs stayed at the balanced point. A 10 fC kick on outp died away within a few clock cycles.

## Cause

At 1.2 V the three stacked pairs plus the load drop do not fit. The output common mode near 1.0 V minus the data pair's gate-source voltage left the clock pair's drain near 0.4 V, and the clock pair needed most of that to carry 0.5 mA a side, so the tail went into triode. The wide clock devices also took most of the tank swing across the 17 fF coupling cap, which left 0.17 V peak at their gates.

## Fix

The tail was removed. The clock pair's sources go to vss and the pair itself is the mirror: its gates are biased from the ibias diode through 10 k rppd resistors, and the AC-coupled tank swing rides on that level. With 4 um clock devices (8x the 0.5 um diode) each carries 0.4 mA at the clock crossing, and the block draws 2.0 mA with the tank swinging. The narrow clock pair also keeps the load on the tank near 10 fF a side.
