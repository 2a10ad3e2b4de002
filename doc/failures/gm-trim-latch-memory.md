# g_m stage: the trim comparator alternated from cycle to cycle

## What we saw

In the first trim comparator, trim_cmp toggled 1, 0, 1 on successive cycles while the charge difference it was comparing stayed within 0.2 mV. The baseline level vbl also came out 0.1 V too high during the pulse, so the reference side collected about 8 mV too much.

## Cause

The latch outputs drove the kit NOR2 latch directly. The input capacitance of a NOR2 input depends on the state of its other input, so the previous decision loaded the two latch outputs unequally and biased the next decision the other way. The baseline followers had a 5 µA sink, which takes about 0.4 ns to pull the node down from the track-phase maximum to the held value, longer than the gap before the pulse.

## Fix

Each latch output now goes through an inverter before a NAND2 set-reset latch, and the baseline sink is 20 µA. With a 0.19 V reference the output is monotonic in A and τ: it is 0 for A·τ of 0.2 to 0.25 V·ns and 1 from 0.35 V·ns up, with the balance near A = 0.6 V and τ = 0.5 ns.
