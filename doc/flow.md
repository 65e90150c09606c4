# Logic flow

The control logic (rtl/, top phy_logic) is taken through the stock OpenROAD-flow-scripts flow of the kit's ihp-sg13g2 platform by `make -s flow`, which runs flow/flow.sh. The script synthesises the logic with flow/synth.tcl, runs the flow on that netlist from the floorplan to the final routed database in build/flow, counts the logic's size, then times the routed design at the slow and the fast corner, one corner loaded at a time, and prints the figures that signoff judges as `name = number`.

| file | job |
|---|---|
| flow/flow.sh | runs flow/synth.tcl, the flow, flow/counts.tcl, and flow/report.tcl once per corner, and prints the figures |
| flow/synth.tcl | Yosys synthesis to the typical Liberty, the netlist the flow starts from |
| flow/config.mk | the design's flow settings |
| flow/constraint.sdc | clocks, derate, port budgets and the named crossings |
| flow/counts.tcl | flip-flops and cells out of synthesis, instances after the clock tree |
| flow/report.tcl | sign-off timing of the routed design at one corner, the routing checks, the crossing check and the derate check |
| flow/checks.tcl | the procedures that make the figures, shared with their tests |
| flow/make_tracks.tcl, flow/fastroute.tcl | routing tracks on the cells' grid and the global router's layer adjustment |

## Synthesis

