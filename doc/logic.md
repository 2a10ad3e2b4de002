# Controller

The controller (`rtl/azorel_ctrl.sv`) runs the start-up sequence, watches lock and holds the registers. It is clocked by clk100 (ref/2 from the pulser), reset asynchronously by rst_n and released through two flops. Every flag from the 200 MHz side is sticky in the analog block, read here through two flops and cleared through clr. A count or step pulses clr for its first two cycles and reads the flags no earlier than its fifth cycle, so it only sees events from after the clear.

## Sequence

| State | Outputs | What happens | Leaves when |
|---|---|---|---|
| RESET | en low | codes at their defaults (band 8, pulse-width code 16) | the next cycle, if enable is set |
| BIAS | en, clamp | bias and oscillator start, vctrl held at vmid | 200 cycles |
| BAND | en, clamp | binary search from band 8 in steps of 4, 2, 1 and 1. Each step settles for 16 cycles, then the first slip flag within 64 cycles decides: slow_seen moves to a higher frequency (a lower code), fast_seen to a lower one | 4 steps, or a step with no slip |
| FLL | en, fll_en | pump with D_acq, flags read at the end of every count of 128 cycles. A count with no pump pulse and vctrl inside the window goes on. Otherwise a single slip flag moves the band one step toward the reference, or else vc_high or vc_low moves it one step higher or lower in frequency, whether or not the pump still runs | silent count to HANDOVER. CALFAIL on a third move, a move past band 0 or 15, or a fourth count after the last move (or entry) without either |
| HANDOVER | en, fll_en, dz_lock, ss_en | dz_lock and ss_en rise together | 50 cycles, then TRIM the first time, LOCKED after a loss of lock |
| TRIM | as HANDOVER | successive approximation of the 5-bit pulse-width code, 16 cycles a bit; trim_cmp high clears the bit under test | code found; CALFAIL at code 0 or 31 |
| LOCKED | as HANDOVER, lock | lock rises after 256 consecutive cycles with win_out in window and no pump pulse. A loss of lock is a pump pulse, or 4 cycles out of window in one block of 16 | on a loss: lol set, lock cleared, back to FLL with band and code kept. The third loss within 100 µs (10000 cycles) of the first goes to CALFAIL |
| CALFAIL | en, cal_fail | codes held for reading | reset, recalibrate |

A loss of lock is watched from the fifth cycle of LOCKED on, before lock has risen as well as after. With the sampler path dead, a frequency error that walks the phase out of the window during the lock count therefore also counts as a loss, and the third one ends the sequence.

In manual mode the band and code come from the BAND and TRIM registers. BIAS then goes straight to FLL, the FLL moves no band and TRIM is skipped.

## Registers

The port (we, addr[3:0], wdata[7:0], rdata[7:0]) is synchronous to clk100. A write takes effect at the rising edge where we is high. At every edge where we is low, rdata is loaded with the register at addr, so a read returns its value one edge after the address is set.

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0 | CTRL | 0 enable, 1 half_rate, 2 recalibrate (reads 0), 3 manual | 0x01 |
| 1 | BAND | 3:0 band code; written only in manual mode, read back always | 8 |
| 2 | TRIM | 4:0 pulse-width code; written only in manual mode, read back always | 16 |
| 3 | STATUS | 0 lock, 1 lol, 2 cal_fail, 6:4 state (RESET 0 to CALFAIL 7); read only | 0 |

A read of STATUS is a rising edge with we low and addr 3. That edge loads rdata with lol as it was and clears lol, unless a new loss sets it in the same cycle. A bus that idles on address 3 reads STATUS every cycle, so it sees lol once. A CTRL write sets every field, so software writes enable with the mode. Writing half_rate moves no code and leaves the sequencer where it is. Writing 1 to recalibrate restarts from BIAS with default codes and clears lock, lol and the loss count, and clearing enable holds the sequencer in RESET with the analog side off. A write to an unused address changes nothing, and a read of one returns 0.

## Verification

`make rtl-check` synthesises the module with Yosys (`read_slang`, `synth`, `check -assert`). The reset bench (`benches/reset.tcl`) runs the RTL alone in Icarus and counts output bits that are X or Z while reset is asserted before the first clock edge and after release.

The logic bench (`benches/logic.tcl`) closes the loop around the behavioural model at typical parameters (`model/params_tt.spice`), with the RTL in Icarus through d_cosim (see `model/README.md`). Cases start from a preset state where they can, to stay inside the bench's processor-time budget. Each check prints its own line, and the bench prints `failures` and `cal_fail_flagged`.

