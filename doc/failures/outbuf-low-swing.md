# outbuf: driver swing short of 0.8 V

## What was seen

The first output buffer had a 14 fF coupling cap and a 10-unit cascoded input stage with 400 ohm loads on the tank side, a 32 um driver pair with 110 ohm loads, and an 80-unit tail. Into 95 fF a side it gave 0.53 V peak-to-peak differential at 6.4 GHz and 0.69 V at 3.2 GHz, against 0.8 V. Before that, with minimum-length mirror units, the operating point had already shown the tail at 3.2 mA instead of 4 mA.

## Cause

There were three causes. The tail sat at 0.32 V on its drain and delivered 3.6 mA, so even full switching into 110 ohm would have given only 0.78 V. Minimum-length units lose about a fifth of their current at such a drain voltage, which is why we had already moved to 1 um / 0.5 um units, and those still lose 12 %. The full-rate stage also had too little gain. Its coupling cap passed 37 % of the tank swing, and the stage's gain at 6.4 GHz was only 0.7, so the driver gates saw 0.26 V differential peak.

## Fix

The tail went to 100 units and the driver pair to 40 um, so that the pair runs at a lower gate voltage and leaves the tail about 0.35 V. The full-rate stage got a 38 fF coupling cap (57 % of the swing reaches the gates), 12 units and 330 ohm loads, and the driver loads went to 150 ohm. At tt the buffer now gives 0.87 V at 6.4 GHz and 0.99 V at 3.2 GHz (0.91 V behind the real div2), drawing 6.2 mA.
