# Detector bench: over its processor budget with the comparator reads

The architecture gives the detector bench 3 processor minutes a run. The 16-step phase walk after 5
settling cycles is 21 reference cycles at 5 ps steps, about 21 500 time points. The comparator reads after
it (`doc/failures/detector-comparator-reads.md`) add 9 cycles, or 10 when the trim search ends at code 0,
so a run now has about 30 400 time points, 1.41 times as many.

| Bench | Run | Load on the 8 cores | cpu_s |
|---|---|---|---|
| walk only (commit 72b53df) | `signoff sim signoff/azorel.toml detector --corner tt`, nominal | about 1 | 112 s |
| walk only (commit 72b53df) | the same, nominal, after two mismatch samples | about 10 | 189 s |
| walk and comparator reads (commit f0f18b7) | the same, nominal | about 6 | 283 s |

On this machine a run's processor time grows by 1.5 to 1.7 times when every core is busy, so the walk
alone was at its budget only on an idle machine, and with the reads the bench is over 3 minutes at any load
we measured. It would take about 160 s on an idle machine.

The reads are already the fewest that give both figures: five for a 5-bit successive approximation and
two a side for the window, each after an inside read. Cutting the walk's 5 settling cycles or its 5 ps step
would move the static error, the row that is closest to its limit, so we left both as they were.

## Attempt: a 9 ps step with the tank scaled for it (2026-12-21)

Baseline, the bench as at commit 56ccbfc (`signoff sim signoff/azorel.toml detector --corner
tt,slow,fast --samples 0` and `--corner tt --samples 10`, 2026-12-21, load 6 to 10 on the 8 cores):
tt 231 s, slow 252 s, fast 246 s, samples 246 to 292 s (`cpu_s`).

### Where the time goes

A copy of the bench with `rusage all` (detector at tt, 2026-12-21) took 99.9k transient iterations on
30 398 time points, 3.3 iterations a point, about 2.3 ms an iteration. tstop is about 158 ns, so at 5 ps
there can be at most about 31 600 points: the run steps at its limit almost everywhere, 8 points were
rejected, and the operating point costs about 200 iterations. The walk (to its stop at 105 ns) is about
69 % of the points and the comparator reads 31 %. The control section's measures cost nothing worth
counting. So the step limit sets the cost, and a longer step cuts it in proportion.

### Change

- Step limit 9 ps in place of 5 ps (`hstep`), with the driven ideal tank's L, C and wire capacitors
  scaled by (x/tan x)(tan x0/x0), x = pi fosc 9 ps and x0 = pi fosc 5 ps (0.99241), as the fit's
  detector runs do. The run now takes 62.9k iterations on 17 079 time points (at most about 17 600 at
  9 ps, so it still steps at the limit; 3.7 iterations a point), 37 % fewer iterations than at 5 ps.
