# Trim replica: the code moved against the held swing over the corners

The gain trim should lengthen the pulse where the held swing A is small, so that A·τ holds. With the
code search run as the sequencer runs it (each code held for 32 reference periods and read at the end,
the isolation buffer driven at the oscillator's own swing and common mode), the replica as first drawn
ended the search at codes 14, 4 and 21 at tt, slow and fast, and `loop_bandwidth` read 2.41 MHz at slow
(0.35 to 0.45 V slice; model bench at every corner, with the search still at the walk's zero rather than
the lock point). An earlier scratch run of the controller's search on the transistor detector had ended at
codes 19 and 6 at slow and cold and at fast and hot, and put A·τ at 0.19 V·ns at slow and 0.44 V·ns at
fast, wider than with no trim at all. At a fixed code the pulser's own spread almost cancels A's: at code
12, A·τ is 0.31, 0.33 and 0.29 V·ns at slow, tt and fast (attempt 0's runs below).

## Cause

The replica compared the peak follower's level, the tracked peak of max(vsp, vsn), with a baseline
follower on the held value. Two offsets sat between them, each as large as the signal:

- The sampler's PMOS switch leaves a pedestal on the held nodes. The held common mode sits 0.12, 0.14
  and 0.15 V above the track common mode at slow, tt and fast, against A/2 of 0.16 to 0.24 V, so the
  replica read A/2 less the pedestal, which grows with the supply as A does.
- The peak follower ran at 1 µA and the baseline follower at 20 µA, so their gate-source voltages
  differed by about n·V_T·ln 20, which grows hot.

So vpk - vbl read 0.099, 0.094 and 0.086 V at slow, tt and fast (attempt 0's runs, read at the end of a
pulse) while A rose from 0.32 to 0.47 V, and the
replica read the largest swing where A is smallest. The trim comparator's offset, -2.4 to -3.8 mV, was
worth 8 to 14 codes at 0.23 to 0.28 mV a code on top of that.

## Fix

The baseline follower now sits on the track common mode. Two 0.3 µm PMOS switches, closed while clk_s is
high, join vsp and vsn through 100 kΩ of rhigh each to a 150 fF node (vcm), which averages the two while
the sampler tracks and holds through the hold. One follower the size of MKA on vcm, at MKS's 1 µA, gives
the baseline, so both followers run at one density and no pedestal is in the difference. The replica's
resistors are halved (RXP and RXB 97 µm), which doubles the charge a code moves (0.69 to 1.09 mV a code)
and halves the comparator offset's weight in codes, and RXR (250 µm, 2.6 times RX) sets the trimmed A·τ
near 0.4 V·ns, where the fast and hot crossing's low K_VCO (121 MHz/V in its lowest slice) still gives
3 MHz and the slow corner's highest slice stays under 8 MHz. The baseline's second follower on vsn is gone,
so vsp and vsn carry less gate load, and the fit's A reads 0.4212, 0.3217 and 0.4697 V at tt, slow and
fast against 0.4202, 0.3204 and 0.4688 V before.

## Attempts

Attempts 2 to 5 ran as the fit's detector runs do, on copies of the corner's netlist with the g_m stage
changed: a walk at code 12, a run at the lock point, then codes 4 to 28 in steps of 4, six periods each,
reading trim_cmp and the replica-minus-reference difference (crep - cref) in the last period (scratch runs
of `fit::detector_deck` on 2026-12-23, schematic, tank at the fit's swing and common mode). The crossing is
where the difference passes zero; the comparator flips a few codes below it, where the difference is
about -2.4 mV at slow, -2.9 mV at tt and -3.8 mV at fast.

| Attempt | Change | Crossing at slow / tt / fast | Flip bracket | Result |
|---|---|---|---|---|
| 0 | as first drawn: peak follower 1 µA, baseline follower on the held value at 20 µA | 16.1 / 26.8 / 35.8 | 4-8 / 12-16 / 20-24 | the code rises with A; the model bench's search ends at 14, 4 and 21 |
| 1 | both followers' sinks 2 µm / 0.5 µm, about 10 µA each (run of 2026-12-20) | | | slope a code 0.077 / 0.124 / 0.165 mV, the peak droops 50 mV, the replica reads a third of what it did |
| 2 | both sinks 10 µA, hold capacitor CPK four times larger | 162 / 118 / 109 | low at every code | vpk - vbl falls to 1 to 13 mV: the peak follower's short conduction costs as much as the pedestal leaves |
| 3 | baseline follower on the track common mode (rppd, 194 µm a side), baseline at 1 µA | 19.2 / 18.3 / 18.0 | 8-12 | the code follows A, A·τ near the flip 0.29 / 0.28 / 0.23 V·ns; the rppd's capacitance cost A 1.4 to 3.4 % |
| 4 | as 3 with rhigh (33 µm a side) and RXR 600 µm | 24.0 / 22.2 / 21.2 | 12-16 | A back; A·τ near the flip 0.36 / 0.36 / 0.29, 0.38 at slow and cold, 0.28 at fast and hot |
| 5 | as 4 with the baseline at 2 µA | 18.6 / 18.5 / 18.6 | 8-12 | codes two to three lower |
| 6 | as 4 with RXP and RXB 97 µm and RXR 388 µm | 17.3 / 17.1 / 17.4 | 12-16 | the offset weighs half as many codes |

Attempts 6 to 8 then ran in the model bench (`signoff sim signoff/azorel.toml model`, every corner) and in
`make crossings`' configuration (slow and cold, fast and hot, fast and hot at 1.14 V), schematic, on
2026-12-23. The figures are the worst bandwidth over the slices and the lock point, and the smallest margin.

| Attempt | RXR | Codes at tt / slow / fast | Bandwidth at tt / slow / fast | Codes at the crossings | Bandwidth at the crossings |
|---|---|---|---|---|---|
| 6 | 388 µm | 12 / 12 / 13 | 3.86 / 4.05 / 3.69 MHz | - / 11 / 11 | fit failed at slow and cold (dead-zone walk too short) / 2.55 / 2.73 MHz |
| 7 | 320 µm | 15 / 15 / 16 | 5.97 / 6.23 / 4.16 MHz | 16 / 13 / 14 | 4.19 / 2.77 / 3.08 MHz |
| 8 | 250 µm, in the cell | 19 / 19 / 19 | 5.21 to 7.06 / 5.56 to 7.37 / 4.64 to 6.20 MHz, margin at least 61.9° | 20 / 16 / 18 | 6.09 / 3.09 / 3.55 MHz, margin at least 59.0° |

At attempt 8, A·τ at the code where the search ends is 0.441, 0.424 and 0.388 V·ns at tt, slow and fast,
and 0.409, 0.417 and 0.387 V·ns at the three crossings. The detector bench's own search ends at code 19
at tt, slow and fast as well. The jitter estimate at tt reads 1.17 ps (model bench, attempt 8), where it
read 1.40 ps at code 12 (attempt 6).

With mismatch the comparator's offset may still be larger than the code range; the detector bench's ten
samples at tt are the record of that (`trim_mismatch_calfail` in `signoff/pending`).
