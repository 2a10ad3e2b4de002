# div16: converter limited the first stage's margin

## What was seen

The mirror-load converter as first sized (2 um pair, 3 um mirror, about 0.28 mA) gave the first TSPC stage a full-swing clock at 3.2 GHz. Driven from a source with div2's swing at 7.3 GHz (0.17 V a side around 0.92 V), div16 failed at 5.25 GHz. That leaves too little margin at tt for the 3.65 GHz the first stage needs at the slow corner.

## Cause

The mirror could not pull its output above about 0.87 V within a half cycle at 5.25 GHz, so the following inverter never pulled the TSPC clock below 0.27 V and the stage missed edges. The TSPC stage itself still toggled when its clock swung fully.

## Fix

The pair went to 3 um, the mirror to 4 um and the tail rppd to 1.8 um long, for about 0.32 mA. With the same source div16 still divides at 5.75 GHz at tt and fails at 6.25 GHz. Behind div2 the chain divides by 32 up to a 9.5 GHz tank, where div2's own swing runs out first.
