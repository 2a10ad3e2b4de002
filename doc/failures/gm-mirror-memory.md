# g_m stage: slow mirrors gave offset and a memory of several cycles

## What we saw

With the pair's current steered into diode-connected mirrors only while pul is high, the mirrors turn fully on and off every cycle. Three versions missed.

With 10 µm / 0.5 µm PMOS mirrors the charge at zero input was −0.6, −1.1 and −1.6 fC for pulses of 0.25, 0.5 and 1.5 ns (vctrl 0.6 V). Probing each stage showed the push mirror returning 1.026 times its input charge, the PMOS copy feeding the pull side 1.051 times and the NMOS pull mirror another 1.04 times.

To raise the pair's drain for a 1.0 V input common mode we then widened the PMOS to 20 µm / 0.5 µm. After a step of the held input from 0 to 0.1 V, the charge per cycle at 0.25 ns took three to four cycles to settle, and before the step it had not settled from power-up after six cycles.

With 10 µm / 0.25 µm PMOS the memory was gone, but the charge at zero input with 1.5 ns pulses ran from +3.4 fC at vctrl 0.35 V to −4.3 fC at 0.85 V.

## Cause

Most of the charge leaves the mirrors after the pulse, while their gates decay through subthreshold. There the copies sit at a different drain voltage from their diodes, and in this process a drain-voltage difference moves a subthreshold current by several percent (an NMOS 0.5 µm mirror copies 1 µA at 1.4 times with 0.6 V on the copy). The 20 µm PMOS put about 110 fF on each diode gate, which a 0.25 ns pulse of 30 µA cannot swing, so the gate voltage carried charge from one cycle to the next. A lag of a few 5 ns cycles is a phase lag of tens of degrees near the 3.2 MHz crossover. The short PMOS push device, with its drain on vctrl, has a low output resistance.

## Fix

The PMOS mirrors are 10 µm / 0.25 µm, which keeps the low gate-source voltage of the wide device at a quarter of its gate capacitance. The push device has a PMOS cascode whose gate sits on the ibias node (about 0.4 V), so no extra bias is needed, and the push device is 9 % wider than its diode to make up for the 0.3 V it loses to the cascode. The pull copy is 6 % narrower than its diode, which nulls the remaining offset at 0.5 ns, vctrl 0.6 V and a 0.9 V input common mode. After the same step the charge settles to 88 % in the first cycle at 0.25 ns and to 98 % at 0.5 ns, and the zero-input charge at 0.5 ns is +0.61, −0.05 and −0.60 fC at vctrl 0.35, 0.6 and 0.85 V.

A version with fixed-bias cascodes on every mirror was worse (−1.5 to −2.1 fC), because at low current the input cascodes leave saturation and the diodes lose the drain voltage they were meant to share with the copies.
