# Oscillator phase had no defined start

The first oscillator kept its phase on an internal node and pinned it to a start value under `analysis("static")`. The DC operating point came out right, but the transient started from a phase near zero, so the start value was ignored.

ngspice does not flag the operating point before a transient as static to OSDI models, and neither `analysis("ic")` nor `analysis("dc")` is true there. The phase node has no DC path of its own, so nothing else defines it.

We made the phase a terminal of the module and set it in the testbench with `.ic v(xvco.phase)=...`. The start phase is now exact (0.6 of a cycle gives the expected -0.588 V of differential output at t = 0).
