# pfd_cp: bench stopped with "Timestep too small"

## What was seen

The first full bench used an ideal 50 uA source and an ideal 0.6 V source for vmid in place of the bias cell. The dz_lock ramp stopped at 147.5 ns with "Timestep too small" on the branch of the vmid source, so the last three cycles of the ramp had no data and their charge windows indexed past the end of the run. ngspice only warns about such an index, but signoff voids a run that shows the warning.

## Cause

The run stopped at a reference falling edge with the clamp open, so vmid was tied through the off transmission gate only. We did not find why the ideal source alone failed there. The same deck with the bias cell, whose vmid comes from its resistor ladder and 1.35 pF, runs through.

## Fix

The bench instantiates the bias cell and the loop filter cell, as it must anyway. If a run ends early again, the same warning will void the bench rather than let it print figures from part of a ramp.
