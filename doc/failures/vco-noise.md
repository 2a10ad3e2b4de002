# vco: phase noise at 1 MHz about 20 dB above the limit

## What we saw

The osc_noise bench estimates the oscillator's phase noise at tt from its impulse sensitivity and device noise, on the schematic with the osc bench's loads (band 6, vctrl 0.607 V, 6.42 GHz). In the local CI run on commit c45afcb it gave -82.6 dBc/Hz at 1 MHz and -108.3 dBc/Hz at 10 MHz, against a limit of -105 dBc/Hz at 1 MHz. The first run, on commit 22c9357, read every current source 3 dB low, because it took a current's phase noise as Gamma^2 S_i / (4 q_max^2 (2 pi f)^2), where the ring paper's eq. (12) gives 2 in place of the 4. These are estimates. ngspice has no periodic noise analysis and its devices are silent in transient, so the figures combine a simulated sensitivity with `.noise` at frozen points of the cycle.

| Source | 1 MHz (dBc/Hz) | 10 MHz (dBc/Hz) |
|---|---|---|
| tail current into ct (M3, its mirror and the bias cell) | -82.7 | -108.4 |
| varactor gate bias (ladder taps, fed through M50) | -99.3 | -126.2 |
| rhigh of the top varactor unit | -115.3 | -137.2 |
| rhigh of the middle unit | -118.3 | -139.2 |
| cross-coupled pair | -115.4 | -135.5 |
| coil loss | -117.0 | -137.0 |
| bank switches and fixed capacitor | -130.4 | -150.4 |
| varactor network as a tank load | -131.2 | -151.2 |
| rhigh of the bottom unit | -135.5 | -155.8 |
| all | -82.6 | -108.3 |

The sensitivities from the same run:

| Figure | Value |
|---|---|
| Gamma_rms at tankp | 0.55 |
| Gamma_dc at ct, from 20 kicks | -0.286 |
| Gamma_dc at ct, from a 100 uA push (-8.65 MHz) | -0.288 |
| second harmonic of Gamma at ct | 0.25 |
| q_max at tankp | 530 fC |
| gate gains of the bottom, middle and top units | -15, -110 and -157 MHz/V (sum -282) |

## Cause

The tail current carries 1.2 nA/sqrt(Hz) of slow noise at 1 MHz, and Gamma_dc turns it into phase noise. Almost none of it is M3's own. At the held phase with both tank nodes at their common mode, the bias cell's devices give about 80 % of it (its M4 alone 39 %) and the vco's mirror M8 and diode M4 another 15 %, while M3 gives 0.2 %. The 50 uA reference is mirrored up about seventy times into the 3.5 mA tail, its noise with it, and the 1 pF on the tail gate does not filter it at 1 MHz (the tail's noise falls by only 3.7 times from 1 to 10 MHz). The same noise reaches the middle and bottom varactor gates through M50 and the ladder, which is the second line of the table.

## Method and what it leaves out

- Gamma comes from one transient with 20 kicks of 6 fC (1.1 % of q_max) at tankp and 20 at ct, each at another phase, against a kick-free run with the same breakpoints (trap, 0.75 ps step). A Fourier series to the fourth harmonic is fitted to the kicks.
- Device noise comes from `.noise` with tankp, tankn and ct held at 8 phases of the cycle and the coil and readers taken out. The level at 1 GHz is taken as white noise and weighted by Gamma squared. What lies above it at the offset goes through the phase mean of Gamma.
- Each rhigh acts through half of its unit's gate gain, read from a 50 mV step of that unit's source-drain level with the drift before and after taken out.
- The coil's loss is taken at the carrier from its pi model (4kT R_s / (omega L_half)^2 into each tank node).
- The tail and the gate bias share the bias cell but are added as if uncorrelated. The gate bias is added in amplitude over all six gates.

## Status

Open. No change to the cell has been tried. The tail's share must fall by about 20 dB, and most of it comes from the bias cell and the mirror. So a filter on the tail gate with its pole well below 1 MHz, or a quieter reference, is where we would start. The varactor gate bias would then have to follow, since it takes the same noise through M50.
