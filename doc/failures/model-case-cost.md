# Logic cases of the model cost more than their budget

Each model case was to stay under 3 CPU minutes. The behavioural loop with the controller through d_cosim costs 50 to 60 CPU seconds per microsecond on this machine under load (a cold start at 204.7 MHz reached 4.27 µs after 240 CPU seconds), so a cold start, which reaches lock after 10 to 18 µs, takes 10 to 20 CPU minutes.

The maximum time step does not set the cost. The 750 ns phase-step run holds about 271,000 points at a 3 ps limit, and the cold start with a 20 ps limit still advanced at about 3 ps a step: the pulser model's 5 ps ramp edges and the sampler's 5 ps time constant, which tracks a 6.4 GHz sine for half of every reference period, keep the steps short. ngspice also lowers trtol to 1 when XSPICE devices are present. Setting `xtrtol=7` made the phase-step run no faster (60 against 39 CPU seconds, on a busier machine) and moved its settled phase by 1 ps, so we kept the default.

A cold start that reached lock after 10.6 µs (with the pulser model's second pulse removed in a copy, see the note on it) took 567 CPU seconds, and the starts that end in CALFAIL after 9 to 10 µs take 450 to 510. The bench keeps both cold starts, runs them side by side and stops each at lock or CALFAIL, so it took 24 CPU minutes at fast against 20. The mode change runs 2.5 µs. What remains to bring a case under 3 minutes is a sampler and pulser model with slower edges, or a phase-domain sampler that reads the oscillator's phase node, in the blocks that the model shares with the logic bench.

## Fix

The times in this note are ngspice's analysis times, which this ngspice counts as the elapsed time of each run, so the runs that shared the machine read long.

A profile of the cold start at tt (the recorded deck of a model bench run, 3 µs) showed 105,000 time points a microsecond, about 14 a tank cycle, most of them right after each tank crossing: the flip-flop dividers' bridge and toggle events each force a time point, and the step then grows back from a few picoseconds. Two changes to `model/blocks.spice` take them out, and neither changes what the loop sees at a reference edge:

- `divider_phase_model` counts the ÷32 on the oscillator's phase node (div_out rises as the phase passes 1 + 32k, then an XSPICE buffer to the fitted delay), so the solver meets the divider only at its own edges. Against a 2 ps step limit, div_out moves 4 ps at a 50 ps limit (the flip-flops: 5 ps).
- `sampler_model` conducts only over the last 0.3 to 0.4 ns of each track phase (a ramp from clk_s's rise opens it at 2.15 ns), 60 or more time constants, so the held value is the same and the solver follows the sine through the switch for that window only.

On the recorded cold start at 195.3 MHz (tt): lock at 11.664 µs with vctrl 0.69449 V at both 20 and 50 ps limits, 162 s at 50 ps against 400 to 450 s before (11.685 µs); at 100 ps it locked at 12.98 µs, so the cases use 50 ps. In a model bench run at tt (`signoff sim signoff/azorel.toml model --corner tt`, beside the logic bench) the cold starts took 146 and 99 CPU seconds, the mode case 26, and the bench 16.6 CPU minutes, of which the fit 11.4. The cold start at 195.3 MHz now locks at 13.47 µs: with the divider at the fitted phase (the flip-flops had added 7 to 9 ps to it at a 20 ps step), band 8 slipped no cycle in the band search's window, so the band moved on vc_low in FLL instead (band 9 at 4.22 µs) and the handover came later. The logic bench, whose timings were set for the flip-flops' 172 ps at its 8 ps step, gets a divider of the same delay; its 18 cases passed in 21 CPU minutes (47 before).
