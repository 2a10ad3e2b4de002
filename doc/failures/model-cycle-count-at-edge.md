# Cycle count read 31 and 33 without a slip

The lock verdict first counted the oscillator's rising zero crossings between successive reference edges. On the behavioural run it reported one period of 31 cycles at 60 ns and one of 33 at 485 ns, although the oscillator never slipped a cycle.

Both periods were where the sampling phase passed through zero. A crossing that moves from just before an edge to just after it leaves one period a cycle short and the next a cycle long. A loop that locks with its crossing at the edge would show the same thing from its jitter alone, and would fail the verdict while locked.

Cycles are now counted between the crossings matched to successive reference edges, where each edge is matched to the crossing nearest to it less the final sampling phase. This gives 32 for every period of the run and still catches a real slip. Anchoring on the final phase also keeps a lock point near half an oscillator period from flipping between neighbouring crossings. The test cases `straddle.txt` and `half_period.txt` hold crossings 0.5 ps either side of their lock point and must report 32.
