# Logic flow: run time

**Met in CI.** The first logic (about 55,000 instances) did not get through the flow in the time CI has, in three attempts. The rebuilt logic goes from synthesis to both sign-off corners in 19 to 25 minutes of wall time and 90 CPU minutes on six threads beside other jobs, with every flow figure met: 18,722 instances after the clock tree with the platform's synthesis (run C below), 14,646 with flow/synth.tcl's netlist (run D).

## The first logic

Runs of `flow/flow.sh` (or the same make command into a scratch folder) on 2026-12-20, on a host shared with other jobs. CPU is the user time of each step's log. A first run with ABC's speed script gave 92,306 cells out of synthesis, about 48,000 of them buffers, and was stopped there. All three attempts have eye_train's checkers on COUNT = 1.

| | attempt 1 | attempt 2 | attempt 3 |
|---|---|---|---|
| synthesis | ABC area script, 86,530 cells; the floorplan removes ABC's 43,101 buffers | as 1 | as 1, on the RTL with phy_seq's abort |
| floorplan | 40 % of synthesis area, die 1623 µm, 27 % in cells | 60 %, die 1332 µm, 38 % after placement, 47 % after hold repair | die 1140 µm, 52 % after placement |
| placement | timing- and routability-driven, 6.7 min, 11.5 CPU min | wire length only, 4.7 min, 7.7 CPU min | wire length only, 3.5 min, 6.6 CPU min |
| clock tree and hold repair | 4.8 min, 6.3 CPU min | 7.5 min, 6.0 CPU min | 4.9 min, 4.0 CPU min |
| global routing | 12.2 min, 31.9 CPU min, of which pin access 8.0 min | 11.0 min, 39.6 CPU min, of which pin access 6.0 min | 11.0 min, 30.0 CPU min, of which pin access 8.5 min; wire 2.78 m, Metal2 50 % and Metal3 42 % used |
| detailed routing | pin access again 4.9 min (24.7 CPU min), then iteration 0 at 30 % with 2,688 violations; stopped | pin access taken from global routing (-no_pin_access); iteration 0 23 min and 1 h 46 CPU min, 19,544 violations; iteration 1 at 70 % after 21 min, 14,420 violations; stopped | still in iteration 0 when stopped |

Detailed routing cost 60 to 120 ms of CPU per instance for each full iteration. A later run of the same logic with eight threads on an idle machine needed 45.5 minutes and five iterations (20,559, 10,559, 9,726, 205, 0 violations), and its second route after the antenna repair then aborted on an assertion in GuideProcessor::coverPins, because DETAILED_ROUTE_ARGS carried -no_pin_access into it.

The kit's gcd design was run beside the attempts as a yardstick (398 instances). Pin access took 26 CPU s with the project's tracks (flow/make_tracks.tcl) and 154 CPU s with the platform's, so the tracks are kept.

## rd_fifo alone

We ran `flow/flow.sh` on rtl/rd_fifo.sv alone (WIDTH 144, DEPTH 8: 1,339 flip-flops) in a scratch copy of the project, with OMP_NUM_THREADS=1 and NUM_CORES=3 in the environment, on 2026-12-21. The scratch config.mk differs from flow/config.mk only in the design name and in SKIP_ANTENNA_REPAIR = 1, which leaves antennas to the repair after detailed routing so that the second detailed route runs. Its SDC has the two clocks, the same port budgets and uncertainty, the 5 % derate and rd_fifo's crossings. Every step's log reports "Using 3 thread(s)" (ORD-0030). Samples of ps and /proc every 15 s showed each openroad with `-threads 3` at nice 19 and OMP_NUM_THREADS=1 in its environment, at up to 288 % CPU in routing.

| | run 1 (05:26) | run 2 (05:43) |
|---|---|---|
| clock tree | platform's clustering | CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100 |
| hold margin | 0.05 ns | 0.02 ns |
| clock buffers, dummy loads | 139, 67 | 296, 133 |
| hold buffers | 1,312 | 9 |
| instances after the clock tree | 10,346 | 9,266 |
| design area after detailed routing | 152,609 µm², 56 % | 139,092 µm², 51 % |
| buffers over the fan-out limit of 8 | 74 in the tree (leaves 13 to 20, roots 16) and one other | none |
| whole script, wall / CPU | 14.7 min / 36.2 CPU min | 10.8 min / 27.4 CPU min |

Run 2 is on this commit's settings. Its steps (wall and user CPU from each step's log):

