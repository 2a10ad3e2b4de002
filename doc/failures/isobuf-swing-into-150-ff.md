# isobuf: 5 mA cannot hold 0.5 V on 150 fF

## What was seen

The first buffer and sampler pair used 150 fF a side for C_s. In a bench with the tank drive, the buffer and the sampler tracking continuously, the buffer gave 0.48 V differential peak at 6.4 GHz and the track capacitor 0.41 V, against the 0.5 V the held swing must reach. The first buffer also only switched its tail partly: with 1.0 V differential at the tank, the fundamental of the differential drain current was about 1.0 times the tail current, where a full switch gives 1.27 times.

## Cause

At 6.4 GHz the load is mostly capacitance. Besides C_s, the output node carries the main and the dummy switches (about 30 fF when on, 15 fF when off), the pair's own drains and the wire, and the switch resistance in series with C_s loses more. With 5 mA and a full switch the most a 250 fF node can reach is (4/pi) x 5 mA x 100 ohm, about 0.64 V, before any load resistor or switch loss. The held swing also shares its charge with the g_m stage's input gates when the stage reads it, which took another 10 to 20 % in the detector bench.

## Fix

C_s is now 55 fF (6 um by 6 um cap_cmim), which keeps the sampler's kT/C noise near -147 dBc/Hz against a reference at -120 dBc/Hz in band. The load resistors went up to 300 ohm, with a PMOS source carrying half of each side's current, so the common mode stays at 0.85 V. Larger switches or more tail current gave little: 6.7 mA raised the held swing by only 8 %, because the PMOS switch then limits.

This is not enough. In the detector bench with a behavioural g_m stage (15 fF a side on the held nodes) the held swing is 0.46 V, and with the transistor g_m stage 0.41 V, both below 0.5 V. The tail current is kept at 5 mA. The next steps are a smaller input pair in the g_m stage, or more buffer current together with a stronger switch.
