# Controller flow

The controller (`rtl/azorel_ctrl.sv`, top `azorel_ctrl`) goes through the kit's stock OpenROAD flow (ORFS in
`$FLOW_HOME`) for ihp-sg13g2, from RTL to a routed and filled block. OpenSTA then times the routed netlist with
the flow's parasitics at the kit's slow and fast corners, one corner a session, with a 5 % derate. `make flow`
runs both, and so does the `flow` bench in `signoff/azorel.toml`, which judges the slack and routing rows.

## How it runs

`flow/run.tcl` clears its own variant under `build/flow/`, then runs the flow's `finish` target with
`flow/config.mk` and `WORK_HOME=build/flow` on two cores, so nothing is written into `$FLOW_HOME` or the
repository outside `build/`. Synthesis reads the SystemVerilog with Yosys's built-in `read_slang`. The flow
repairs timing at both corners (`CORNERS = slow fast`) with a hold margin of 0.15 ns and a setup margin of
0.2 ns.

After the flow, `flow/sta.tcl` runs once a corner in `sta`. It reads `6_final.v`, `6_final.spef` and
`flow/constraints.sdc`, propagates the clock, applies `set_timing_derate -early 0.95 -late 1.05` to cells and
nets, and prints the worst setup and hold slack. Recovery and removal of the synchronised reset count among
them. Its reports (annotation, `check_setup`, the three worst paths of each kind and the electrical
violators) go to `build/flow/sta_slow.rpt` and `sta_fast.rpt`.

The bench prints `setup_slack_ns` and `hold_slack_ns` (worst over both corners), `derate_pct`, `violations`
(the detailed router's final count from its metrics) and `cpu_s` (user and system seconds of the flow and
both STA runs, from `/usr/bin/time`). A failed flow, a missing report or a slack that can't be read stops the
bench with a message and a non-zero exit. The readers in `flow/report.tcl` are tested by
`tclsh tests/test_flow_report.tcl`, which `make test` runs with the other tests.

| Corner | Liberty | Parasitics |
|---|---|---|
| slow | `sg13g2_stdcell_slow_1p08V_125C` | flow's SPEF (OpenRCX, the platform's one rule set) |
| fast | `sg13g2_stdcell_fast_1p32V_m40C` | the same SPEF |

Note that the platform ships a single extraction rule set, so both corners see the same wire RC, and only the
cells move with the corner.

## Constraints

| Item | Constraint |
|---|---|
| clk100 | 10 ns, uncertainty 0.2 ns for setup and 0.05 ns for hold, propagated after the tree |
| we, addr, wdata | input delay 2.0 ns max and 0.1 ns min against clk100 |
| every output | output delay 2.0 ns max and 0.0 ns min, 10 fF load |
| every input | driven by `sg13g2_buf_4` |
| up_seen, dn_seen, slow_seen, fast_seen, vc_low, vc_high, win_out, trim_cmp | false path into the first synchroniser stage (`flags_meta`) only |
| rst_n | false path into the reset synchroniser (`reset_sync`) only |

The flags from the 200 MHz side are sticky and asynchronous to clk100, so only the path into the first flop is
cut. The second stage and everything after it are timed as usual.

## Kit settings

These follow the known traps of the stock flow on ihp-sg13g2:

- `CTS_CLUSTER_SIZE = 8` and `CTS_BUF_DISTANCE = 100`, because Liberty's fanout limit of 8 binds the clock tree.
- Tracks at 0.48 µm in x and 0.42 µm in y on Metal1 to Metal5 (`flow/tracks.tcl`), because the platform's tracks
  miss the cells' grid, and a global routing adjustment of 0.3 (`flow/fastroute.tcl`).
- `FILL_CELLS` holds `sg13g2_fill_1` and `sg13g2_fill_2` only, with no decap cells.
- `CORE_UTILIZATION = 35` and `PLACE_DENSITY = 0.60`.

The flow's `make lvs` is left out: it fails as installed on this machine, and the platform's configuration
names no KLayout LVS deck for it.

## Results

The figures below come from `signoff sim signoff/azorel.toml flow` on 2026-12-21, with the flow files of commit
990f1c3, on the routed layout with the flow's extraction. A later `make flow` gave the same figures (the flow
is deterministic here, every stage's database matched).

| Figure | slow | fast | Limit |
|---|---|---|---|
| Worst setup slack | 4.213 ns | 6.321 ns | at least 0 |
| Worst hold slack | 0.398 ns | 0.133 ns | at least 0 |
| Derate, early and late | 5 % | 5 % | at least 5 % |
| Detailed-routing violations | 0 | | 0 |
| Power, flow's `report_power` | 1.25 mW | 1.92 mW | |

The block holds 901 cells (116 flip-flops) in 13,902 µm², on a core of 33,530 µm² (41 % used) in a die of
48,499 µm², about 220 µm square. The power is the flow's report with OpenSTA's default switching activity, not
a simulated one. A separate `report_power` in `sta` on the same netlist and SPEF at the typical Liberty
(1.2 V, 25 °C) gives 1.57 mW, or 1.3 mA, most of it in the flip-flops' clock pins and the clock tree. That is
above the 1.0 mA that the architecture budgets for the logic.

| Run | Processor time | Wall time |
|---|---|---|
| `signoff sim ... flow` | 483.6 s (`cpu_s`), of which STA 1.5 s | 370 s |
| `make flow` | 549.6 s (`cpu_s`) | 443 s |

Both runs shared the machine with other jobs at a load of about 8, so their processor time varies. Detailed
routing takes about two thirds of the wall time: its first pass leaves some 250 spacing and short violations on
Metal2, and the router clears them in three more passes.

`doc/plots/flow_layout.png` shows the routed block (Metal1 to Metal5 and the power grid) from the GDS of that
run. It is generated by `make flow-plots` with `scripts/plot_layout.py` in KLayout.
