# pfd_cp: dead zone came out at 190 ps instead of 70 ps

## What was seen

With the first delay path (an AOI gate forming UP xor DN, a weak delay inverter with the switched capacitor, two buffers and then the NAND3 gating) the pump first delivered 1 fC at a 190 ps phase error with dz_lock low, against a target of 70 ps. Above the onset the charge jumped by about 60 fC within 10 ps.

## Cause

The gated enable `late` arrived 176 ps after UP: four gate delays of 33 to 58 ps each, while the pulse end (DN through one inverter) took 58 ps. Beyond that, the switch drivers swallowed gating pulses shorter than about 80 ps, which adds directly to the zone.

## Fix

The enable now starts from the flops' precharged nodes `up_eval` and `dn_eval`, one stage ahead of UP and DN, through a NAND2 (`any`), a NAND2 with fll_en that carries the switched 155 fF capacitor, and one inverter. The delay NMOS (2.5 um) sets D_acq and the capacitor sets the D_lock step. The bench now measures D_acq 71.7 ps and D_lock 251.4 ps at tt, with no pump charge at 20 ps inside either zone.
