# osc bench: over its processor budget

The architecture gives the osc bench 8 processor minutes a corner. In the local CI run on commit be68332
it read 9.2 to 10.8 minutes of ngspice's elapsed time, and its `cpu_s` was that elapsed time.

## Cause

Each of the 16 band runs lasted 20 ns (7 ns low hold, 7 ns ramp, 6 ns high hold) and the mode and pushing
run 31.4 ns, with 3 ps steps throughout, for about 119 000 time points a corner. The script averages only
the second half of each hold and a ±0.05 V slice of the ramp about 0.6 V.

## Fix

The band runs now hold 5 ns low, ramp for 5 ns and hold 4 ns high (14 ns), and the mode and pushing run
ends at 26.2 ns with 2 ns windows in place of 3 ns. That is about 85 000 time points, 71 % of before. The
first cut of the mode run ended each window exactly at the next edge less its guard, and at slow the
script failed on the pushing run, so the steps now come 0.1 to 0.2 ns later. The deck now
copies its own processor ticks from /proc and the script fails without them.

The holds are shorter than the band's settling, and they err one way. In a hand run at tt (bands 0, 7 and
15, both timings, schematic) the shorter runs read the low end 0.5 MHz lower to 1.3 MHz higher and the high
end 0.6 to 1.9 MHz lower, so each band's ends move inward by at most 2 MHz against a step of about 70 MHz.
The middle, from the faster ramp, reads 0.5 to 3.0 MHz lower. The overlap, f_min and f_max therefore read
a little worse than before, never better.

| Corner | f_min | f_max | Overlap | Mode shift | cpu_s | Run |
|---|---|---|---|---|---|---|
| tt | 5.832 GHz | 6.938 GHz | 70.4 % | 0.017 MHz | 471 s | `signoff sim signoff/azorel.toml osc --corner tt`, commit 0bbbd56 (mode steps 0.1 to 0.2 ns earlier) |
| slow | 5.724 GHz | 6.902 GHz | 36.1 % | 0.033 MHz | 387 s | `signoff sim signoff/azorel.toml osc --corner slow`, commit 3615f66 |
| fast | 5.916 GHz | 6.928 GHz | 110.1 % | 0.202 MHz | 431 s | `signoff sim signoff/azorel.toml osc --corner fast`, commit 3615f66 |

At slow, the corner of the smallest overlap, it reads 36.1 % where the local CI run on commit be68332 read
38.5 %. The processor time was read with five to six other simulations on the 8 cores. On this machine the same
ngspice run takes 1.5 to 1.7 times the processor time when every core is busy as on an idle machine (the
detector bench read 112 s idle and 189 s at a load of 10), so 471 s leaves little room under a full CI load.
