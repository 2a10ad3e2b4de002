# vco: the osc bench read a mode shift where there was none

## What we saw

The first mode-shift measurement compared 3 ns of oscillation before the half input of outbuf rose
at 9.2 ns with 3 ns after it, and read 0.54 MHz. Taking the step up at 10.2 ns and back down at
14.5 ns read 0.28 MHz, but the same run with half never connected to outbuf still read 0.16 MHz.

## Cause

Ten nanoseconds after start-up the oscillator was still settling (the frequency fell by up to
0.4 MHz a nanosecond and then slowly rose again). A source breakpoint at the switching edge also
shortens the time steps there, which raises the frequency that trapezoidal integration gives for
a few periods.

## Fix

The half input now rises at 13.2 ns and falls again at 17.5 ns, and the script takes the half-rate
frequency against the mean of the full-rate frequencies before and after, so a linear drift cancels.
Each window starts 1 ns after an edge. The same run with half left unconnected now reads 0.006 MHz,
and the real run reads 0.05 MHz at tt.
