# div16: self-biased inverter too slow as the converter

## What was seen

The first CML-to-CMOS converter was a 14 fF cap_cmim from inp into an inverter (1 um / 2 um) biased at its threshold by a 20 k rppd from its output, followed by a second inverter. inn had a 6 fF cap to vss as a dummy load. Behind div2 the chain divided by 32 at 6.4 and 7.3 GHz but failed with an 8.5 GHz tank (the first stage at 4.25 GHz). Driven from a source with 0.21 V a side around 0.98 V, the first stage's clock only reached 0.07 to 1.10 V at 3.2 GHz and 0.2 to 0.95 V at 4 GHz.

## Cause

An inverter biased at 0.6 V has only about 0.1 V of overdrive on either device, so its transconductance is small next to its own capacitance and that of the next gate. The first inverter's gain at 3.2 GHz was about 1.6, which turned 0.29 V at its input into 0.47 V, too little for the second inverter to produce full-swing edges.

## Fix

The converter is now a DC-coupled NMOS pair with a PMOS mirror load, followed by one inverter. The pair runs from div2's 0.92 V common mode with an rppd tail, so it needs no bias, and each input drives one gate. See the note on the converter's margin for its sizes.
