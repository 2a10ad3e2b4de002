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

## The transient fallback leaves the start unset

In a `make lock` run at tt on 2026-12-21 (the bench of commit 889785c) the whole deck's operating point
came only from ngspice's transient fallback, after gmin and source stepping had failed with the hint that
its 10 ps trial had taken. The fallback ignored the deck's `.ic` values: vctrl and the filter's inner node
started at 0.199 V against 0.477 V, the pump fired as the loop closed, vctrl ran to 0.97 V and the loop
never locked (held swing 0.09 V, 32 to 33 cycles, four window drops). No other run of that day's benches
needed the fallback. A trial or a run whose log shows the fallback now counts as failed, so the next hint or
receiver start is tried. With that change the next `make lock` run at tt (commit 3c1956e) took the shunt hint, whose operating point
converged by gmin stepping, and the whole deck locked from 29.4 ps (spread 1.44 ps, model 8.0 % of the peak).