- The `stop when time = t` lines are now `stop when time ge t`, each deleted before the next is set.
  "=" holds only at a time point within 3 ulp of t. At an 8 ps step the first comparator read's stop
  was missed: the run went on to tstop, the later stops were "in the past", and every read came from
  the wrong place (trim read high at every code, at tt). With "ge" the 8 ps run reads as it should, and
  at 9 ps the stops fall at the same times and the figures are the same to the last digit as with "=".
  (">=" cannot be used: ">" redirects a control command's output.)

### Figures, before (5 ps) and after (9 ps)

Runs: detector bench at tt, slow and fast (`--samples 0`) and at tt with 10 samples, 2026-12-21, before
on the bench as it was and after on this change; sample 10 of the baseline was run with ngspice directly from signoff's deck
for it (the signoff run was stopped), at a load near 10.

Each cell is before / after. `none (low)` or `none (high)`: trim_cmp read low or high at every code, so
the trim found no code (the script's `trim:` line); sample 10 found no window threshold on the negative
side before and after.

| run | cpu_s | static_error_ps | a_v | trim_code | window_v | window_high_v | window_low_v |
|---|---|---|---|---|---|---|---|
| tt | 231.1 / 156.5 | 0.746 / 0.735 | 0.4387 / 0.4386 | 12 / 12 | 0.2147 / 0.2200 | 0.2137 / 0.2151 | -0.2157 / -0.2249 |
| slow | 252.2 / 157.2 | 1.769 / 1.774 | 0.3337 / 0.3330 | 11 / 11 | 0.2130 / 0.2122 | 0.2078 / 0.2120 | -0.2182 / -0.2125 |
| fast | 245.8 / 146.5 | 0.966 / 0.925 | 0.5011 / 0.5008 | 8 / 8 | 0.2132 / 0.2157 | 0.2438 / 0.2483 | -0.1825 / -0.1831 |
| tt sample 1 | 261.0 / 134.5 | 5.141 / 5.134 | 0.4293 / 0.4293 | none (low) / none (low) | 0.1820 / 0.1828 | 0.2375 / 0.2388 | -0.1265 / -0.1267 |
| tt sample 2 | 258.0 / 147.7 | 3.306 / 3.318 | 0.4520 / 0.4516 | none (high) / none (high) | 0.1552 / 0.1560 | 0.2171 / 0.2182 | -0.0933 / -0.0938 |
| tt sample 3 | 283.1 / 118.0 | 1.844 / 1.833 | 0.4027 / 0.4024 | none (low) / none (low) | 0.2597 / 0.2681 | 0.3461 / 0.3460 | -0.1734 / -0.1901 |
| tt sample 4 | 266.5 / 143.5 | 4.753 / 4.745 | 0.4057 / 0.4057 | none (high) / none (high) | 0.2394 / 0.2302 | 0.1862 / 0.1691 | -0.2925 / -0.2912 |
| tt sample 5 | 246.3 / 151.2 | 0.891 / 0.883 | 0.4546 / 0.4541 | none (low) / none (low) | 0.1762 / 0.1766 | 0.1822 / 0.1829 | -0.1702 / -0.1704 |
| tt sample 6 | 260.3 / 148.9 | 3.303 / 3.316 | 0.4562 / 0.4559 | 11 / 11 | 0.2470 / 0.2473 | 0.2177 / 0.2184 | -0.2762 / -0.2763 |
| tt sample 7 | 266.9 / 174.1 | 0.317 / 0.312 | 0.4526 / 0.4521 | none (high) / none (high) | 0.2009 / 0.2013 | 0.1836 / 0.1843 | -0.2182 / -0.2184 |
| tt sample 8 | 267.1 / 127.8 | 3.367 / 3.367 | 0.4553 / 0.4547 | none (low) / none (low) | 0.2606 / 0.2643 | 0.2214 / 0.2220 | -0.2998 / -0.3066 |
| tt sample 9 | 273.8 / 137.7 | 1.102 / 1.084 | 0.4445 / 0.4443 | none (low) / none (low) | 0.2398 / 0.2407 | 0.2580 / 0.2591 | -0.2216 / -0.2222 |
| tt sample 10 | 292.1 / 149.1 | 2.705 / 2.690 | 0.4285 / 0.4284 | none (high) / none (high) | none (outside only, neg. side) / none (outside only, neg. side) | - / - | - / - |

| run | held_offset_mv | charge_peak_fc | tau_ns | a_tau_vns | trim_flips | trim_sense | window_found |
|---|---|---|---|---|---|---|---|
| tt | -4.06 / -4.05 | 13.77 / 13.76 | 0.5262 / 0.5261 | 0.2309 / 0.2307 | 1 / 1 | 1 / 1 | 1 / 1 |
| slow | 2.35 / 2.36 | 11.55 / 11.54 | 0.6556 / 0.6555 | 0.2188 / 0.2183 | 1 / 1 | 1 / 1 | 1 / 1 |
| fast | 1.06 / 1.03 | 13.91 / 13.89 | 0.4170 / 0.4170 | 0.2090 / 0.2088 | 1 / 1 | 1 / 1 | 1 / 1 |
| tt sample 1 | -2.52 / -2.52 | 13.62 / 13.62 | 0.5153 / 0.5152 | 0.2212 / 0.2211 | 0 / 0 | - / - | 1 / 1 |
| tt sample 2 | -5.13 / -5.13 | 14.27 / 14.26 | 0.5246 / 0.5244 | 0.2371 / 0.2368 | 0 / 0 | - / - | 1 / 1 |
| tt sample 3 | -7.52 / -7.53 | 12.01 / 12.00 | 0.5240 / 0.5239 | 0.2110 / 0.2108 | 0 / 0 | - / - | 1 / 1 |
| tt sample 4 | -2.41 / -2.40 | 12.54 / 12.53 | 0.5325 / 0.5324 | 0.2161 / 0.2160 | 0 / 0 | - / - | 1 / 1 |
| tt sample 5 | 0.46 / 0.48 | 14.74 / 14.73 | 0.5240 / 0.5240 | 0.2382 / 0.2379 | 0 / 0 | - / - | 1 / 1 |
| tt sample 6 | -3.67 / -3.63 | 13.48 / 13.47 | 0.5098 / 0.5097 | 0.2326 / 0.2324 | 1 / 1 | 1 / 1 | 1 / 1 |
| tt sample 7 | -10.39 / -10.41 | 14.92 / 14.91 | 0.5222 / 0.5221 | 0.2364 / 0.2360 | 0 / 0 | - / - | 1 / 1 |
| tt sample 8 | -6.65 / -6.68 | 15.29 / 15.27 | 0.5263 / 0.5262 | 0.2396 / 0.2393 | 0 / 0 | - / - | 1 / 1 |
| tt sample 9 | -5.23 / -5.25 | 13.95 / 13.94 | 0.5364 / 0.5363 | 0.2384 / 0.2383 | 0 / 0 | - / - | 1 / 1 |
| tt sample 10 | 1.00 / 1.02 | 13.46 / 13.45 | 0.5363 / 0.5362 | 0.2298 / 0.2297 | 0 / 0 | - / - | 0 / 0 |

Against the tolerances (static error 0.1 ps or 3 %, A 1 %, trim code unchanged, window 5 mV): the static
error moved by -0.041 to +0.013 ps (largest at fast), A by -0.21 to 0 % (largest at slow), and every trim
code and trim result is the same. The window threshold moved by 0.3 to 3.7 mV in ten runs and missed 5 mV
in three: tt +5.3 mV, sample 3 +8.4 mV and sample 4 -9.2 mV (below). Processor time fell from 231 to 292
s a run to 118 to 174 s, at the same kind of load (6 to 10 on the 8 cores); the bench's 13 runs from 57
to 32 processor minutes.

### Tried and not kept

- **Starting the receiver settled, with fewer settling cycles.** A pre-run in the deck's own control
  section (the whole circuit with the tank's drive and ss_en off, `tran 20p` with a 50 ps limit, six
  reference periods from the held start, then the receiver's input read one lead before an edge and
  extrapolated by the ratio of its last two changes, Aitken's delta-squared) gave 0.2483 V at tt, where a
  150 ns run of the same settles to 0.2482 V. `alterparam` and `reset` then start the main run with
  `.ic v(xpulser.rx_in)` at that value and the reference low until its first edge, the first edge moved by
  (5 - nsettle)/16 of an oscillator period so that the recorded cycles keep their phases and order. The
  sampling edge then came 325.9 to 326.6 ps after the first five edges, where from the held start it
  drifts from 342 ps to 332.5 ps over the five settling cycles and on to 330.6 ps over the walk. But the
  figures move with it (tt, 9 ps): static error 1.108 ps with one settling cycle and 0.967 ps with two,
  against 0.735 ps with five from the held start; held offset +0.13 and +0.09 mV against -4.05 mV; A
  0.4368 V against 0.4386 V; window 0.2047 V against 0.2200 V. The bench's figures carry the drift's
  bias (as `detector-receiver-settling.md` found, 0.25 ps then), so removing it breaks the 0.1 ps
  tolerance, and the 0.14 ps between one and two cycles shows that something besides the receiver
  still settles. The saving was also small: the main run took 54.6k and 56.7k iterations against 62.9k,
  and the pre-run 3.8k (12 s; a 150 ns pre-run took 49 s), so 7 % and 4 % net.
- **8 ps.** With the "ge" stops: static error 0.742 ps, A 0.4385 V, trim 12, window 0.2195 V at tt,
  69.3k iterations, so 10 % more than 9 ps for no gain in agreement.

### What is left: single comparator reads move with the step

The walk's held voltages agree to 1 to 2 mV between 5 ps and 9 ps, but in a few of the comparator cycles
after the walk the held voltage moves by 13 to 18 mV, far more than the phase the cycle was placed at
accounts for (about 0.37 V a radian near the window reads), and since each cycle's phase follows from the
reads before it, the window's brackets then close differently. At tt the second negative window read
(code 11, 3.5 ns after the code changed from 10) held -0.2483 V at 5 ps and -0.2660 V at 9 ps at offsets
of -0.559 and -0.565 rad; the first negative read held -0.2718 V in both. In sample 4 the first trim read
(code 16 after the walk's code 6, offset 0) held +0.0020 V at 5 ps and -0.0128 V at 9 ps, after which the
first window read fell outside at 0.1833 V where 5 ps had read inside at 0.1817 V. In sample 3 the first
negative window read (code 28) held -0.1335 V and -0.1506 V at -0.338 and -0.347 rad. A 4.5 ps step with
the tank scaled to 5 ps gives every read of the tt run within 0.2 mV of 5 ps (window 0.2146 V against
0.2147 V, static error 0.747 ps), and 7 and 8 ps give the tt window 0.2194 and 0.2195 V, so the change
comes in between 5 and 7 ps and is not noise of the 5 ps grid. Where it comes from is still open: each of
these cycles follows an `alter` of the reference pulse and of the code sources while the run is held,
which the walk's cycles do not. The window figure is the middle of a bracket that two bisections leave tens
of mV wide (30 and 65 mV on the two sides at tt), so one read that lands elsewhere, or on the other side
of the comparator's threshold, moves it by several mV.

A 7 ps step (tank scaled, ngspice runs on signoff's decks for tt and samples 3 and 4, 2026-12-21) took
77.2k iterations at tt (23 % fewer than 5 ps, against 37 % at 9 ps) and 173 s: tt window 0.2194 V (the
same read moved, +4.7 mV), static error 0.743 ps, A 0.4386 V, trim 12; sample 3 window 0.2596 V (-0.1 mV),
static error 1.843 ps, 174 s; at sample 4 its operating point failed (gmin and source stepping, "timestep
too small"), where 5 ps and 9 ps converge. It would not bring the samples under 3 minutes at these loads.

In the local CI run on commit 889785c the bench's 13 runs took 2.5 to 3.2 processor minutes each, 37.4 in
all, at a load of 10 to 15. The operating points of mismatch samples 4 and 5 came from ngspice's transient
fallback there, so signoff notes that a node may float; at 7 ps sample 4's operating point failed outright.
Their static errors agree with the 5 ps runs within 0.01 ps. The floating nodes are the sampler's hold
nodes (below).

## Operating point of mismatch samples 4 and 5

At the operating point the reference sits at its mean, so the pulser's AC-coupled receiver settles at
the threshold of its self-biased first inverter, and the mismatch between that threshold and the next
inverter's decides where the second inverter's output (rx_b) sits. In eight of the ten samples at tt
rx_b is at 0.34 to 0.55 V, clk_s is high and the sampler tracks the isolation buffer. In samples 4 and 5
rx_b is at 0.62 and 0.66 V, clk_s is low and the sampler holds, so vsp and vsn are held only by the hold
capacitors and the leakage of the off switches. Gmin and source stepping failed there, and the transient
fallback left vsp at 1.14 and 1.09 V, with the buffer's outputs at 1.01 and 0.95 V. The fallback also
dropped the `.ic` lines, so in those two samples the g_m stage's latches started on the other side
(above, below and trim_cmp high).

We found the nodes with ngspice-45 on signoff's deck for sample 4, cut to the transient's operating
point and with the fallback turned off (`optran 1 1 1 0 1n 0`). In its dump of the last node voltages
only vsp and vsn were still moving, together with the g_m stage's nodes that they drive (src1, src2,
wsrc1, wsrc2, vpk, vbl). A `.nodeset` on vsp and vsn, on the receiver's inverter chain or on the
switched-off pulse-width bank nodes left sample 4 failing. An `.ic` on vsp and vsn alone let dynamic
gmin stepping converge in samples 4 and 5.

The bench now starts vsp and vsn at 0.97 V, the buffer's output bias at tt without mismatch (0.972 V),
which is where the sampler would hold them after tracking. In the other samples the sampler tracks at
the operating point, so the `.ic` pulls the buffer's outputs by up to 36 mV until time 0, and the
switches then take vsp and vsn back to the buffer, 26 ns before the first recorded cycle.

Runs: detector bench at tt with 10 samples on the tree of 2026-12-21, schematic, before (`-j 1`, load 5
to 11 on the 8 cores) and after this change (`-j 2`, load 3 to 5). Each cell is before / after. `none`
means that the trim found no code, or in sample 10 that the window found no threshold on the negative
side.

| run | operating point | static_error_ps | a_v | held_offset_mv | trim_code | window_v | cpu_s |
|---|---|---|---|---|---|---|---|
| tt | gmin / gmin | 0.735 / 0.735 | 0.4386 / 0.4386 | -4.05 / -4.05 | 12 / 12 | 0.2200 / 0.2200 | 169.3 / 166.7 |
| tt sample 1 | gmin / gmin | 5.134 / 5.134 | 0.4293 / 0.4293 | -2.52 / -2.52 | none / none | 0.1828 / 0.1828 | 193.5 / 160.6 |
| tt sample 2 | gmin / gmin | 3.318 / 3.318 | 0.4516 / 0.4516 | -5.13 / -5.13 | none / none | 0.1560 / 0.1560 | 220.6 / 173.0 |
| tt sample 3 | gmin / gmin | 1.833 / 1.833 | 0.4024 / 0.4024 | -7.53 / -7.53 | none / none | 0.2681 / 0.2681 | 181.5 / 133.2 |
| tt sample 4 | transient / gmin | 4.745 / 4.744 | 0.4057 / 0.4057 | -2.40 / -2.40 | none / none | 0.2302 / 0.2302 | 211.6 / 133.1 |
| tt sample 5 | transient / gmin | 0.883 / 0.883 | 0.4541 / 0.4541 | 0.48 / 0.48 | none / none | 0.1766 / 0.1766 | 200.4 / 158.3 |
| tt sample 6 | gmin / gmin | 3.316 / 3.316 | 0.4559 / 0.4559 | -3.63 / -3.63 | 11 / 11 | 0.2473 / 0.2473 | 174.7 / 155.8 |
| tt sample 7 | gmin / gmin | 0.312 / 0.312 | 0.4521 / 0.4521 | -10.41 / -10.42 | none / none | 0.2013 / 0.2013 | 138.3 / 168.7 |
| tt sample 8 | gmin / gmin | 3.367 / 3.367 | 0.4547 / 0.4547 | -6.68 / -6.68 | none / none | 0.2643 / 0.2643 | 148.0 / 153.2 |
| tt sample 9 | gmin / gmin | 1.084 / 1.084 | 0.4443 / 0.4443 | -5.25 / -5.25 | none / none | 0.2407 / 0.2407 | 162.4 / 169.9 |
| tt sample 10 | gmin / gmin | 2.690 / 2.690 | 0.4284 / 0.4284 | 1.02 / 1.03 | none / none | none / none | 147.0 / 176.9 |

In the samples that converged before, every figure the bench prints is the same to the last digit, apart
from the held offset of samples 7 and 10 (0.01 mV). In samples 4 and 5 no figure moved by more than one
unit of its last printed digit (static error 0.001 ps). The 11 runs took 1947 processor seconds before
and 1749 s after, which is within the spread that the load gives. The operating point alone, with two 9
ps steps, took 1 to 3 processor seconds with and without the fallback (samples 1, 4 and 5).

We did not run signoff at slow and fast. ngspice runs of the whole bench on decks written by hand from
signoff's tt deck for those corners (no mismatch) converge by dynamic gmin stepping with the `.ic`,
where the buffer's outputs sit at 0.874 V (slow) and 1.07 V (fast). At slow every figure equals the slow
row at 9 ps in the first figures table of this page. At fast, against the same hand deck without the
`.ic`, the static error moved from 0.925 to 0.927 ps, A from 0.5008 to 0.5009 V and the held offset from
1.03 to 1.05 mV, and the trim code and window stayed the same.
