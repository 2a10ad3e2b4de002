# Logic bench: the handover cases parked at 0.82 and 1.07 D_acq

The handover cases park the FLL at ±0.95·D_acq (66.5 ps), with an extra divider delay that puts the crossing
the sampler pulls to about 60 ps further out. The reference delay that places the divider was set for the
flip-flop dividers. Once the model's divider was read from the oscillator's phase, the divider edge reached
the PFD's flip-flops 9 ps later than asked. We read both edges at the PFD's digital inputs, through a bridge
to an analog copy, in 0.6 µs runs of the model at 8 ps (the bench's decks with those nodes saved). The
divider sat 57.5 ps ahead of the reference edge in handover_plus (0.82·D_acq) and 75.1 ps behind it in
handover_minus (1.07·D_acq). There the pump fired a 5 ps pulse every reference cycle, which the pump flags'
10 ps filter hid, so the count stayed silent and the case passed.

The reference delay is now 9 ps larger. The handover cases take 9 ps off their extra divider delay (7 and
104 ps), so the sampler sees the same phase, and the dead-path cases do the same through their offset. The
same runs then read 66.2 ps ahead and 64.9 ps behind. The oscillator crossing lay 52.6 ps after and 67.6 ps
before the sampling instant, against 7.3 ps before it in lock, so the sampler still pulls the phase 59.9 and
60.3 ps outward, to about 126 ps from the reference edge. In the bench run on commit 80d3d09 both cases
handed over and went through LOCKED with no pump pulse and no loss of lock. In a run of the bench with the
dead-path cases still at 8 ps, they entered the window 0.279 and 0.105 µs before LOCKED, as they did before
the change (0.279 and 0.109 µs).
