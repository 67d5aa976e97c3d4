# Logic flow

The logic's top, omelock_logic, goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts in $FLOW_HOME, platform ihp-sg13g2) from flow/run.sh, with the settings in flow/config.mk and the constraints in flow/omelock_logic.sdc. The sources are rtl/omelock_pkg.sv and then every other rtl/omelock_*.sv except the co-simulation wrapper, read by read_slang inside Yosys. The run goes to build/flow/, or to $FLOW_WORK when that is set.

`make logic` runs the Icarus bench first and then the script. The bench "flow" in signoff/omelock.toml runs the script alone and judges the rows logic_setup_slack, logic_hold_slack and logic_violations.

## Settings

| Setting | Value | Why |
|---|---|---|
| CORNERS | slow fast | the flow repairs both Liberty corners, slow (1.08 V, 125 C) and fast (1.32 V, -40 C), not the typical one alone |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.1 ns | repair aims past zero, to cover the step from the flow's estimates to the final extraction |
| SYNTH_ARGS | -noabc -booth | Yosys's generic ABC pass ran for over 7 minutes, and Booth multipliers need a fifth fewer cells |
| ABC_AREA | 1 | the speed script had not mapped the netlist after 8 minutes of CPU |
| REMOVE_ABC_BUFFERS | 1 | the area script's buffer chains are removed at once, not one move at a time |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, hold repair | after the clock tree, setup repair of 5 % of the endpoints took over four minutes for 0.2 ns, so only hold is repaired there |
| SKIP_INCREMENTAL_REPAIR | 1 | after global routing, setup repair spent over 12 minutes on the worst path alone |
| CORE_UTILIZATION, PLACE_DENSITY | 85 %, 0.60 | of the synthesised area, 57 % of which is removed buffers, so the core ends near 37 % |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the kit's Liberty limits fanout to 8, on the clock tree too |
| MAKE_TRACKS | 0.48 um in x, 0.42 um in y, Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3, Metal2 to Metal5 | global routing keeps 30 % of each layer free for the detailed router |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |
| OR_SEED | 7 | a repeatable detailed route |
| NUM_CORES | 2, or $NUM_CORES | CI runs the flow beside the loop bench's simulations |
| SKIP_REPORT_METRICS | 1 | the script times the block itself, and one CI run ran out of time in the report after global routing |

The script writes the track, routing-layer and post-CTS files into the run folder, so that no platform file is copied into the project. Synthesis runs with TMPDIR = /tmp, because ABC hangs under a long one.

## Constraints

| Port | Constraint |
|---|---|
| clk (FREF) | 8.0 ns period, 0.15 ns transition, uncertainty 0.2 ns for setup and 0.05 ns for hold |
| tdc_q | input delay 0.2 to 2.0 ns after the rising edge, caught on the falling edge |
| rst_n | input delay 0.2 to 1.0 ns |
| pd, addr, wdata, we and any other input | input delay 0.2 to 2.4 ns |
| every output | output delay 0.0 ns (hold) and 2.4 ns (setup), load 20 fF |

Every input is driven by sg13g2_buf_4. The derate is set_timing_derate -early 0.95 and -late 1.05 on cells and nets, in the SDC, which the flow carries through every step.

The vernier's flops settle within 2 ns of the FREF edge, and the logic takes the word on the falling edge, which leaves 2 ns to the sample flops. The reset comes from a synchroniser on FREF beside the block, and its release must reach the dither's falling-edge flops, whose reset is synchronous, within half a period, hence its shorter delay. The TDC sample flops have no reset. The register port and pd come from logic on FREF elsewhere in the chip. The bank codes drive switch gates in the DCO and must settle well before the next TDC edge, and the status and rdata go to FREF logic.

## Figures

The script then times the block in its own OpenROAD session, one corner at a time, since the flow's own report gives the worse corner only. After the whole flow it reads the final database, constraints and RCX extraction (6_final_corners.rpt), and after global routing the global route's wire estimates (5_1_grt_corners.rpt). The report holds setup and hold at slow and fast, typical power, and the cell area (fill left out) and count. omelock.flow reads that report and the flow's stage metrics and prints:

