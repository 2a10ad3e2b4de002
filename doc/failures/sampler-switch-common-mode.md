# sampler: the switch's common mode decides its resistance

## What was seen

A CMOS transmission gate with a 10 um NMOS and a 20 um PMOS has 108 ohm at 0.3 V, 475 ohm at 0.6 V and 230 ohm at 0.9 V (tt, gates at 0 and 1.2 V). Our first sampler, a 10 um NMOS and a 10 um PMOS at 0.34 V onto 150 fF, tracked only 74 % of the buffer's swing, 43 degrees late, and a buffer at mid-rail would have made it worse.

## Cause

With a 1.2 V clock, both devices have little overdrive near 0.6 V, and the body effect takes more. An NMOS-heavy gate wants a common mode near 0.3 V, a PMOS-heavy one near 0.9 V, and the PMOS needs about four times the width, so about four times the capacitance, for the same resistance.

## Fix

We tried both. A PMOS input pair with loads to vss (0.35 V common mode) and an NMOS-heavy gate held about 7 % more swing than an NMOS pair with loads to vdd (0.85 V) and a PMOS-heavy gate. The g_m stage reads the held nodes with an NMOS pair that needs about 0.8 V, so we kept the 0.85 V buffer and the PMOS-heavy gate: 24 um PMOS and a 2 um NMOS that helps near the bottom of the swing. The held nodes sit near 1.0 V during the hold, because the PMOS releases its channel charge onto C_s when it opens.
