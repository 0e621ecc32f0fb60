# The counter through the OpenROAD flow

The counter goes through the kit's stock OpenROAD flow scripts (ORFS at `$FLOW_HOME`, platform ihp-sg13g2) by one short script, `flow/run.sh`. The script runs ORFS up to its final report in the run folder, so the routed database `6_final.odb` and the SPEF that the flow extracts with its own RC rules are all that we read afterwards. It then opens the routed block once for each Liberty corner, with only that corner's Liberty loaded, reads the committed SDC on the built tree and writes the setup, hold and design-rule reports. `braidmon/flow.py` reads those reports and the router's DRC report, and prints the five figures of the bench `flow`. Every step that fails stops the script with a non-zero exit, and a report that is missing or cannot be read stops the extractor.

`make flow` runs the same script into build/flow, and `signoff sim signoff/braidmon.toml flow --corner tt -j 1` runs it as the bench.

## Set-up

`flow/config.mk` is the ORFS design configuration. The RTL is read through read_slang (`SYNTH_HDL_FRONTEND = slang`), as in the project's own synthesis, because the default Verilog frontend does not take the enum and always_ff. The Liberty files come from the PDK (revision 0.1.4) rather than the platform's older copies, so the flow times the same cells as the project's synthesis and the power step.

| Setting | Value | Why |
|---|---|---|
| CORNERS | slow fast | the flow repairs both corners, not only the typical one |
| SLOW_LIB_FILES, FAST_LIB_FILES | slow_1p08V_125C, fast_1p32V_m40C | the corners that are signed off |
| CORE_UTILIZATION, PLACE_DENSITY | 35 %, 0.60 | room for the hold buffers, and a clean route |
| MAKE_TRACKS | `flow/tracks.tcl`, 0.48 um in x and 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | `flow/fastroute.tcl`, layer adjustment 0.3 on Metal2 to Metal5 | the capacity that goes with those tracks (the platform's script sets 0.05) |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the Liberty fanout limit of 8 binds the tree too |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, `flow/post_cts.tcl` | the repair after the tree must see port budgets taken from the tree |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns | some room over the flow's own slack |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |

The post-tree hook sets `::clock_tree_built`, sources the SDC again (its path is passed as `BRAIDMON_SDC` because ORFS unsets `SDC_FILE` by then), repairs timing and legalises the placement. Before the repair it marks the nets between the two flops of each synchroniser as dont_touch, so no hold buffer is placed there. The hook stops the flow if it does not find exactly seven such nets.

## Constraints

The SDC is `flow/braidmon_counter.sdc`. It is read by the flow and again by the timing of the routed block.

| Constraint | Value | Reason |
|---|---|---|
| clk_ref | 10 ns | the 100 MHz reference |
| ctr_clk | 4 ns | the prescaler output stays under 250 MHz at the fast corner, so 4 ns bounds every corner |
| clock groups | clk_ref and ctr_clk asynchronous | the two clocks have no phase relation |
| uncertainty | 0.2 ns setup, 0.05 ns hold | |
| drivers | sg13g2_buf_2 on clk_ref, rst_n, start and wsel, sg13g2_buf_1 on ctr_clk | ctr_clk reaches the counter through a buf_1 in the macro bench |
| loads | 10 fF on every output, 25 fF on ring_en | ring_en drives the ring's enable buffer and its route |
| inputs | rst_n, start, wsel at 0 to 2 ns after clk_ref | they come from logic clocked by the same reference |
| outputs | 0 to 2 ns after clk_ref | code, done, overflow and stall are read by logic on the reference, ring_en goes to the ring beside the counter |
| derate | 0.95 early, 1.05 late | the 5 % derate of the specification |
| max fanout | 8 | the Liberty's limit |

The port budgets count from the mean clock arrival at the registers (`at_mean_arrival` from signoff's `sdc.tcl`), so before the tree they refer to the ideal clock and after it to a register near the mean latency. This is why the SDC is sourced again after the tree.

Every crossing between the two clocks lands on the first flop of a two-flop synchroniser (clear_pipe and window_pipe into ctr_clk, clear_back_pipe and window_back_pipe back into clk_ref), with one exception. code and overflow take count and count_over straight from the ctr_clk domain. They are captured only after the closed window has come back through window_back_pipe, so count has been still for at least a reference cycle by then, and the clock groups cut that path too. rst_n clears the ctr_clk flops directly. It is released while ctr_clk is stopped (ring_en is low in reset), so its recovery check against ctr_clk is left to the clock groups as well, and its check against clk_ref (reset_pipe) is timed.

## Results

The figures below come from `signoff sim signoff/braidmon.toml flow --corner tt -j 1`, which printed the line `flow run: ORFS at /opt/orfs/flow, OpenROAD 26Q2, Yosys 0.69+post, platform ihp-sg13g2, design braidmon_counter`. The installed ORFS carries no version or commit of its own, so the run is named by its tools.

| Figure | Result | Limit | Worst endpoint |
|---|---|---|---|
| route_violations | 0 | at most 0 | |
| setup_slack_slow_ns | 1.928 | at least 0 | count[7] D, ctr_clk |
| hold_slack_slow_ns | 0.223 | at least 0 | window_pipe[1] D, ctr_clk |
| setup_slack_fast_ns | 3.026 | at least 0 | count[7] D, ctr_clk |
| hold_slack_fast_ns | 0.065 | at least 0 | window_pipe[1] D, ctr_clk |

Yosys gave 241 cells (4610 um2), and the flow added 4 hold buffers after the tree, on start, wsel, rst_n and start_pipe[1]. The die is 150 um by 150 um and the cells fill 40 % of the core. The router reached zero violations at its fourth iteration, and the antenna check found none. check_setup and the slew, capacitance and fanout checks report nothing at either corner. The six CTS dummy loads are the only drivers without parasitics in the SPEF, as they drive no net.

The bench took 99 s of user and 11 s of system CPU time (1 min 50 s wall time) on one thread, of which detailed routing took 51 s and global routing 15 s.

## The counter's share of the supply current

Under d_cosim the counter draws nothing in ngspice, so the macro bench's supply current holds only the transistors. The co-simulation wrapper `rtl/braidmon_counter_cosim.sv` now dumps the counter's signals into `counter.vcd` in the run folder, and the macro post (`braidmon/macro.py` through `braidmon/power.py`) adds the counter's share. It cuts the VCD to the same window as the supply current (130 to 300 ns), runs OpenSTA's report_power on the counter synthesised by `make synth` with that activity, and divides the power by the corner's supply. It uses the Liberty nearest the corner's supply (typical for tt, slow for ss_hot and ss_cold, fast for ff_cold) and says which in a note. A missing netlist, VCD or power report, or a VCD that does not cover the window, fails the post.

At tt the macro bench (`signoff sim signoff/braidmon.toml macro --corner tt -j 1`) gave these figures.

| Figure | Result |
|---|---|
| idd_ring_ma (transistors) | 2.276 |
| idd_counter_ma (report_power, typical Liberty) | 0.198 |
| idd_ma | 2.474, against at most 3 |

The run took 654 s of user CPU time (11 min 43 s wall time). The same code gave 22 and code_error 0.525 as before.

The estimate leaves out the counter's wires (the netlist is not placed) and its clock tree, and it gives the one-hot state register, which Yosys recodes, a propagated activity instead of the VCD's. 48 of the 58 register outputs and all 19 ports take their activity from the VCD.

## Failures met

**Flop clock power counted twice.** A single sg13g2_dfrbpq_1 clocked at 100 MHz with D low read 5.36 uW in report_power, where the Liberty's clock-pin energies for that state (10.8 fJ rising, 10.7 fJ falling) give 2.15 uW. The kit's flops carry an internal_power group without a `when` beside the conditional ones on CLK, D and RESET_B, and OpenSTA adds that group at full weight. The power step now loads a run-time copy of the Liberty in which such a group holds only for the states that no conditional group covers, and the single flop reads 2.17 uW. On the counter this halved the share (0.46 mA to 0.24 mA on the co-simulation smoke run).

**Clock activity taken from the SDC period.** OpenSTA gives a clock pin the activity of its clock, not the VCD's, so ctr_clk declared at 4 ns counted 250 MHz even where it was stopped. A window with the ring off read 0.16 mA instead of 0.085 mA. Each clock is now created with the mean period that the VCD shows in the window, and the single flop now reads twice the power with a 5 ns clock as with a 10 ns one.

**Register activity not annotated.** read_vcd annotates pins only, and the RTL's register names are nets in the netlist, so at first only the 19 ports took the VCD's activity and the rest was propagated (0.18 mW against 0.29 mW with the registers annotated). The window VCD now names every flop output as its instance's Q pin where the register's bits match the netlist's flops one for one.

**Hold buffers inside the synchronisers.** With a hold margin of 0.1 ns the post-tree repair put delay cells (sg13g2_dlygate4sd3_1, about 0.5 ns) between the two flops of seven synchronisers, where they eat settling time. Those paths had positive hold slack without them. The hook now makes these nets dont_touch, and their worst hold slack is 0.065 ns at the fast corner (window_pipe[1]), the bench's worst.

**Two clock groups after the tree.** Sourcing the SDC again in the post-tree hook left a second, identical asynchronous group in the written SDC. The group now has a name (unrelated), so the second reading replaces the first.

**ORFS stopped under an outer make -j.** `make -j3 bench-times` ran the flow bench, and ORFS stopped at once with "No rule to make target 2_1_floorplan.sdc". The ORFS Makefile makes that file as a side effect of the floorplan step, so it has no rule of its own and works only when make runs the steps in order. The inherited jobserver flags made the inner make parallel. `flow/run.sh` now calls ORFS with MAKEFLAGS, MFLAGS and MAKELEVEL unset, and the bench ran through in the same `make -j2 bench-times`.
