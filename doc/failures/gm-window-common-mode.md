# g_m stage: the window threshold followed the input common mode

## What we saw

The first window comparator was a pair of StrongARM latches with four inputs each: vsp and vsn on one pair, vref_win and a tap 0.3 V below it on the other. With vref_win at 0.95 V the threshold on |vsp − vsn| was 0.29 V at a 0.8 V input common mode, above 0.37 V at 0.75 V and below 0.22 V at 0.85 V. Degenerating each input pair with rppd and clocked current-source tails did not help: the threshold then ran from below 0.22 V at 0.6 V to above 0.37 V at 0.95 V, and some decisions took over 1 ns.

Once the threshold was fixed, a held 0.2 V right after a held 0.4 V still read as outside, and so did −0.2 V after −0.4 V.

## Cause

A latch with two input pairs compares transconductance times voltage. The reference pair sits at its own common mode and the signal pair at the sampler's, so their transconductances differ, and in the dynamic latch they also change as the inner nodes fall. Any difference between the two common modes moves the threshold.

The second miss came from the set-reset latch. Its kit gates were driven straight from the latch outputs, and the input capacitance of a gate input depends on the state of the gate's other inputs, so the stored result loaded the two outputs unequally and pulled the next decision the same way.

## Fix

The threshold is now made in the current domain before the latch. A degenerated replica pair on vsp and vsn and an identical pair on vref_win and the tap each have 10 µA tails, so their current differences are set by the rppd and not by the common mode. Their drains are split so that two rppd loads per latch carry the sums (signal one way, reference the other), and each latch only has to compare two nodes at the same common mode. The latches have reset devices on their inner nodes as well as on their outputs, because a 0.25 ns reset through the outputs alone left memory. Each latch output drives an inverter, and the inverters drive a NOR3 and an A21OI that hold win_out.

A sequence that alternates inside and outside (0.26, 0.34, 0.27, 0.33 V and so on, both signs) now gives:

| Input common mode | Pulse | Threshold on abs(vsp − vsn) |
|---|---|---|
| 0.7 V | 0.5 ns | 0.29 to 0.31 V |
| 0.9 V | 0.5 ns | 0.29 to 0.31 V |
| 1.05 V | 0.5 ns | 0.28 to 0.29 V |
| 0.9 V | 0.25 ns | 0.28 to 0.29 V |
| 0.9 V | 1.5 ns | 0.29 to 0.31 V |
