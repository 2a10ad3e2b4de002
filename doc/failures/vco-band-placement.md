# vco: bands sat 4 % high with the real readers

## What we saw

The tank was first centred with stand-in loads of 60 fF a side for each of the three readers. With
the real isobuf, div2 and outbuf the bands moved up by about 4 %: code 0 ran from 7.18 to 7.35 GHz
and code 7 was centred at 6.66 GHz instead of 6.40 GHz.

## Cause

The readers load the tank with much less than 60 fF a side (outbuf, for example, shows about 16 fF
through its coupling capacitor), so the tank was about 50 fF differential short.

## Fix

The fixed differential capacitor C2 went from 26 fF to 87 fF. Code 7 is now centred at 6.37 GHz,
and the bank spans 5.83 to 6.94 GHz over the control window. When a reader's input changes, C2 is
the element to retune.
