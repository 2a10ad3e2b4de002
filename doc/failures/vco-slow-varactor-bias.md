# vco: frequency creeps for tens of nanoseconds after start-up

## What we saw

In the first cut the varactor gates were biased through 15 kohm rppd from three taps of a
240 kohm ladder hung from vb_var, and the bank switch nodes went to their bias through 15 to 30 kohm.
At code 8 and a fixed vctrl of 0.6 V the frequency fell by 18 MHz between 1 ns and 55 ns after
start-up and was still moving at the end. That is a quarter of a band step, so the held ends of a
band sweep could not be trusted, and the loop would see the same slow tail after every move of vctrl.

## Cause

The varactors and the bank switches rectify part of the tank swing, so the DC level of every
AC-coupled gate and switch node shifts when the oscillation starts and again when vctrl or the
amplitude moves. Each node then relaxes through its bias resistor and the source impedance of its tap.
Cycle-averaged node voltages showed the slowest varactor gate 150 mV low at 2 ns and still 12 mV low
at 55 ns (about 17 ns time constant), the on-state switch nodes of bit 3 at -72 mV relaxing with
about 11 ns, and the tail current 1.5 % high at first. With ideal taps the creep fell to 3 MHz.

## Fix

- The taps now come from the cell's own 60 uA rppd ladder from vdd (1.12, 0.99 and 0.86 V),
  whose impedance at the taps is below 3 kohm, and the gate resistors are 5 kohm. vb_var is no
  longer used, because a tap of the bias cell's ladder (about 4.5 kohm) would bring the slow tail back.
- Each bank bit has two small NMOS pull-downs driven by its band bit, which hold the switch nodes
  at vss while the bit is on. The resistors to the inverted bit now only set the off state.
- With stand-in loads the drift after start-up is now 2 MHz at 3 ns and below 0.5 MHz from 6 ns on.
  With the real readers and bias cell the second half of each hold, which the osc bench averages,
  still moves by about 1 MHz (1.5 % of a step).
