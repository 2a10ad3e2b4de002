# Pulser: sampling clocks skewed and slow

## What was seen

In the first cut, clk_s came from rx_b through three inverters and clk_sb from rx_b through two. At tt clk_sb rose 46 ps before clk_s fell, so the two clocks crossed at 0.98 V instead of near mid-rail. The edges into 65 fF were 58 to 66 ps (10 to 90 %), slower than the 30 to 50 ps we want for the sampling edge.

A second try put a pass gate in the clk_s path directly in front of the large driver. The skew was gone (crossing at 0.49 V), but clk_s then fell in 62 to 72 ps.

## Cause

The extra inverter in the clk_s path was not matched by anything in the clk_sb path. In the second try rx_b had to charge the 30 um driver gate through the pass gate, which left rx_b with a 180 ps edge and the driver with a slow input.

## Fix

The split now happens at rx_b, one stage earlier, where the load is small. The clk_s path is two inverters (PS1, PS2) and the driver, and the clk_sb path is a pass gate (MTN, MTP) standing in for PS1, then PSB and the driver. Both paths taper by about 2.5 per stage into drivers of 10 um / 20 um. At tt clk_s falls in 37 ps and clk_sb rises in 47 ps, 2 ps apart, crossing at 0.57 V (0.66 V at the other edge).
