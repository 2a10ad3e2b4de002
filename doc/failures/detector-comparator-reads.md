# Detector bench: the window comparator remembers its last decision

The detector bench now reads both comparators of the g_m stage itself. After the 16-step phase walk the
reference runs at exactly 5 ns from the held zero that the walk's sine gives. The trim comparator is read
there by the same successive approximation as the logic's code search (code 16 first, five reads), and
between those reads the window comparator bisects each side's bracket twice. The bracket comes from the
walk: the largest held voltage read inside and the smallest read outside. Each read is 3.5 ns after its
reference edge. `scripts/static_error.tcl` prints `trim_code` (the lowest code read high, with the code
below it read low), `trim_sense` and `window_v` (the mean of the two sides, as the fit gives it), with the
sides as `window_high_v` and `window_low_v`.

## What we saw

A first form of the bench bisected both sides from the held zero out to 60 degrees, one read after the
other (hand run of the bench at tt, schematic). On the negative side it read outside at -0.111 V and inside
at -0.051 V, while the walk had read inside at -0.183 V. The outside reads came after an outside read, the
inside one at -0.183 V after an inside read.

## Cause

The window comparator's latch keeps its last decision, and a read after an outside decision leans toward
outside by more than 0.1 V at tt. The fit's window run walks from -49.5 to +49.5 degrees, so its negative
side is read coming from outside and its positive side coming from inside, which may explain part of the
0.045 V by which the fit's window sat above the held zero (`doc/failures/model-trim-window-comparators.md`).

## Fix, in the bench

Every window read that counts follows an inside read: each bisection read comes right after a trim read at
the held zero, and only the walk's reads that follow an inside read set the bracket. This is the case the
loop meets, since in lock the comparator has read inside for many cycles. With this order the thresholds at
tt are +0.214 and -0.216 V (`signoff sim signoff/azorel.toml detector --corner tt` on commit f0f18b7,
schematic), symmetric about the held zero. The cell itself is not changed. A latch that forgets its last
decision (reset of both sides before each decision) would make the threshold independent of history.

| Corner | trim_code | window_v | window_high_v | window_low_v | cpu_s |
|---|---|---|---|---|---|
| tt | 12 | 0.215 V | +0.214 V | -0.216 V | 283 s |
| slow | 11 | 0.213 V | +0.208 V | -0.218 V | 273 s |
| fast | 8 | 0.213 V | +0.244 V | -0.183 V | 284 s |

These come from `signoff sim signoff/azorel.toml detector --corner CORNER` on commit f0f18b7, nominal runs,
schematic. The fit gave codes 4, 12 and 20 at slow, tt and fast (`doc/failures/gm-trim-replica-offset.md`),
so the two disagree at slow and fast by 7 and 12 codes. The fit reads its coarse codes upward from code 0
after a walk at code 12, and the bench reads them by successive approximation at the held zero, so the
comparator's history differs; we have not found which of the two the loop's code search would follow.

## The held zero at a fixed period

At the fixed 5 ns period the held sample at the walk's zero reads -0.017 V in the first cycle and settles
toward about +0.007 V over ten cycles, about 1.4 ps from the walk's zero. So each trim read moves the next
read's phase by its own held voltage over A. The trim reads lie within 0.017 V of zero at tt and within
0.036 V at slow, where the first read is about 2 ps off. At about 30 codes a volt (the fit's walk over
±0.4 V moved the flip 12 codes) that is one code at most.

A trim read that follows a window read also keeps some of that read's held voltage: at fast the trim read
after a window read at +0.290 V held +0.028 V. So a trim code can be one code off, and the record
(`detector_comparators.txt` in the run folder) gives the held voltage of every read.

## Mismatch

In mismatch sample 1 at tt (a hand run of the bench of commit f0f18b7 with the kit's mismatch libraries and
seed 1, which reproduces signoff's sample 1 static error of 5.141 ps) trim_cmp reads low at every code up to
31, so the post script fails with "no code at the held zero", and that sample gives no figure. The window
thresholds in that sample are +0.238 and -0.126 V. This is the comparator offset of DR-27, which is worth more
than the code range, not a fault of the bench.

## Each code held as the sequencer holds it

The search above changed the code every reference period and read trim_cmp 3.5 ns after that period's
edge, and `trim_code` was the flip, one code above where the controller's search ends. The bench now
runs the sequencer's TRIM state. Each code is held for 16 clk100 cycles (32 reference periods) at the held
zero, and trim_cmp is read in the last period only. A high read clears the bit under test, the next lower
bit is set, and the code after the fifth decision is final. The window reads come after the search, at the
final code, each after one period at the held zero. The record gives every period: `hold` rows for the
reads that do not decide and a `trim` row for the one that does. `scripts/static_error.tcl` prints
`trim_code` (where the search ends), `trim_flips`, `trim_calfail` (1 at code 0 or 31, where the sequencer
goes to CALFAIL) and `trim_unsettled`, the number of holds in which a read from period 2 on differs from
the deciding read. The tank is now driven at the oscillator's own swing and common mode at the corner.

| Corner | trim_code | trim_flips | trim_calfail | trim_unsettled | window_v | a_v | static_error_ps | cpu_s |
|---|---|---|---|---|---|---|---|---|
| tt | 13 | 1 | 0 | 2 | 0.203 V | 0.424 V | 0.79 | 368 s |
| slow | 5 | 1 | 0 | 2 | 0.217 V | 0.325 V | 1.84 | 374 s |

These come from `signoff sim signoff/azorel.toml detector --corner CORNER --samples 0`, nominal runs,
schematic, with two runs at once. A run now takes about 6 processor minutes where it took about 1.

The unsettled holds at tt are codes 12 and 14. In a hold the held voltage alternates between about
+0.008 and -0.010 V from one period to the next, and at code 14 trim_cmp read high in one period of
seven from period 4 on, the deciding one among them. So at tt the final code rests on which period of
that pattern is the last of the hold.
