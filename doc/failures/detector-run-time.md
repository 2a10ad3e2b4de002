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
