# outbuf: mode change pulled the mirror node down

## What was seen

The first driver selected its input pair by switching the tail's gate between ibias and vss through a pass transistor and a pull-down. At a change from full to half rate, ibias fell from 0.69 V to 0.57 V within about 1.5 ns and was still 30 mV low 10 ns later. The new tail came up just as slowly, so the output was short of swing for most of that time.

## Cause

A 96-unit tail of 1 um / 0.5 um devices has roughly 0.45 pF of gate. Switching it in took its charge from the ibias node, which only the 50 uA bias current can refill, and the 0.6 pF cap_cmim on that node could not hold it. The same node biases the input stages through their 20 kohm resistors, so the dip also reached the gates that the tank sees.

## Fix

Both tails now keep their gates on ibias all the time, and a 60 um switch above each tail (gate half or full_sel) selects the pair. A mode change now takes about 0.1 ns at the output. ibias rises by at most 45 mV for about half a nanosecond, coupled through the tails' drain-to-gate capacitance as their drains jump. The tail gates also serve as the decoupling on ibias, so the cap_cmim was removed.
