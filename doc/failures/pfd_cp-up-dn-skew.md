# pfd_cp: UP and DN dead zones differ by 10 ps

## What was seen

After the switch drivers were added, the 1 fC onset sat at 75 ps for UP and 66 ps for DN with dz_lock low (256 ps and 245 ps with it high). The first bench showed an even larger difference, and the UP case at D + 20 ps pumped only 3.8 fC without setting up_seen.

## Cause

Two things added up. The first bench loaded ref with 30 fF and div with 15 fF, so the divider edge reached the PFD 9 ps earlier than its source said. The bench now puts 15 fF on both, since ref_cmos is routed like div. The rest comes from the drivers: UP needs an even number of inversions after its NAND3 and DN an odd number, so the UP path has one more stage and swallows slightly longer gating pulses. UP also turns on sharply (0 to 30 fC within 5 ps) while DN ramps over about 15 ps.

## Fix

We tried to trim the skew through the dn_b and up_b inverters, but 0.3 um against 0.2 um on one NMOS moved the UP pulse by about 55 ps, which would not hold over corners. The skew is left in place and reported. The bench finds each side's onset separately, tests each side at its own D plus and minus 20 ps, prints the mean as d_acq_ps and d_lock_ps, and prints the larger difference as dz_skew_ps (9.8 ps at tt). dz_gap_ps is the smaller of the two per-side gaps.