| step | wall | CPU | notes |
|---|---|---|---|
| synthesis | 4.5 s | 4.0 s | 7,038 cells, 562 of them ABC's buffers |
| floorplan | 3.6 s | 3.5 s | 42 % utilisation from the synthesised area, die 557 × 557 µm; 562 buffers removed |
| placement | 16.8 s | 26.7 s | routability-driven, 43 % in cells, no routing overflow |
| clock tree and hold repair | 6.8 s | 8.3 s | |
| global routing | 35.2 s | 92.2 s | pin access 28 s; incremental repair took the worst setup from −0.206 to +0.097 ns (one resize); 0.40 m of wire |
| detailed routing | 8 min 42 s | 24.0 min | first route 6 min 33 s (18.2 CPU min), antenna repair, second route 56 s (2.5 CPU min) |
| fill and final report | 12.9 s | 13.2 s | OpenRCX extraction |
| counts.tcl | 0.7 s | 0.5 s | measured again by hand on the same build |
| report.tcl, slow / fast | 11.4 s / 2.9 s | 11.2 s / 2.7 s | measured again by hand on the same build |

Violations after each iteration of the detailed router:

| route | iteration 0 | 1 | 2 | 3 | 4 |
|---|---|---|---|---|---|
| first, run 2 | 2,545 (5.7 CPU min) | 1,015 (5.2) | 749 (5.4) | 19 (1.8) | 0 |
| after 12 diodes on 6 antenna violations, run 2 | 153 (1.1) | 11 (1.2) | 6 | 0 | |
| first, run 1 | 2,803 (7.3) | 694 (5.9) | 673 (7.5) | 39 (1.9) | 0 |
| after 12 diodes on 6 antenna violations, run 1 | 177 (1.5) | 21 (1.5) | 28 | 0 | |

Both pin-access searches ran, in 28 s and 29 s of wall time (1.4 CPU min each). The second route found its own access to the new diodes and finished.

The figures of both runs are in doc/flow.md.

## The rebuilt logic

Four runs of `flow/flow.sh` on the whole rebuilt logic, each in a scratch copy of the tree with OMP_NUM_THREADS=1, on 2026-12-21 beside other jobs (Icarus and ngspice runs, and each other). Wall and user CPU are summed over the steps' logs.

| | trial (06:10) | A (06:40) | B (06:40) | C (07:13) |
|---|---|---|---|---|
| RTL | before offset_cal's one-bit vote | before the held byte and the ring resets | as A | this commit |
| settings | this commit's, NUM_CORES 5 | NUM_CORES 4 | as A, SKIP_REPAIR_TIE_FANOUT = 1 | this commit's, NUM_CORES 6 |
| synth_flip_flops / synth_cells | 2,409 / 17,369 | 2,383 / 16,903 | 2,383 / 16,903 | 2,444 / 17,006 |
| cts_instances | 20,029 (1,092 tie cells) | 19,506 (1,092 tie cells) | 18,426 | 18,722 |
| detailed routing, violations by iteration | 7,248, 3,384, 3,349, 76, 1, 0 | 7,369, 3,561, ..., 0 | 7,650, 3,536, ..., 0 | 8,123, 3,952, 3,746, 154, 0 |
| detailed routing, wall / CPU | 20.1 min / 81 CPU min | 19.3 min / 61 CPU min | 21.9 min / 68 CPU min | 16.0 min / 80 CPU min |
| whole flow, wall / CPU | about 27 min | 25.0 min / 72.8 CPU min | 28.9 min / 81.5 CPU min | 19.2 min / 89.8 CPU min |
| setup slack slow / fast, ns | +0.150 / +2.862 | +0.121 / +2.836 | −0.004 / +2.792 | +0.430 / +2.879 |
| hold slack slow / fast, ns | +0.252 / +0.016 | +0.259 / +0.019 | +0.247 / +0.017 | +0.248 / +0.013 |
| derate_pct | 2.99, then 5.00 with the same-path measurement | 5.00 | 5.00 | 5.00 |
| drc_violations | 0 | 0 | 0 | 0 |

The trial's derate was measured on two different paths and was fixed (doc/notes/flow-derate-path.md). A and B put ser16to8's byte select and DBI into one clk200 cycle, which B missed by 4 ps (doc/notes/ser16to8-dbi-timing.md). B's single tie cell on 1,088 reset pins was not kept, and the rings take a reset instead (doc/notes/ring-tie-cells.md).

