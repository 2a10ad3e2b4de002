# Loop: the sampling edge drifts behind the reference receiver's AC coupling

The pulser's reference receiver couples the pad through 150 fF into a self-biased inverter with a 100 kΩ
feedback resistor, a 15 ns time constant. The loop bench's decks started the reference source at 0 V and let it
switch from its first edge, so the coupling capacitor charged to the receiver's trip point against 0 V and then
had to recharge to the square wave's mean. In probe 2 of the CI run on commit 6eedcac (loop bench at tt,
schematic) the sampling edge came 153, 231, 243, 252 and 259 ps after the first five reference edges and was
still moving when the loop closed at the fifth. Every placement took the delay at that edge, so the whole deck,
the settling run and the ten cycles each started with the sampling edge still drifting by tens of picoseconds
over their first cycles, and by different amounts, since each closes at its own time.

The fit's detector decks already held the reference at its mean until its first edge. There the sampling edge
came 338.7 ps after the first edge and 325 to 326 ps from the eighth on (fit walk at tt, model bench run of
2026-12-20, schematic): 14 ps of drift that the coupling's nonlinear load leaves.

Fix: the first probe's settled voltage across the coupling capacitor (its mean over the last 10 ns of 60) is
set as the initial condition of every later run, as the tank's common mode is
(`doc/failures/loop-start-frequency.md`). Holding the reference at its mean until its first edge, as the fit does,
was tried first: the loop's operating point then failed to converge in the first probe (timestep too small),
with the receiver chain and the logic behind it at mid-rail. The runs are placed from the transistor detector's
held zero (`fit::detector`, held_zero_s), not from the buffer's crossing alone.
