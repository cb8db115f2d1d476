# Loop logic flow

The loop logic (rtl/, top ustov_cosim) goes through the kit's stock OpenROAD flow for sky130hd, from synthesis with Yosys's slang frontend to a routed and filled layout, by one script, flow/run.sh. The flow repairs and times the logic at a slow and a fast Liberty corner with a 5% derate, and the script prints the three figures that the rows flow_route, flow_setup and flow_hold read.

You run it in either of two ways, from the project's root:

```
make flow                                                           # run folder build/flow
signoff sim signoff/ustov.toml flow --corner tt --out build/sim_flow   # the flow bench, in signoff's run folder
```

The script takes its run folder as its one argument and writes nothing else. It clears the flow's own folders for this design there first, so a run never reuses a step of an earlier one, and keeps the flow's output in flow.log. The flow gets two cores (NUM_CORES). When FLOW_HOME or PDK_ROOT is unset it takes /opt/orfs/flow and /opt/pdk, where the machine keeps them. It fails with a message when FLOW_HOME or the kit's liberty folder is missing, when the flow stops, or when a report that a figure needs is missing or does not parse.

| File | Contents |
|---|---|
| flow/run.sh | runs the flow and prints the figures |
| flow/config.mk | the flow's design configuration |
| flow/constraint.sdc | clocks, exceptions, port drive and load, derate |
| flow/post_cts.tcl | renames the clock tree once it is built (failure note "Flow's final slack left the clock tree without parasitics") |
| flow/figures.py | reads the figures from the flow's reports |

## Figures

| Figure | Read from | Row |
|---|---|---|
| route_violations | the last `Number of violations` line of 5_2_route.log, or detailedroute__route__drc_errors of 5_2_route.json where it is larger | flow_route, at most 0 |
| setup_slack_ns | finish__timing__setup__ws of 6_report.json, the worst over both corners | flow_setup, at least 0 |
| hold_slack_ns | finish__timing__hold__ws of 6_report.json, the worst over both corners | flow_hold, at least 0 |

A run whose final report leaves any SPEF entry unread (warnings STA-1648 and STA-1650) fails, because its slack would be taken without some wiring.

## Corners

| Corner | Liberty | Stands for |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | ss_1v62_0c. The kit has no view at 0 °C. At 1.6 V the cold view is the slower one (inv_2, nand2_1 and dfrtp_1 are 3 to 25% slower than in ss_100C_1v60 at a mid entry of their delay tables), so it bounds 1.62 V and 0 °C from the slow side. |
| fast | sky130_fd_sc_hd__ff_100C_1v95 | ff_1v98_85c, the nearest view. The 30 mV above 1.95 V is left to the hold margin (HOLD_SLACK_MARGIN of 0.1 ns) and the early derate. |

Synthesis maps onto the typical view, and the kit's lpflow cells are don't-use.

## Constraints

The clocks enter on bits of the cosim top's input vector, in_vec = {sleep, rst_n, clk_s, clk_m, qd_n, ph_n, qd_p, ph_p}.

| Clock | Port | Period | Reason |
|---|---|---|---|
| clk_m | in_vec[4] | 62.5 ns | 16 MHz master clock |
| ph_p, ph_n | in_vec[0], in_vec[2] | 40 ns, high for 30% | The fastest ring in the loop is VCO_n at the fast corner just after a reversal from +150% to −150% FS, about 16 MHz (mid code 7.75 MHz, 1.5 times half the 7.03 MHz span, four DAC cells of 0.81 MHz, VCO note). The logic test reads out rings up to 20.625 MHz. The buffers shorten the high half of ph to about 0.32 of a cycle at ff_1v98_85c. |

The three clocks are asynchronous groups. Every path between them runs through a two-flop synchronizer (counts in Gray code, and each counter's reset release in its own ring's clock), so no path between groups is timed. The other inputs are cut from timing as follows.

| Input | Port | Why it is cut |
|---|---|---|
| qd_p, qd_n | in_vec[1], in_vec[3] | Ring taps, sampled as levels by the same synchronizers as the counts |
| clk_s | in_vec[5] | Sampled in clk_m by a two-flop synchronizer, and only its edge is used |
| rst_n, sleep | in_vec[6], in_vec[7] | Assert reset at once and are released through a two-flop synchronizer in clk_m |

The sequence generator's reset (rst_n and not sleep) is released without a synchronizer. A late release of some of its flops only shifts its count, because each rate is decoded from the count alone and the four decodes exclude one another, and the loop stays in reset for two more clk_m cycles.

Every input is driven by a sky130_fd_sc_hd__buf_2, and every output carries 10 fF (the DAC's switch driver, about 5 fF of gate, and wire). The outputs must settle within 80% of clk_m (output delay 12.5 ns, 0 ns for hold). Clock uncertainty is 0.25 ns for setup and 0.1 ns for hold, since jitter does not enter a check that compares one edge with itself. Every delay is derated by 0.95 early and 1.05 late.

## Results

From `signoff sim signoff/ustov.toml flow --corner tt --out build/sim_flow`, started 2026-12-25 at 12:29 UTC on a machine shared with a CI run. The flow took 163 s of wall time and 252 s of CPU time. The flow bench of the CI run started at 13:57 UTC (`.ci/run` on a clean clone) printed the same three figures in 172 s of wall time.

| Figure | slow | fast | Printed | State |
|---|---|---|---|---|
| route_violations | | | 0 | met |
| setup_slack_ns | 25.512 | 27.024 | 25.5116 | met |
| hold_slack_ns | 0.382 | 0.0919 | 0.0918678 | met |

The per-corner slacks come from OpenSTA run by hand on that run's 6_final.odb and 6_final.spef, one corner at a time. The worst setup path is the recovery of a rising-edge counter flop after the release synchronizer in the ring's falling-edge clock (half a cycle), and the worst clk_m path, the error register's adder chain, arrives at 21 ns of 62.5 at the slow corner.

| Cells (placed, without fill) | Count | Area (µm²) |
|---|---|---|
| flops | 171 | 4,290 |
| logic gates | 389 | 3,390 |
| inverters | 118 | 443 |
| clock buffers and inverters | 40 | 795 |
| hold and repair buffers | 34 | 330 |
| tap cells | 313 | 392 |
| total | 1,065 | 9,639 |

The core is 22,778 µm² (35% utilization), the die 23,920 µm².

## Readout skew

The clock groups cut every path from a ring into clk_m, so the flow does not check that a ring's tap level and its counts reach their synchronizers together. The quadrant readout needs them to arrive well within a quadrant of each other. OpenSTA on the same run, with the tap timed from its own ring edge, gives these arrivals at the synchronizers' inputs after the ring edge that moves them:

| Signal | slow (ns) | fast (ns) |
|---|---|---|
| rising and falling counts | 1.22 to 1.75 | 0.41 to 0.56 |
| tap level (qd) | 0.35 to 0.39 | 0.11 to 0.13 |

The counts lag the tap by at most 1.4 ns at the slow corner and 0.45 ns at the fast one, so the quadrant boundaries that the logic sees move by that much. That is small beside the 29.7 ns by which the buffers themselves move them at ff_1v98_85c, and a sample taken where two edges meet is still off by one quadrant at most (failure note "The output buffers make the ring's quadrants uneven").
