# pfd_cp: slip detection by edge counters was too large

## What was seen

The first cell detected slips with a two-bit Johnson counter on each input. The reference counter ran freely, the divider counter followed it through two majority gates, and two more networks decoded "counters two apart" (slow) and "divider count one ahead at a divider edge" (fast). The cell came to 188 devices, 101 of them for the slip flags. A 25 ns transient took 52 s at 2 ps steps and still 15 s at 20 ps, nearly all of it in device evaluation, which scales with the device count.

## Cause

A detector that never loses an edge needs three states for each input, so each side needs two flip-flops, and the flags need a comparison of four bits. With 9 to 17 transistors a flop in this kit, that cost outweighed the PFD itself.

## Fix

The slip flags now sample the PFD's own state, with one C2MOS flop for each flag. At a reference edge the flop takes `UP or not up_pre`: UP still high means the last reference edge found no divider edge, and `up_pre` low means the PFD is in or just out of its reset and would swallow this edge. Reading the same precharge node that decides the swallow closes the gap that a detector reading UP alone leaves. The NAND that forms the input has a weak NMOS on `up_pre`, so a half-recharged node reads as low and a swallowed edge is always flagged. The divider side is the mirror image. The cell is now 125 devices.

Note that the flag therefore sets when a reference edge lands within about 0.8 ns after the divider edge that closed the previous pulse (a phase error beyond about 300 degrees), up to a dozen cycles (at one band step) before the counters would have called the slip. Inside the dead zones the edges are never that far apart, so this only moves a slip flag earlier.
