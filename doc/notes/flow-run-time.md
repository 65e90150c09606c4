# Logic flow: run time

**Failed.** The whole logic does not get through the flow in the time CI has. Detailed routing on the ihp-sg13g2 platform costs 60 to 120 ms of CPU per instance for each full iteration of the router, and the logic is about 55,000 instances after placement, the clock tree and hold repair (about 5,800 flip-flops, 2,300 of them in eye_train and 1,340 in rd_fifo). One full iteration is then one to two CPU hours, and the router needs several.

## Attempts

Runs of `flow/flow.sh` (or the same make command into a scratch folder) on 2026-12-20, on a host shared with other jobs. CPU is the user time of each step's log. A first run with ABC's speed script gave 92,306 cells out of synthesis, about 48,000 of them buffers, and was stopped there. All three attempts have eye_train's checkers on COUNT = 1 (below).

| | attempt 1 | attempt 2 | attempt 3 |
|---|---|---|---|
| synthesis | ABC area script, 86,530 cells; the floorplan removes ABC's 43,101 buffers | as 1 | as 1, on the RTL with phy_seq's abort |
| floorplan | 40 % of synthesis area, die 1623 µm, 27 % in cells | 60 %, die 1332 µm, 38 % after placement, 47 % after hold repair | die 1140 µm, 52 % after placement |
| placement | timing- and routability-driven, 6.7 min, 11.5 CPU min | wire length only, 4.7 min, 7.7 CPU min | wire length only, 3.5 min, 6.6 CPU min |
| clock tree and hold repair | 4.8 min, 6.3 CPU min | 7.5 min, 6.0 CPU min | 4.9 min, 4.0 CPU min |
| global routing | 12.2 min, 31.9 CPU min, of which pin access 8.0 min | 11.0 min, 39.6 CPU min, of which pin access 6.0 min | 11.0 min, 30.0 CPU min, of which pin access 8.5 min; wire 2.78 m, Metal2 50 % and Metal3 42 % used |
| detailed routing | pin access again 4.9 min (24.7 CPU min), then iteration 0 at 30 % with 2,688 violations; stopped | pin access taken from global routing; iteration 0 23 min and 1 h 46 CPU min, 19,544 violations; iteration 1 at 70 % after 21 min, 14,420 violations; stopped | see doc/flow.md |

The kit's gcd design was run beside them as a yardstick (398 instances). Its detailed routing took 24 CPU s for iteration 0 (46 violations) and 23 CPU s for iteration 1 (9 violations) with the project's tracks (flow/make_tracks.tcl). Pin access took 26 CPU s with the project's tracks and 154 CPU s with the platform's, so the tracks are kept.

What the attempts changed, and kept:
- ABC's area script, with the floorplan removing its buffers (REMOVE_ABC_BUFFERS), so the resizer rebuilds only the buffering that Liberty's limits need.
- eye_train's eighteen PRBS7 checkers count errors in one sticky bit (prbs7_chk's COUNT = 1) in place of two saturating 32-bit counters each, because training only asks whether a point passed. Yosys's generic cell count fell from 36,000 to 32,900.
- Placement by wire length alone; 100 MHz has slack to spare.
- The detailed router takes the pin access that global routing found (-no_pin_access), which saves about 25 CPU minutes.
- No incremental repair after global routing, no metrics report at each step, no IR-drop analysis and no GDS, none of which the figures use.
- The flow runs at nice 19, so that in CI it takes only the cores that the simulations leave idle.

## What it would take

None of the settings touch the cost of detailed routing, which follows the instance count. Bringing the flow within CI's budget needs a logic about a tenth of its size: calibration and training that visit one slicer or one line at a time instead of all eighteen slicers in parallel, and narrower storage in the read FIFO and the write crossing. Until then the flow rows stay in signoff/pending, and the flow bench in CI is stopped by its 45-minute limit (signoff/solidstrobe.toml).