| Figure | Source |
|---|---|
| setup_slack_ns, hold_slack_ns | least of the slow and fast corners, each also printed by corner |
| placement_violations | detailedplace__design__violations of the detailed placement |
| drc_violations | detailedroute__route__drc_errors after detailed routing |
| antenna_violations | detailedroute__antenna__violating__nets after detailed routing |
| violations | the sum of the three |
| area_um2, cells | standard-cell area and count, from the script's own report |
| power_mw | total power at the typical Liberty corner (1.2 V, 25 C), OpenSTA's default activity |

A missing report or metric, a line it cannot read or a missing corner makes the bench exit with 1 and print no figure.

## In CI

The bench "flow" runs `flow/run.sh grt`, which stops after global routing, because this netlist takes about 29 minutes of wall time on two threads to get there and detailed routing would take CI well past its time. It prints setup_slack_ns from the script's own corner timing on the global route's wire estimates (the worse of slow and fast), the placement, global-route and antenna counts of that stage, the cell count and the area. Hold slack after global routing is printed as hold_slack_global_route_ns, not as the routed figure, and the routed violations are not printed, so the rows logic_hold_slack and logic_violations stay unmeasured in CI and are listed. `make logic` runs the whole flow (`flow/run.sh`), which has not been run to its end on this RTL.

## Results

The run below is `signoff sim signoff/omelock.toml flow --corner tt` on rtl/ with the TDC dither and the settings above, except that the repair after global routing still ran. It reached its 30-minute limit in that repair, after 30.0 minutes of wall time and 19.7 minutes of CPU (user), and so printed no figure. The figures are the flow's own stage metrics from that run's folder (OpenROAD estimates from placement, not an extraction). The same folder was then taken on from global routing by make with SKIP_INCREMENTAL_REPAIR = 1.

| Stage | Cells | Area (um^2) | Setup slack (ns) | Hold slack (ns) | Wall time (min) |
|---|---|---|---|---|---|
| synthesis | 51,960 after buffer removal | 576,624 | | | 2.5 |
| global placement | 76,009 | 774,351 | | | 6.2 |
| detailed placement | 76,014 | 774,388 | -15.00 | 0.13 | 4.1 with resizing |
| clock tree, before hold repair | 76,352 | 785,530 | -15.13 | -0.75 | 3.5 |
| clock tree, after hold repair | | | | 0.054 | |
| global routing, setup repair (signoff sim run) | | | -16.78 | | over 12, stopped |
| global routing, taken on without repair | 76,453 | | -17.05 | 0.049 | 11.0 |

Slacks are the worse of the slow and fast corners. The detailed placement had no violation, and global routing left no antenna violation after inserting 54 jumpers and 12 diodes. Detailed routing was stopped at 10 % of its first pass, after 12 minutes with no violation so far, so the routed slacks, the routing and antenna checks after it and the bench's own figures have not been produced. The setup miss is the loop filter's, as described in Flow: setup slack of the loop filter.

The stages up to global routing alone take about 29 minutes of wall time on two threads, so the bench cannot finish in 30 minutes with these 76,000 cells, whatever detailed routing takes.

The whole flow was then run once on the RTL of commit ce98899 (`NUM_CORES=4 flow/run.sh` in a scratch copy, folder flow-run-1) on a machine loaded to about 12 on 8 cores. doc/notes/flow-run-time.md gives each step's time. It reached global routing after 29.9 minutes of wall time, with 73,818 cells and 756,387 um^2, and no placement, global-route or antenna violation. Timed at that point on wire estimates, setup slack was -18.78 ns at slow and -5.59 ns at fast, and hold slack 0.298 ns and 0.082 ns. Detailed routing took 9.6 minutes for pin access and 44.6 minutes for its first pass, which left 17,315 violations, and the run was stopped 30 minutes into the second pass, with 11,314 left. The routed figures were therefore not produced.

## Open points

- Setup misses by about 15 ns at the slow corner. The fix is in the RTL, and the flow attempts are recorded.
- The bench has not finished within its CI time, now the plan's 15 minutes. The setup repair after global routing spent over 12 minutes on the worst path, which no repair can mend, so it is now skipped. That also skips the repair of slew and capacitance after global routing, and no hold repair follows the clock tree's.
- Routing, antenna and the routed figures have not been reached. The first detailed-routing pass alone takes about 45 minutes of wall time on this netlist, and its violations are mostly on Metal2.
- The run time follows the cell count, most of which is the 18 multipliers of the loop filter and the sequencer. Fewer or narrower multipliers in the RTL would shorten every stage.
