# pfd_cp: dead-zone gap too small at the fast corner

## What was seen

The first run over all three corners gave a dead-zone gap (D_lock - D_acq, smaller side) of 179.5 ps at tt, 282.3 ps at slow and 118.5 ps at fast. The row asks for 160 ps at every corner, so fast missed by 41 ps. All the other rows passed.

## Cause

The D_lock step came from the 155 fF capacitor on late_b, which the 2.5 um NMOS stack of the late_b NAND had to discharge. The step was a capacitance divided by a transistor current, so it followed transistor speed. It came out at 0.66 of its tt value at fast and 1.6 times it at slow. Scaling from these figures, a capacitor large enough for fast would have put D_lock above 500 ps at slow.

## Fix

A 1.2 kohm rppd (R1) now sits between the NAND output late_b and a new node late_rc, which carries C1 (204 fF) and the inverter that drives late. The NAND stack, widened to 4 um, only has to pull late_b down, and the step is set by R1 and C1. The rppd sheet resistance and the MIM capacitance each move by 10 % between corners, so the step at fast is now 0.74 of tt and at slow 1.3 times it.

The C1 switch is now a 6 um PMOS to vdd, driven through a new inverter on dz_lock. We first kept the NMOS switch to vss. The open plate was then pushed below vss on every acquisition pulse, clamped by the switch, and pushed back up to about 0.85 V. When dz_lock rose, closing the switch pulled late_rc down behind R1, and late rose to 0.65 V at fast. A plate that is held by a PMOS to vdd goes back to vdd after each pulse, so closing the switch has no effect on late (under 5 mV). The switch must carry about 1 mA at the start of the step, when late_b is already low and late_rc is still at vdd. A 2 um PMOS saturated there and nearly halved the step.

R1 adds about 12 ps of RC to the acquisition path. We won most of it back in three places:

- The late inverter is now 1 um NMOS and 4 um PMOS. It has a higher trip point and puts less gate capacitance on late_rc.
- The PMOS on the late input of each NAND3 went from 2 um to 1 um, because late only falls after reset.
- The recharge PMOS on late_b went from 2 um to 1.5 um, which takes load off any.

D_acq is now within 1.2 ps of its old value at tt and slow, and 4.6 ps longer at fast.

The recharge of C1 through R1 is slower now. At slow, in lock mode, late falls about 1 ns after DN. After a 1 ns phase error, late_rc is still 30 mV below vdd just before the next reference edge, which shortens the next cycle's D_lock by roughly 10 ps. A late that is still high at the next edge matters only for phase errors beyond about 4 ns, and the slip flags take over there.

## Results

Schematic, pfd_cp bench, one run for each corner. The cell went from 125 to 128 devices.

| Corner | D_acq (ps) | D_lock (ps) | Gap (ps) | Skew (ps) |
|---|---|---|---|---|
| tt, before | 71.7 | 251.4 | 179.5 | 9.8 |
| tt | 72.4 | 326.8 | 250.5 | 16.2 |
| slow, before | 102.2 | 388.1 | 282.3 | 16.9 |
| slow | 101.0 | 429.3 | 323.0 | 19.4 |
| fast, before | 52.0 | 171.1 | 118.5 | 8.9 |
| fast | 56.6 | 248.3 | 185.9 | 13.0 |

In every run the charge at zero error stayed under 0.02 fC, and so did the charge 20 ps inside either zone. No outside case had the wrong sign or a missing charge, and no slip was missed. The skew figure grew at every corner. At tt the UP onset is now 16.2 ps later than the DN onset in the lock zone and 8.5 ps later in the acquisition zone. The likely cause is that late rises more slowly in lock mode, and the UP path, with its extra driver stage, swallows more of a gate that opens slowly (see "UP and DN dead zones differ by 10 ps"). The gap row takes the smaller side, so the skew is already inside the figures above.
