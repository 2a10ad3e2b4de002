# bias: core current 3.6 times too high

## What was seen

The first bias cell had a 7 um rppd (1.9 kohm) under the 4x NMOS of the beta multiplier. Each core branch carried about 90 uA instead of 25 uA, so every output sourced about 180 uA into its receiving diode. The supply current was 1.2 mA against a budget of 0.5 mA.

## Cause

We guessed about 50 mV of gate voltage difference between the two densities and sized the resistor for that. At 25 uA the 2 um / 1 um devices run in moderate inversion, where the gate voltage difference between the two densities is close to 130 mV and grows only slowly with current. The loop settles where that difference equals the drop across the resistor, which with 1.9 kohm sits far above 25 uA.

## Fix

We swept the resistor length in the cell itself. A 20.2 um rppd (5.3 kohm) gives 25.2 uA a branch and 50.4 uA at an output held at 0.55 V. Over 0.3 to 0.8 V on the pin the output current stays between 51.0 and 49.3 uA, and the cell draws 0.40 mA with all six outputs loaded.
