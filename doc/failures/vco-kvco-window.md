# vco: K_VCO sagged at the window's edges, and the supply pushes the new varactor bias

## What we saw

The first cut's three varactor units of 12.2 um each sat on taps of a vdd ladder (1.12, 0.99 and
0.86 V) behind 1.4 kohm of rppd. The band that holds 6.4 GHz read 194, 262, 288, 251 and 194 MHz/V
in 0.1 V slices at tt, 153 to 249 at slow and 159 to 312 at fast, so the loop's bandwidth fell under
3 MHz at the window's edges even at the right A·tau. The gates' 1.4 kohm also cost about a quarter
of the tank's Q.

## What a unit does

We held one 26 um unit with its gate at vdd and stepped vctrl from 0 to 1.2 V in 0.05 V levels
(hand runs, band 6, schematic with the osc bench's loads). Its share of K_VCO peaks near 200 MHz/V
(188 at slow, 213 at fast) where the gate sits 0.52 V above vctrl, and is above half of that from
0.27 to 0.80 V. The peak is about 7.7 MHz/V per um of width at tt with a coupling capacitor of three
times the unit's largest capacitance. The window is about as wide as one unit's curve, so a flat
K_VCO needs the top edge held by a unit whose gate is near vdd, and the bottom edge by the tail of a
unit whose peak lies below the window. We sized widths and taps against the measured curves of the
three corners (each gate's tap scaled as the ladder's current does), and checked each candidate in
hand runs at the three corners.

## Attempts on K_VCO

| Attempt | Units (um), bottom to top | Taps at tt | K_VCO, tt / slow / fast (MHz/V) | Run |
|---|---|---|---|---|
| 1 | 17, 7, 26 | 0.70 V, 0.88 V, vdd | 201-286 / 189-288 / 198-254 | hand runs, band 6, 12 ns levels |
| 2 | 10, 18, 26 | 0.61 V, 0.92 V, vdd | 213-312 / 218-308 / 212-298 | hand runs, band 6, 16 ns levels |
| 3 | 11, 18, 26, bank inverters on the 0.92 V tap | 0.64 V, 0.92 V, vdd | 215.7-320.4 / 221.8-321.6 / 211.4-295.7 | osc bench, band in use (6, 5, 7) |

Attempt 3 is the cell. Every gate goes to its tap through 27 kohm of rhigh (0.5 x 9 um), which loads
the tank by under 0.05 mS a unit. The taps come from a rppd ladder fed by four tail units from the
tail mirror (about 320 uA), so they follow the constant-g_m current and stay within 10 mV of 0.92 and
0.64 V over the corners. The top gate is tied to vdd. The fixed capacitor went from 87 to 74 fF, so
band 6 still holds 6.4 GHz near 0.6 V at tt. The gates recover from start-up and from a step of vctrl
with time constants of 4 to 11 ns, so the osc bench holds each level 16 ns (30 ns for the first) and
the loop bench closes at the ninth reference edge. The largest creep inside a measured half-level was
1.85 MHz (slow).

## Supply pushing

The osc bench used to read pushing 1.5 ns after a supply step. The top gate follows vdd through its
27 kohm with an 11 ns time constant, so that window saw only the start of it. The bench now reads
40 ns after each step, and the cell of attempt 3 gives -453, -560 and -436 MHz/V at tt, slow and fast,
against the project row's 100 MHz/V. The first cut read -244 MHz/V at tt.

A hand run at tt (band 6, vctrl 0.6 V, vdd 1.2 to 1.26 V) shows where it comes from. The taps rise
by 48 and 33 mV, since the ladder's PMOS copies the tail gate, whose source-gate voltage is 0.79 V,
and so sits in triode at 0.28 V. The oscillator's current rises by 4.8 %, because the bias cell's
reference and the tail mirror follow vdd (mirror devices of 1 and 2 um length moved this only to
4.2 % in a dc check). Through the tank's -86 MHz/mA, the top unit's share and the taps' shares that
is about -240, -190 and -65 MHz/V.

| Attempt | Change | K_VCO (MHz/V) | Pushing at tt (MHz/V) | Run |
|---|---|---|---|---|
| 1 | attempt 3 above | 211.4-321.6 over the corners | -453 | osc bench |
| 2 | top unit 8 um, ladder from its own low-density mirror, middle tap 0.98 V | 190-294 (under 210 at tt and fast) | about -380 | hand run, drift not cancelled |
| 3 | attempt 3 above with the low-density ladder mirror | 207-340 (taps move from 0.84 to 1.00 V over the corners) | about -447 | hand run, drift not cancelled |

Pushing stays in `signoff/pending`. What is left needs the tail's bias to stop following vdd and the
top gate filtered from it. Both belong with the bias filters and their bypass switches, which the
oscillator's noise needs anyway.
