# g_m stage: the window threshold followed the input common mode

## What we saw

The first window comparator was a pair of StrongARM latches with four inputs each: vsp and vsn on one pair, vref_win and a tap 0.3 V below it on the other. With vref_win at 0.95 V the threshold on |vsp − vsn| was 0.29 V at a 0.8 V input common mode, above 0.37 V at 0.75 V and below 0.22 V at 0.85 V. Degenerating each input pair with rppd and clocked current-source tails did not help: the threshold then ran from below 0.22 V at 0.6 V to above 0.37 V at 0.95 V, and some decisions took over 1 ns.

## Cause

A latch with two input pairs compares transconductance times voltage. The reference pair sits at its own common mode and the signal pair at the sampler's, so their transconductances differ, and in the dynamic latch they also change as the inner nodes fall. Any difference between the two common modes moves the threshold.

## Fix

The threshold is now made in the current domain before the latch. A degenerated replica pair on vsp and vsn and an identical pair on vref_win and the tap each have 10 µA tails, so their current differences are set by the rppd and not by the common mode. Their drains are split so that two rppd loads per latch carry the sums (signal one way, reference the other), and each latch only has to compare two nodes at the same common mode. The threshold is 0.28 to 0.31 V from 0.6 to 0.95 V input common mode with pulses of 0.25, 0.5 and 1.5 ns. With the 0.25 ns pulse the latches first kept the previous decision, because a 0.25 ns reset through 0.5 µm devices was incomplete. They now have 1 µm reset devices on their inner nodes as well as on the outputs.
