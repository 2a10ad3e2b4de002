# Logic bench: 20 processor minutes against 15

The logic bench printed ngspice's analysis time as `cpu_s`, which on this machine is the elapsed time of each
run, so its 21 to 68 minutes said little about the processor. Read with `/usr/bin/time` around each ngspice
process, the 18 cases on commit 49aed4f took 1179 processor seconds (19.7 minutes), two runs at once with a load
of 7 to 10 on the machine. Every case ran at the 8 ps step at which it was placed, which costs 25 to 27 processor
seconds a microsecond of the model with the controller (40 in the reach cases, where the pump runs at its rail).
The two cases that wait out a whole lock count after a relock took 222 s (phase_step) and 209 s (window_band),
the dead-path cases 96 and 78 s and the handover cases 65 and 70 s.

## Fix

- Every case except the two handover cases runs at the model bench's 50 ps step, 13 to 17 processor seconds a
  microsecond. At 50 ps the divider's edge reaches the PFD 2.6 ps later on average and scatters over about 10 ps,
  read from the PFD's own inputs in a run of handover_plus. The handover cases park 3.5 ps inside D_acq, so
  they keep 8 ps. The other cases have tens of picoseconds to a dead zone. The dead-path cases, which are
  placed 8 ps inside the window, entered it 0.294 and 0.114 µs before LOCKED at 50 ps against 0.279 and
  0.105 µs at 8 ps, less than 1 ps of phase.
- The cases that start in FLL only to reach a later event begin their first count part way in (the controller
  wrapper's `PRESET_TIMER`): 32 cycles for the handover and dead-path cases, and 64 for window_band, whose
  vctrl stays above the window's lower edge until about 0.37 µs after the pump's first pulses. A count of
  32 cycles moved the band only at the end of the second count, so the case locked later than before.
  The dead-path cases take their sampling phase at LOCKED entry 0.96 µs earlier, and the handover cases keep
  0.6 µs in LOCKED.
- Two ngspice runs at once, the longest cases first.

`signoff sim signoff/azorel.toml logic` on commit 80d3d09 (the model at typical, no fit) passed every check in
482 processor seconds (8.0 minutes) and 4.3 minutes of wall time, beside the other benches' runs.

| Case | Processor s, before | Processor s, after |
|---|---|---|
| band_195_lead, band_195_lag, band_205_lead, band_205_lag | 40, 38, 35, 38 | 21, 20, 19, 21 |
| window_band | 209 | 79 |
| handover_plus, handover_minus | 65, 70 | 51, 48 |
| slip | 15 | 5 |
| phase_step | 222 | 75 |
| registers, reset | 24, 14 | 9, 6 |
| reach_high, reach_low | 53, 51 | 18, 17 |
| div_later, div_earlier | 40, 39 | 14, 16 |
| dead_quarter, dead_bound | 96, 78 | 25, 14 |
| trim_stuck | 54 | 25 |
| all | 1179 | 482 |

With `tests/faults/band_search_pump_flags.patch` applied to a copy of commit 80d3d09, the same command failed
the bench in 500 processor seconds: band_195_lag ended in band 12 and band_205_lead in band 4, while
band_195_lead and band_205_lag reached the right band by chance, since the pump flags give the phase's sign.
