# Pulser: pulse width depended on the previous cycle

## What was seen

With the RC width line (rppd into the switched cap bank), code 31 gave 1.40 ns. Raising the line resistor by 12 % moved the code 31 width by only 4 %, which the RC delay cannot explain.

## Cause

Nothing emptied the line except the same resistor. At code 31 the line time constant was about 2.3 ns, so in the 2.5 ns low phase of the reference the delay node only fell to about 0.4 V. The next rising edge then started part way up, which shortened the pulse and made the width depend on the duty cycle and on the previous code.

## Fix

An nmos (MRS, 2 um) now pulls the delay node to vss while pre_sb is high, that is, during the low phase of the reference. It turns off before start rises, so it adds only its junction to the line. Afterwards the line was recalibrated (rppd 13.5 um long, about 7 k, plus a fixed 6.3 fF unit). At tt the width is 0.26 ns at code 0 and 1.49 ns at code 31.
