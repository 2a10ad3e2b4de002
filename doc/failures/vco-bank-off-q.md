# vco: bit 0 of the bank had a Q of 31 when off

## What we saw

With the same 30 kohm bias resistor on every switch node, bit 0 of the bank reached a Q of 55
when on but only 31 when off (differential branch at 6.4 GHz). Bit 3 was at 200 when off.

## Cause

When a bit is off, its switch nodes see their junction capacitance in parallel with the bias
resistor. For bit 0 that capacitance is small (about 15 fF), so 30 kohm is only about 18 times its
reactance and the resistor sets the loss of the branch.

## Fix

The bias resistor now scales with the bit like the rest of the branch: 55 kohm for bit 0 and
55 kohm divided by the bit's weight for the others (rppd with m = 1, 2, 4, 8). Every branch has
a Q of 55 on and 65 off, and the node time constant is the same for all bits. The inverters that
bias the off nodes run from the 0.86 V varactor tap, so an off node peaks at 1.12 V instead of the
1.51 V it reached from vdd.
