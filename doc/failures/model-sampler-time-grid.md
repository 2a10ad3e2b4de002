# Sampler hold moved with the time grid

The first behavioural sampler switched from 10 ohm to open within about 2 ps of the reference edge, with a 1.5 ps time constant on its 150 fF. The loop locked, but at 957 ns the sampling phase stepped from 1.53 ps to 0.77 ps and settled there, with no flag or pump event in the run.

The hold was shorter than the 3 ps time step. The held voltage depended on where the time points fell around each edge. That pattern changed at 957 ns, where the small steps that follow the source breakpoint at the start of the edge came out differently. One cycle sampled 15 mV off, and the loop then settled to the lock point of the new grid.

We slowed the hold to something a real switch does. The conductance now follows the square of clk_s, clk_s falls over about 25 ps, and the switch is 33 ohm (a 5 ps time constant). The hold spans several time steps, and the lock point no longer moves. It sits at 6.2 ps, and runs with 3 ps and 2 ps maximum steps agree to within 0.01 ps.
