# g_m stage: the trim comparator alternated from cycle to cycle

## What we saw

In the first trim comparator, trim_cmp toggled 1, 0, 1 on successive cycles while the charge difference it was comparing stayed within 0.2 mV. The baseline level vbl also came out 0.1 V too high during the pulse, so the reference side collected about 8 mV too much.

## Cause

The latch outputs drove a kit NOR2 latch directly. The input capacitance of a NOR2 input depends on the state of its other input, so the previous decision loaded the two latch outputs unequally and biased the next decision the other way. The baseline followers had a 5 µA sink, which takes about 0.4 ns to pull the node down from the track-phase maximum to the held value, longer than the gap before the pulse.

## Fix

Each latch output now goes through an inverter before a NAND2 set-reset latch, and the baseline sink is 20 µA. The output no longer alternates, and it is monotonic in the swing A and the pulse width τ. With vref_trim at 0.19 V and a 0.9 V input common mode it reads 0 for A·τ up to 0.28 V·ns and 1 from 0.30 V·ns up (A from 0.5 to 0.7 V, τ from 0.25 to 1.0 ns).