Run C's steps:

| step | wall | CPU |
|---|---|---|
| synthesis | 15.4 s | 15.3 s |
| floorplan | 1.6 s | 2.7 s |
| placement (global, resize, detailed) | 28.1 s | 63.9 s |
| clock tree and hold repair | 29.6 s | 71.9 s |
| global routing with antenna repair and incremental repair | 1 min 27 s | 6.2 CPU min |
| detailed routing, both routes | 16 min 0 s | 80.1 CPU min |
| final report and extraction | 17.2 s | 20.3 s |

Detailed routing is nine tenths of the CPU, and its first three iterations cost 19 to 22 CPU minutes each: about 65 ms of CPU per instance and iteration, as on the first logic. In CI the flow runs at nice 19 beside the simulations, so it gets the cores they leave, and its wall time there is not yet measured.

## Instances after the clock tree

Two more runs up to the clock tree (OpenROAD-flow-scripts' 4_cts.odb target, four threads, 2026-12-21 08:33), against run C's 18,722 instances:

| change | instances | cells out of synthesis |
|---|---|---|
| CORE_UTILIZATION 45 instead of 42 | 18,723 | 17,006 |
| ser16to8's held byte loaded every clk200 cycle, without an enable | 18,584 | 16,890 |

Neither reaches the budget of 18,000, and neither was kept. In run C's database about 2,300 of the instances are fan-out buffers from the resizer: about 400 on the core reset, which reaches 2,290 reset pins, about 200 on rd_fifo's four slot write enables (144 loads each) and about 130 on three of ser16to8's (128 loads each), mostly as chains of sg13g2_buf_1. Registered write enables replicated per group of slot bits would only trade buffers for flip-flops, one for one at a fan-out of 8, so they were not tried.

Most of the gap was the synthesis. The platform's ABC area script maps the same RTL to 17,006 cells where ABC's default script, module by module, gives 11,553 with 8 % less area (doc/flow.md). Run D takes that netlist through the same flow:

| | C | D |
|---|---|---|
| synthesis | platform's script | flow/synth.tcl |
| synth_flip_flops / synth_cells | 2,444 / 17,006 | 2,452 / 11,553 |
| cts_instances | 18,722 | 14,646 (2,573 buffers, 386 of them in the clock tree, 256 hold delay cells) |
| detailed routing, violations by iteration | 8,123, 3,952, 3,746, 154, 0 | 5,656, 2,455, 2,362, 94, then 1 for nine iterations, 0; after 4 diodes 35, 8, 2, 0 |
| setup slack slow / fast, ns | +0.430 / +2.879 | +0.465 / +2.843 |
| hold slack slow / fast, ns | +0.248 / +0.013 | +0.263 / +0.019 |
| derate_pct, drc_violations | 5.00, 0 | 5.00, 0 |

Run D is `flow/flow.sh` in a scratch copy of the tree of this commit with NUM_CORES=6, on 2026-12-21 from 10:53, beside ngspice runs of other work. Its steps:

| step | wall | CPU |
|---|---|---|
| synthesis (flow/synth.tcl, then the flow's copy) | 22.1 s | 11.7 s |
| floorplan | 4.0 s | 4.7 s |
| placement (global, resize, detailed) | 36.1 s | 98.7 s |
| clock tree and hold repair | 23.1 s | 45.1 s |
| global routing with antenna repair and incremental repair | 1 min 32 s | 6.6 CPU min |
| detailed routing, both routes | 19 min 46 s | 79.7 CPU min |
| final report and extraction | 21.3 s | 23.4 s |
| whole flow.sh | 24 min 9 s | 90.3 CPU min (user) |

The smaller core (the area without ABC's buffers at the same 42 %) made the first route longer: its one last violation took nine iterations to clear.

## CI

The flow bench is listed first in signoff/solidstrobe.toml, and its limit is 75 minutes, set from the runs above with room for the cores that CI's simulations hold. In the `.ci/run` of ec1a6c5 on a clean clone (8 cores) it started ten minutes in, once a bench slot was free, and took 27.8 minutes of wall time on eight threads at nice 19 beside the three lanes, with the same figures as run C (doc/notes/ci-time.md). In the `.ci/run` of c1ea7ce, with the netlist of flow/synth.tcl, it started 22 minutes in and took 58.4 minutes on a host that other jobs shared, with the same figures as run D. The limit stays at 75 minutes; that run is the slowest measured.
