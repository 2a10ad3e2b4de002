# pfd_cp: pump gave 1 mA on short pulses

## What was seen

In the first pump the mirror gates had no decoupling and the UP switch (20 um PMOS) was driven straight from the NAND3 of the gating. For a 300 ps phase error the DN current ran at 1.05 to 1.14 mA for the whole pulse instead of 0.6 mA, and the UP switch gate only fell to 0.35 V, so UP delivered a triangle that peaked at 0.47 mA. The charge was 41 fC up and -210 fC down for errors of equal size.

## Cause

With the switch open, the drain of the x12 source transistor sits at the rail. When the switch closes it jumps by about 0.4 V, and its Cgd kicks the shared mirror gate. The gate node (diode plus 200 fF of gates) takes about 1.5 ns to recover, so the whole pulse runs at a raised current. On the UP side the NAND3's stack of three 2 um NMOS could not pull 40 fF of switch gate down within the pulse.

## Fix

Each mirror gate carries a 2 pF MIM capacitor (37 um square) to its rail, the mirror devices went to 0.3 um length, and the switches are driven through inverters (two for UP, one for DN). The current measured between 600 ps and 1000 ps pulses is now 0.613 mA up and 0.613 mA down at vctrl 0.6 V, and stays within 9.1 % from 0.35 to 0.85 V.
