# Logic flow: run time

**Open.** The first logic (about 55,000 instances) did not get through the flow in the time CI has, in three attempts. With the settings of doc/flow.md, rd_fifo alone (9,266 instances after the clock tree) goes from synthesis to both sign-off corners in 10.8 minutes on three threads, with every flow figure met. The rebuilt logic, at most 18,000 instances after the tree, has not been run yet.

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

## What the whole logic should take

A full iteration of the detailed router cost 37 ms of CPU per instance in run 2, against 60 to 120 ms on the first logic at 52 % utilisation. At 18,000 instances that is about 11 CPU minutes an iteration. With three full iterations, two short ones and a short second route as here, we estimate 45 to 60 CPU minutes of detailed routing. On eight idle cores this would be 10 to 15 minutes of wall time, but in CI the flow runs at nice 19 beside the simulations, so its wall time depends on the cores they leave. Until a CI run of the rebuilt logic is recorded, the flow bench keeps its 45-minute limit and the flow rows stay in signoff/pending.
