# Oscillator gain at the edges of the control window

The plan holds K_VCO within ±25 % of 225 MHz/V over the window, which with the gain trim keeps the bandwidth between 3.5 and 6.4 MHz. The tuning fit of the model bench (three bands ramped across 0.35 to 0.85 V, one fit over all of them) puts the gain of the band that holds 6.4 GHz at 160 and 161 MHz/V at the edges at tt, 117 MHz/V at the top edge at slow, and 93 MHz/V at the bottom edge at fast, with 229 to 286 MHz/V at the lock point. The varactor's gain peaks near the middle of the window.

The linear loop at code 12 then gives 3.01 MHz at tt, 2.26 MHz at slow (0.85 V) and 1.88 MHz with 47.8° at fast (0.35 V). The trim holds A·τ and cannot make up K_VCO, so a working trim would still leave the edges of the window near or below the specification's 3 MHz.

The edge values come from the derivative of a cubic fit at the end of its range, so they carry more error than the frequencies (2 to 6 MHz rms). A ramp that runs past the window on both sides, or a few held points near each edge, would confirm them before the varactor's bias points are moved.

## Held points

The fit now holds the band in use at 0.35 to 0.85 V in steps of 0.1 V and takes the gain at each edge from the two outer points (`model/README.md`). In the model bench run at tt on commit bff9479 (schematic) band 6 reads 214, 272, 284, 254 and 193 MHz/V in the five slices, against 194, 262, 288, 251 and 194 MHz/V from the osc bench's slices in CI. The cubic's slopes at the ends, 160 and 161 MHz/V, read the edges 25 to 55 MHz/V low, and with the held points the bandwidth at tt is 4.02 MHz at 0.35 V and 3.62 MHz at 0.85 V. The sag at the edges is real, but smaller than the cubic made it.
