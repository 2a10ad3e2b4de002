# g_m stage: always-on mirrors with a gated output lost gain

## What we saw

To get mirrors that settle in a 0.25 ns pulse, we tried keeping the whole stage biased and gating only the output, with a switch under each output cascode. With a DC input held on vsp/vsn the charge per pulse was right (72 to 73 µS effective). With the realistic input, a 6.4 GHz sine of 0.6 V during track followed by the held value, the effective g_m fell to 17, 38 and 61 µS for pulses of 0.25, 0.5 and 1.5 ns.

## Cause

During track the pair converts the full 6.4 GHz swing into current, and the mirrors (poles near 100 ps each, two in the pull path) are still far from the held value when the pulse starts 100 ps after the sampling edge. Only the part of the settling that falls inside the pulse reaches vctrl, so the gain depends on the pulse width.

## Fix

We went back to steering the pair's drain current into the mirrors only while pul is high and keeping the output connected. The mirrors then see nothing but the held value, and whatever they have not delivered by the end of the pulse they deliver afterwards, because the charge through a diode-connected mirror is conserved over the cycle. With the same track input the effective g_m of the final stage is 72 to 75 µS at 0.5 and 1.5 ns. At 0.25 ns it is 82 to 85 µS, because the charge moved around the pulse edges adds about 40 ps to the effective width. The price of the scheme is that the output current is spread over the cycle and not flat inside the pulse.
