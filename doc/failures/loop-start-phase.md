# Loop: the first sampling edges move by 100 ps

The loop bench first started the reference and closed the loop at the same time, and set the reference delay
for a 25 ps sampling-phase error at the first edge. In the open-loop run the delay from the pad's edge to the
falling clk_s was 152, 230, 243 and 252 ps on the first four edges. The pulser's receiver is AC-coupled with
a time constant of about 15 ns, so its switching point is still moving on the first edges, and the loop would
have started from a phase error several times larger than intended.

The bench now runs the reference open loop first and turns ss_en and fll_en on together half a period before
the fifth edge, as the sequencer does at handover. The reference delay is placed from the open-loop run's
fifth edge, whose receiver delay is the one the closed run sees.

The next closed run still started with the PFD's DN high for over 2 ns, which pulled vctrl to 0.07 V. The
divider's output was half a period away from the open-loop run's: the CML divide-by-2 and the TSPC stages
start from symmetric operating points, and which way they fall depends on the time steps, which the reference
edges move. The oscillator's start depends on them too. The bench now starts the tank with a 100 mV kick and
the dividers in a given state, and two open-loop runs with the reference 2.3 ns apart then gave oscillator
crossings within 0.1 ps of each other and the same divider edges.
