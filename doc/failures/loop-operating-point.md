# Loop: no operating point with the comparators in place

The first whole transistor deck stopped before its first time step. ngspice's gmin stepping and source
stepping both failed, and the transient operating point then failed with a time step too small. Before the
g_m stage's window comparator went in, source stepping had converged.

The beta multiplier in the bias cell has a second solution at zero current. Stepping the sources from zero
leaves it near that state, and the comparators' latches, which hang off bias currents, then have no stable
solution to step along.

The loop bench now gives `.nodeset` hints for the bias cell's two core gates (0.52 V and 0.57 V, the values
of a converged run). Source stepping then completes. A start from all nodes at zero with a supply ramp (`uic`)
also ran, but the oscillator and the TSPC divider sat at their symmetric points for over 25 ns, so we kept the
operating point.
