# g_m stage: switching the tail made a bang-bang charge

## What we saw

The first g_m stage switched its two tail sources with an NMOS in their common source, driven by pul. In the pulse bench (held input, pul 0.25, 0.5 and 1.5 ns, vctrl 0.6 V) the charge per pulse was three to six times the ideal g_m·V·τ for small inputs. At 0.1 V it was 12.5 fC against 3.6 fC for a 0.5 ns pulse, and the excess hardly changed with pulse width. It saturated near 17 fC for large inputs, so the stage behaved partly like a bang-bang detector.

## Cause

When the tails switch off, the sources of the pair float up towards the gate voltage minus a threshold. The pair recharges those nodes (about 60 fF with the tail drains and the degeneration resistor), and in weak inversion almost all of that charge flows through the device with the higher gate. The mirrors pass it to vctrl, so every cycle adds a charge whose sign follows vsp − vsn but whose size does not.

## Fix

The tails now stay on and the pair's drain currents are steered instead: to the mirrors while pul is high and to vdd through a matched NMOS otherwise. The source nodes of the pair never move, and the excess charge disappeared (gain within 2 % of g_m·V·τ at all three pulse widths in the same bench).