| Case | Start | Check |
|---|---|---|
| band_195_lead, band_195_lag, band_205_lead, band_205_lag | BAND, reference 195.3 or 204.7 MHz, divider a quarter period ahead or behind at the first slip window | the band at the end of the search holds 32·f_ref inside the control window |
| window_band | FLL in band 7, whose lock voltage (0.333 V) is below the window | the band moves to 8 and lock rises with vctrl inside the window |
| handover_plus, handover_minus | FLL parked at ±0.95·D_acq, an extra divider delay placing the nearest crossing about 60 ps outward | handover, then no pump pulse and no loss of lock into LOCKED |
| slip | locked, a 90 ps reference step moves the nearest crossing by a cycle | lol rises |
| phase_step | locked, a 1 ns reference step | lol rises, then lock again with band and code unchanged |
| registers | locked; half-rate on and off, writes to address 5 and, in automatic mode, to BAND and TRIM, reads, then recalibrate | no code moves and lock holds; nothing changes and the reads return 0, 8, 6 and 0x61; after recalibrate BIAS with default codes |
| reset | locked, reset for 20 ns | analog off in reset, BIAS with default codes after it |
| reach_high, reach_low | FLL in band 8, vctrl at the pump's rail, target 0.5 MHz beyond it | the band moves the right way at the end of the first count |
| div_later, div_earlier | locked, divider delay stepped by 50 ps | no pump pulse, lock holds |
| dead_quarter, dead_bound | FLL with g_m 0 and 0.25 or 0.8 of the largest error a silent count can leave (2·D_acq over 1.28 µs); dead_bound starts with two earlier losses | lock never rises before the loss; the loss in dead_bound ends in CALFAIL |
| trim_stuck | HANDOVER with the replica flagging every code as too long | cal_fail, codes held and read back |

The fault `tests/faults/band_search_pump_flags.patch` makes the band search read the pump flags instead of the slip flags, and the band cases must catch it.

## Results

From `signoff sim signoff/azorel.toml logic` on commit 80d3d09, on the behavioural model at typical parameters, two cases at a time beside other benches. Every check passed: `failures = 0`, `cal_fail_flagged = 1`, and 482 processor seconds in all (8.0 minutes, read from `/usr/bin/time` around each ngspice run), against the bench's budget of 15. Every case runs at the model bench's 50 ps step except the two handover cases, which keep 8 ps: they park the divider 3.5 ps inside D_acq, and at 50 ps the divider edge reaches the PFD about 2.6 ps later and scatters over about 10 ps, enough to cross D_acq on some edges. window_band, the handover cases and the dead-path cases start part way into their first FLL count (`PRESET_TIMER` in the wrapper), so that count is shorter than 128 cycles.

| Case | Result | Processor s |
|---|---|---|
| band_195_lead, band_195_lag | band 10 after 2 moves, at 1.620 and 1.521 µs | 21, 20 |
| band_205_lead, band_205_lag | band 6 after 2 moves, at 1.437 and 1.537 µs | 19, 21 |
| window_band | band 7 to 8 at 0.681 µs, lock at 6.359 µs, vctrl 0.605 V | 79 |
| handover_plus, handover_minus | handover at 0.350 µs, no pump pulse or loss of lock to 1.44 µs | 51, 48 |
| slip | lol at 0.410 µs | 5 |
| phase_step | lol at 0.241 µs, lock again at 5.911 µs with band 8 and code 6 | 75 |
| registers | mode, register and recalibrate checks passed (reads 0, 8, 6 and 0x61) | 9 |
| reset | passed | 6 |
| reach_high, reach_low | band 8 to 7 and to 9, 1.274 and 1.320 µs after FLL entry | 18, 17 |
| div_later, div_earlier | no pump pulse, lock held to 1 µs | 14, 16 |
| dead_quarter | lock never rose, loss of lock at 1.710 µs | 25 |
| dead_bound | lock never rose, third loss and CALFAIL at 1.230 µs | 14 |
| trim_stuck | cal_fail at 1.340 µs, band 8 and code 0 read back | 25 |

With the band search fault applied to a copy of commit 80d3d09, band_195_lag ended in band 12 and band_205_lead in band 4, and the bench failed with 2 failures. The other two band cases landed on the right band, because the pump flags carry the sign of the phase error rather than of the frequency error.