The flow's own synthesis step only copies the netlist that flow/synth.tcl wrote (SYNTH_NETLIST_FILES). synth.tcl follows the platform's synthesis script (the same read_slang arguments, generic synthesis, register names taken from their wires, the platform's latch map, dont-use cells and tie cells, flat netlist) with two differences. Every module is kept apart until it is mapped and is flattened after, and ABC maps with its default script rather than the platform's area script. That is the method the logic's budgets are counted with (doc/logic.md). flow.sh reads the Liberty, the latch map, the dont-use list and the tie cells from the platform (`make print-VAR`), so they cannot drift from what the rest of the flow uses.

On the RTL of commit c1ea7ce, before eye_train's band pairing (Yosys 0.69, scratch runs of 2026-12-21; synth.tcl gives 11,675 cells on the RTL with it, 2026-12-21 16:50):

| mapping | cells | of them buffers | flip-flops | area, µm² |
|---|---|---|---|---|
| platform's script (ABC area script, flat) | 17,236 | 1,477 | 2,444 | 249,394 |
| ABC's default script, flat | 12,446 | 0 | 2,444 | 227,517 |
| ABC's default script, module by module (synth.tcl) | 11,553 | 0 | 2,452 | 228,788 |

The area script builds most enabled flip-flops' multiplexers from a NAND and an O21AI and then buffers the netlist, which the floorplan removes again. The eight extra flip-flops of the last row are constant registers that only a flat netlist merges across module boundaries.

## Threads and priority

signoff starts a command bench with OMP_NUM_THREADS=1. GNU nproc honours that variable, and the platform takes NUM_CORES from nproc, so under signoff openroad would run with `-threads 1`. flow.sh therefore passes NUM_CORES itself, from `nproc --all` unless NUM_CORES is already set in the environment, and runs the flow at nice 19 so that the router takes only the cores the simulations leave idle. On the 8-core host with OMP_NUM_THREADS=1 set, the platform's own default is NUM_CORES = 1, and with NUM_CORES from `nproc --all` its OPENROAD_ARGS carry `-threads 8` (`make print-NUM_CORES`, `make print-OPENROAD_ARGS`).

## Settings

| setting | value | reason |
|---|---|---|
| SYNTH_NETLIST_FILES | build/flow/synth/phy_logic.v | flow/synth.tcl's netlist (above) |
| REMOVE_ABC_BUFFERS | 1 | the floorplan makes no timing repair of its own; the netlist holds no buffers to remove |
| CORE_UTILIZATION | 42 | the core is sized from the synthesised area, with the platform's margin for the rings; no DIE_AREA or CORE_AREA |
| GPL_ROUTABILITY_DRIVEN | 1 | the platform's default |
| GPL_TIMING_DRIVEN | 0 | kept off as in the earlier attempts, because 100 MHz leaves setup slack; its run time was not measured on its own |
| CORNERS | slow fast | repair at both corners at once |
| SETUP_SLACK_MARGIN | 0.05 ns | setup is repaired a little past zero |
| HOLD_SLACK_MARGIN | 0.02 ns | see below |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 µm | Liberty's fan-out limit of 8 binds the clock tree |
| MAKE_TRACKS, FASTROUTE_TCL | flow/ | tracks on the cells' grid and a layer adjustment of 0.3 |
| DETAILED_ROUTE_ARGS | not set | the stock arguments, so the detailed router finds its own pin access |
| SKIP_INCREMENTAL_REPAIR | not set | the repair after global routing runs |
| FILL_CELLS, USE_FILL, PWR_NETS_VOLTAGES, SKIP_REPORT_METRICS | fillers without decaps, no metal fill, no IR-drop analysis, no metrics | none of them feeds a figure |

The stock detailed-route script repairs antennas by inserting diodes and then routes again with the same DETAILED_ROUTE_ARGS. With `-no_pin_access` in them, that second route aborted on an assertion in GuideProcessor::coverPins, most likely because the new diodes had no pin access, so DETAILED_ROUTE_ARGS is left unset.

A hold margin of 0.05 ns costs one buffer for nearly every enabled register. The platform's ABC script mapped each enable to a NAND and O21AI loop from the flip-flop's own Q to its D, 0.165 ns at fast, against the SDC's 0.15 ns of clock uncertainty. In rd_fifo (below) such a loop has +0.037 ns of hold slack at fast after the clock tree, with the platform's wire estimates and the derate. On the same placement, the clock-tree step inserted 1,310 hold buffers with a margin of 0.05 ns and 9 with 0.02 ns.

With the platform's own clustering (no CTS_CLUSTER_SIZE or CTS_BUF_DISTANCE), run 1 below had 72 leaf buffers with a fan-out of 13 to 20 and both roots with 16, each against Liberty's limit of 8. Run 2, with the settings above, had none over the limit.

## Clocks and crossings

| clock | port | period | source |
|---|---|---|---|
| core | clk | 10 ns | the die's core clock |
| rdclk | rdclk | 10 ns | the deserialisers' word clock, from the read strobe |
| ck200 | clk200 | 5 ns | returned by ser8, from the same source as core at an unknown phase |

No exception groups the three clocks. Instead every path between two of them must end at one of the crossings below, each held to 5 ns of data path with no clock latency and with no hold check, or start at held data: rd_fifo's ring slots, which the core reads through a multiplexer straight into its own registers 20 to 30 ns after they were written, are held to 10 ns into the core clock. report.tcl cuts the named crossings and then looks for any path left between two clocks, and if it finds one the flow fails. A pattern that matches no cell stops the flow where OpenROAD first reads the SDC (1_synth), with a message that names the crossing and the pattern. The list follows the RTL's register names and must be updated whenever they change.

| from | to | end points | scheme |
|---|---|---|---|
| rdclk | core | u_fifo.run_meta, u_fifo.wgray_meta | two-flop synchronisers of the writer's run flag and Gray pointer |
| rdclk (cells u_fifo.ring) | core | any core register | held data, 10 ns |
| core | rdclk | u_fifo.release_meta, u_fifo.write_run | the writer's reset (fifo_run), released on rdclk |
| core | rdclk | u_fifo.ring | the ring's reset (rrst_n), released before the writer can run |
| core | ck200 | u_ser.wgray_meta | two-flop synchroniser |
| core | ck200 | u_ser.lines_held | ring slots, read 15 to 30 ns after they were written |
| rst_n, dll_lock | all | reset synchronisers, u_seq.lock_sync | asynchronous inputs |

## Ports

| ports | clock | input or output delay |
|---|---|---|
| reg_addr, reg_wdata, reg_we | core | 2.0 ns |
| reg_rdata and the other core outputs | core | 2.0 ns |
| rdq | rdclk | 5.493 ns max, 4.132 ns min |
| wr_word | ck200 | 1.5 ns |

The core budgets are set against the ideal clock. rdq's window comes from the deser8 bench (doc/notes/deser8-design.md, schematic, runs of 2026-12-19): q changes 4.757 ns (ss) to 4.868 ns (ff) after rdclk rises, and the deser8 on the opposite sampling clock changes its q 0.625 ns earlier or later against the same rdclk, so the window is 4.757 − 0.625 to 4.868 + 0.625 ns.

## Corners and derate

The flow repairs at both corners at once (CORNERS = slow fast), with the platform's Liberty at 1.08 V and 125 °C (slow) and 1.32 V and −40 °C (fast). The SDC applies an on-chip-variation derate of 5 % (late delays ×1.05, early ×0.95) to cells and wires, so the flow repairs with it in place. report.tcl reads the routed database with the wiring that OpenRCX extracted, loads one corner's Liberty, and reports the worst setup and hold slack. It prints derate_pct as measured, not as set: the arrival time of the worst path from a register with the derate, against the same path (same launching clock pin and end point) with the derate removed, the smaller of the late and early figure. Comparing with whichever path is worst without the derate gave 2.99 % early on the whole logic, because the worst hold path changed.

## Figures

| figure | source |
|---|---|
| drc_violations | the detailed router's violation count after its last iteration (from its log), plus the antenna violations that check_antennas finds in the final database |
| setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns | worst slack of the routed design with extracted wiring, one corner loaded |
| derate_pct | the derate measured as above |
| synth_flip_flops | edge-triggered cells (by the typical Liberty) in the flow's netlist 1_2_yosys.v, a copy of synth.tcl's |
| synth_cells | leaf cells in 1_2_yosys.v, mapped to the typical Liberty |
| cts_instances | instances in 4_cts.odb, after the clock tree and its hold repair |

A missing database, netlist, log, Liberty or count stops the script with an error, and so does any figure that is not printed exactly once as a number. The logic's budgets are 2,500 flip-flops, 12,000 mapped cells and 18,000 instances after the clock tree, judged by the project rows logic_flip_flops, logic_cells and logic_instances of signoff/solidstrobe.toml.

The procedures that make the figures are in flow/checks.tcl, with known-answer tests in tests/test_flow_checks.py:
- derate on a two-clock netlist in OpenSTA: 5 % reads 5.00 and 10 % reads 10.00, no derate 0, a swapped one −5, a late derate alone leaves early at 0, and a derate that changes which path is worst is measured on one path (83.6 %, where comparing two paths gives 220 %);
- crossings: an unnamed crossing is found, and so is one named the wrong way; held data named by its launching cells cuts its path, and held data named by other cells or into the wrong clock does not;
- routing violations: the last of several counts is taken, and a missing log or count fails;
- counts on two netlists in both roles: tests/cases/flow_counts.v (five flip-flops, one of them in a submodule and one a scan flip-flop, beside a latch, a delay cell and a tie cell, eleven leaf cells) and tests/cases/flow_tiny.v (four and six); a missing or garbled netlist or database and a netlist with no cells fail;
- flow.sh's figures: each printed once, and a missing corner or count, a figure printed twice or a garbled one fails.
- synthesis: a two-module case maps to five flip-flops of the kit, flat, with the registers named after their wires and no dont-use cell; a missing Liberty or an empty rtl/ fails with no netlist written.

## Results

### dll_arm tied low, routed in CI

The flow bench of the `.ci/run` of 73f35c4 (2026-12-23 from 03:10, 65.7 minutes beside the three lanes and the start bench) took the logic with phy_seq's arm register removed and dll_arm tied low in phy_logic. Every figure meets its row. Effective utilisation was 42 %, and the last global route found 0 antenna violations.

| figure | value |
|---|---|
| drc_violations | 0 |
| setup_slack_slow_ns | 0.562 |
| hold_slack_slow_ns | 0.264 |
| setup_slack_fast_ns | 2.862 |
| hold_slack_fast_ns | 0.022 |
| derate_pct | 5.00 |
| synth_flip_flops | 2451 |
| synth_cells | 11762 |
| cts_instances | 14919 |

### eye_train with its band pairing, routed in CI

The flow bench of the `.ci/run` of 76a85bf (2026-12-21 from 18:38, 42 minutes beside the three lanes) took the logic with eye_train's band pairing (doc/notes/eye_train-wide-range.md) through the same script. Every figure meets its row.

| figure | value |
|---|---|
| drc_violations | 0 |
| setup_slack_slow_ns | 0.501 |
| hold_slack_slow_ns | 0.277 |
| setup_slack_fast_ns | 2.876 |
| hold_slack_fast_ns | 0.027 |
| derate_pct | 5.00 |
| synth_flip_flops | 2452 |
| synth_cells | 11675 |
| cts_instances | 14863 |

### The rebuilt logic from synth.tcl's netlist, routed

The whole logic went through `flow/flow.sh` in a scratch copy of the tree with NUM_CORES=6, on 2026-12-21 from 10:53 (run D in doc/notes/flow-run-time.md, 24 minutes and 90 CPU minutes beside other jobs). The flow bench of the `.ci/run` of c1ea7ce printed the same figures to the digit (58.4 minutes beside the lanes and other jobs, doc/notes/ci-time.md). The figures are from the routed layout with OpenRCX-extracted wiring.

| figure | value |
|---|---|
| drc_violations | 0 |
| setup_slack_slow_ns | 0.465 |
| hold_slack_slow_ns | 0.263 |
| setup_slack_fast_ns | 2.843 |
| hold_slack_fast_ns | 0.019 |
| derate_pct | 5.00 |
| synth_flip_flops | 2452 |
| synth_cells | 11553 |
| cts_instances | 14646 |
| paths between clocks outside the named crossings | none |

Every figure meets its row, and the three size figures are inside the budgets of 2,500, 12,000 and 18,000. Of the 14,646 instances, 2,573 are buffers (386 of them in the clock tree) and 256 are hold delay cells. Detailed routing went 5,656, 2,455, 2,362, 94, then 1 for nine iterations, and 0. 4 diodes were inserted on 4 antenna violations, and the second route went 35, 8, 2 and 0.

### The rebuilt logic with the platform's synthesis, routed

The whole logic went through `flow/flow.sh` in a scratch copy of the tree with OMP_NUM_THREADS=1 and NUM_CORES=6, on 2026-12-21 from 07:13 (run C in doc/notes/flow-run-time.md), beside other jobs, and again as the flow bench of the `.ci/run` of ec1a6c5 on a clean clone, on eight threads beside the lanes (27.8 minutes). Both printed the figures below, from the routed layout with OpenRCX-extracted wiring.

| figure | value |
|---|---|
| drc_violations | 0 |
| setup_slack_slow_ns | 0.430 |
| hold_slack_slow_ns | 0.248 |
| setup_slack_fast_ns | 2.879 |
| hold_slack_fast_ns | 0.013 |
| derate_pct | 5.00 |
| synth_flip_flops | 2444 |
| synth_cells | 17006 |
| cts_instances | 18722 |
| paths between clocks outside the named crossings | none |

The worst hold path at fast is a short register-to-register path of two gates in phy_seq (state to train_start), against 0.15 ns of clock uncertainty and 0.07 ns of clock skew. The hold repair works to its 0.02 ns margin on estimated wiring, and the routed figure was +0.013 to +0.019 ns in all four runs of the whole logic. The worst setup path at slow runs from ser16to8's read pointer through chains of fan-out buffers to the held byte (lines_held), 4.65 ns against the 5 ns clk200 period. Detailed routing took five iterations (8,123, 3,952, 3,746, 154 and 0 violations), then 3 diodes on 2 antenna violations and a second route of three short iterations to 0. synth_cells and cts_instances were over the budgets of 12,000 and 18,000, which led to synth.tcl.

### rd_fifo alone, routed

The flow was proved from synthesis to both report.tcl corners on rtl/rd_fifo.sv alone (WIDTH 144, DEPTH 8), with a scratch copy of flow/ in which config.mk names rd_fifo and the SDC names its two clocks (core on rclk, rdclk on wclk), its ports and its crossings with the same budgets. The copy also set SKIP_ANTENNA_REPAIR = 1, so that antennas were left to the repair after detailed routing and the second detailed route ran. The run was `flow/flow.sh` with OMP_NUM_THREADS=1 and NUM_CORES=3 on 2026-12-21 from 05:43 (run 2 in doc/notes/flow-run-time.md), on the settings of this commit. The figures are from the routed layout with OpenRCX-extracted wiring.

| figure | run 1 | run 2 |
|---|---|---|
| clock tree, hold margin | platform's clustering, 0.05 ns | this commit's, 0.02 ns |
| drc_violations | 0 | 0 |
| setup_slack_slow_ns | 0.778 | 0.791 |
| hold_slack_slow_ns | 0.352 | 0.275 |
| setup_slack_fast_ns | 3.112 | 3.229 |
| hold_slack_fast_ns | 0.057 | 0.029 |
| derate_pct | 5.00 | 5.00 |
| synth_flip_flops | 1339 | 1339 |
| synth_cells | 7038 | 7038 |
| cts_instances | 10346 | 9266 |
| paths between clocks outside the named crossings | none | none |

Run 1's counts were made afterwards by counts.tcl on its build, because its copy of the script predates them. synth_cells agrees with Yosys's own statistics (synth_stat.txt), and synth_flip_flops with its count of sg13g2_dfrbpq_1. The worst setup path at slow is the crossing from the written flags to rdata, and both routes ended with zero violations and no antenna violations left. Run 2 took 10.8 minutes of wall time and 27.4 CPU minutes, 8.7 minutes of it in detailed routing (doc/notes/flow-run-time.md).

### The first logic

The first logic (about 55,000 instances) never finished the flow (doc/notes/flow-run-time.md). Its attempt 3 (`flow/flow.sh`, 2026-12-20 from 22:40) reached detailed routing. On its global-routing database, with wiring estimated from placement (not extracted) and the SDC's derate, the same timing procedure as report.tcl gave:

| figure | slow | fast |
|---|---|---|
| worst setup slack | −0.335 ns | +2.708 ns |
| worst hold slack | +0.316 ns | +0.044 ns |
| derate in effect, late / early | 5.00 / 5.00 % | 5.00 / 5.00 % |
| paths between clocks outside the named crossings | none | none |

The one failing path group at the slow corner was the register read, from a register such as force_codes through the 8-bit address decode and read multiplexer to reg_rdata, 6.5 ns of logic after a core clock tree of 1.69 ns against an output budget of 2 ns at the port. Global routing used 50 % of Metal2 and 42 % of Metal3 with no overflow, 2.78 m of wire.
