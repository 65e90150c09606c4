# CI time

CI runs `make check`: the pending list, `make synth`, `make layout`, `signoff run` on signoff/dll_lines.toml (DRC, LVS, extraction, the slave bench at three corners and the layout fault, about 2 minutes) and on signoff/solidstrobe.toml (blocks and lane at tt, ss and ff, the slicer's 30 seeds and the pump's 20 at each corner, trim, deskew_step, logic, flow and the three faults), then the Python tests (about 3 minutes, 173 CPU s of them the slave bench's stand-ins). The lane and blocks benches are one script, and the lane repeats the block benches because benches share no results.

## Whole runs

| run | commit | wall | CPU | result |
|---|---|---|---|---|
| `.ci/run`, clean clone, empty HOME, 8 cores | 682081f | 48 min, stopped | 137 CPU min up to the stop | blocks met every row at tt, ss and ff; the ss lane stopped at its read deck's operating point, and the tt and ff lanes would have stopped at the model comparison, so the run was stopped while the tt and ff reads were still running |
| landing CI | 6471a76 | 4956 s (83 min) | not recorded | passed |
| `.ci/run`, clean clone, empty HOME, 8 cores, lines drawn | 594a220 | 4943 s (82 min) | not recorded | dll_lines.toml SIGNOFF PASS; solidstrobe.toml failed only review_deskew_steps (its deck did not instantiate dll_slave_line), with the flow rows open and the three faults caught; one Python test failed on a last digit (doc/notes/touchstone-generator-digits.md); both were mended after the run |
| landing CI | f4dad98 | 5796 s (97 min) | not recorded | passed, with the flow rows open |
| landing CI | 94b8a1e | 5326 s (89 min) | 322 CPU min | passed, with the flow rows open (the flow stopped by its 45-minute limit) |
| `.ci/run`, clean clone, empty HOME, 8 cores, logic rebuilt | ec1a6c5 | 2934 s (48.9 min) | 293 CPU min user, 2.5 sys (`/usr/bin/time`) | dll_lines.toml SIGNOFF PASS; solidstrobe.toml SIGNOFF OPEN, 29 of 31 spec rows met, every flow row among them, logic_cells and logic_instances open as listed in signoff/pending; faults 3 of 3 caught; pytest 328 passed |
| `.ci/run`, clean clone, empty HOME, 8 cores, flow from synth.tcl's netlist, beside other jobs | c1ea7ce | 5901 s (98.4 min) | 365 CPU min user, 2.7 sys (`/usr/bin/time`) | dll_lines.toml SIGNOFF PASS; solidstrobe.toml SIGNOFF PASS, 31 of 31 spec rows met, the six flow rows and the three logic size rows among them; faults 3 of 3 caught; pytest 331 passed |
| `.ci/run`, clean clone, empty HOME, 8 cores, make-before-break pump drivers, DLL term and carry steps in the model | b8f11aa | 4607 s (76.8 min) | 374 CPU min user, 2.8 sys (`/usr/bin/time`) | dll_lines.toml SIGNOFF PASS; solidstrobe.toml SIGNOFF PASS, 31 of 31 spec rows met; faults 3 of 3 caught; pytest 361 passed |

The run's blocks phase took about 26 to 30 minutes of wall time under the full load of the three lanes and the three blocks benches, and the reads started 26 to 30 minutes after the run. A read run takes about 33 CPU minutes, so a whole run on 8 cores comes to about 65 minutes for the lanes plus the deskew fault's blocks run at ss (about 25 CPU minutes), of the order of 90 minutes in all. That is inside CI's 120 minutes on this machine but not on a 2-core host: the CPU of a whole run is estimated at about 270 CPU minutes against the 200 that a 2-core host can give in 120 minutes (blocks_cpu_time and lane_cpu_time in signoff/pending).

## The run of ec1a6c5

Stages of the `.ci/run` of ec1a6c5 (2026-12-21 from 07:38:41, times from the run folders' files):

| stage | from | to | wall |
|---|---|---|---|
| venv, pending list, `make synth`, `make layout`, dll_lines.toml | 07:38:41 | 07:40:09 | 1.5 min |
| solidstrobe.toml spec benches | 07:40:09 | 08:17:48 | 37.6 min (2259 s) |
| blocks at tt, ss and ff | 07:40:09 | 07:53:04 to 07:54:34 | 13 to 14.5 min |
| lane at tt, ss and ff | 07:40:09 | 08:13:02 to 08:14:28 | 33 to 34.5 min |
| logic bench | 07:49:56 | 07:53:04 | 3.1 min |
| flow bench | 07:50:02 | 08:17:47 | 27.8 min |
| faults (three) | 08:17:48 | 08:25:17 | 7.5 min (448 s) |
| Python tests | 08:25:17 | 08:27:35 | 2.3 min (140 s) |

The lanes took 2129 / 2101 / 2210 CPU s at tt / ss / ff, their reads 1156 / 1096 / 1283 CPU s (9.0 / 8.6 / 10.0 CPU s a compared bit), and the blocks benches 818 / 882 / 789 CPU s, about half of what the runs of 2026-12-20 recorded on a host shared with other jobs. The flow started ten minutes in, once a bench slot was free, ran at nice 19 on eight threads beside the lanes and routed to zero violations in 27.8 minutes. The run's 293 CPU minutes would need about 150 minutes on a 2-core host, over CI's 120 (blocks_cpu_time and lane_cpu_time in signoff/pending).

## The run of c1ea7ce

Stages of the `.ci/run` of c1ea7ce (2026-12-21 from 11:23:16, times from the run folders' files). The host was not idle: ngspice runs of other work shared it, at normal priority for the first 30 minutes and at nice 19 after that, so the wall times below are longer than an idle host gives, and the CPU figures are higher than those of the run of ec1a6c5 on the same circuits.

| stage | from | to | wall |
|---|---|---|---|
| venv, pending list, `make synth`, `make layout`, dll_lines.toml | 11:23:16 | 11:25:18 | 2.0 min |
| solidstrobe.toml spec benches | 11:25:18 | 12:43:45 | 78.5 min (4706 s) |
| blocks at tt, ss and ff | 11:25:21 | 11:54:52 to 11:57:45 | 29.5 to 32.4 min |
| lane at tt, ss and ff | 11:25:21 | 12:22:20 to 12:24:09 | 57.0 to 58.8 min |
| logic bench | 11:45:15 | 11:54:48 | 9.6 min |
| flow bench | 11:45:23 | 12:43:45 | 58.4 min |
| faults (three) | 12:43:48 | 12:58:23 | 14.6 min (879 s) |
| Python tests | 12:58:23 | 13:01:38 | 3.2 min (192 s) |

The lanes took 2857 / 2803 / 2945 CPU s at tt / ss / ff, their reads 1527 / 1426 / 1664 CPU s, and the blocks benches 1152 / 1213 / 1074 CPU s. The flow started 22 minutes in. Its synthesis and placement at nice 19 got little CPU beside the lanes, detailed routing started 50 minutes in, and the bench ended 58.4 minutes after it started, against its limit of 75. Its figures were those of run D to the digit (doc/flow.md). The run's 365 CPU minutes would need about 185 minutes on a 2-core host, over CI's 120 (blocks_cpu_time and lane_cpu_time in signoff/pending).

## The run of b8f11aa

Stages of the `.ci/run` of b8f11aa (2026-12-21 from 13:49:14, times from the run folders' files), on a host with no other work.

| stage | from | to | wall |
|---|---|---|---|
| venv, pending list, `make synth`, `make layout`, dll_lines.toml | 13:49:14 | 13:51:01 | 1.8 min |
| solidstrobe.toml spec benches | 13:51:01 | 14:44:18 | 53.3 min (3196 s) |
| blocks at tt, ss and ff | 13:51:02 | 14:11:57 to 14:19:05 | 20.9 to 28.1 min |
| lane at tt, ss and ff | 13:51:02 | 14:43:38 to 14:44:17 | 52.6 to 53.3 min |
| logic bench | 14:03:43 | 14:09:48 | 6.1 min |
| flow bench | 14:03:44 | 14:30:01 | 26.3 min |
| faults (three) | 14:44:21 | 15:02:06 | 17.8 min (1070 s) |
| Python tests | 15:02:08 | 15:06:01 | 3.9 min (233 s) |

The lanes took 2957 / 2967 / 2984 CPU s at tt / ss / ff, their reads 1543 / 1405 / 1663 CPU s, and the blocks benches 1230 / 1398 / 1114 CPU s, against 2129 / 2101 / 2210 and 818 / 882 / 789 CPU s in the run of ec1a6c5. The make-before-break drivers lengthen the master's lock (454 / 617 / 374 ns against 396 / 480 / 345 ns), which dll_master_tb simulates in every blocks and lane run, and the blocks runs now add dll_pfd_drv_tb and deskew_step_tb's seven carries. The deskew fault's rerun of blocks at ss took most of the faults' 17.8 minutes. The run's 374 CPU minutes would need about 190 minutes on a 2-core host, over CI's 120 (blocks_cpu_time and lane_cpu_time in signoff/pending).

Stages of the `.ci/run` of 76a85bf (2026-12-21 from 18:29:08, times from the run folders' files), on a host with no other work: one strobe path shared by strobe_path_tb, dll_master_tb and the read deck, and eye_train's band pairing. Exit 0 after 83.1 minutes (4985 s), 427 CPU minutes of user time and 2.7 of system time. dll_lines.toml ended in SIGNOFF PASS, solidstrobe.toml in SIGNOFF OPEN: 31 of 32 spec items, the one open being strobe_path_lane_offset at ff (13.22 ps against 10 ps, in signoff/pending). Faults 3 of 3 caught, pytest 375 passed.

| stage | from | to | wall |
|---|---|---|---|
| venv, pending list, `make synth`, `make layout`, dll_lines.toml | 18:29:08 | 18:31:01 | 1.9 min |
| solidstrobe.toml spec benches | 18:31:01 | 19:23:05 | 52.1 min (3124 s) |
| blocks at tt, ss and ff | 18:31:01 | 18:58:51 to 19:00:08 | 27.8 to 29.1 min |
| lane at tt, ss and ff | 18:31:01 | 19:19:12 to 19:23:04 | 48.2 to 52.1 min |
| logic bench | 18:38:32 | 18:42:01 | 3.5 min |
| flow bench | 18:38:37 | 19:20:50 | 42.2 min |
| faults (three) | 19:23:05 | 19:48:41 | 25.6 min (1536 s) |
| Python tests | 19:48:41 | 19:52:14 | 3.6 min (213 s) |

The blocks benches took 1952 / 1911 / 1905 CPU s at tt / ss / ff, against 1230 / 1398 / 1114 CPU s in the run of b8f11aa: strobe_path_tb now runs a master of its own (173 CPU s a run at tt against about 30 before) in each of its seven runs a corner. The lanes took 3395 / 3196 / 3511 CPU s and their reads 1309 / 1200 / 1445 CPU s, against 2957 / 2967 / 2984 and 1543 / 1405 / 1663 CPU s: the read costs less since the master starts at its closed-loop lock voltage (no run separates that cause from the others), and the strobe path costs more. The deskew fault's rerun of blocks at ss set most of the faults' 25.6 minutes (17.8 in the run of b8f11aa). The flow bench ran at nice 19 beside the three lanes and took 42.2 minutes of its 75. The run's 427 CPU minutes would need about 215 minutes on a 2-core host, over CI's 120 (blocks_cpu_time and lane_cpu_time in signoff/pending).

## Read runs

| run | corner | read CPU | CPU s a compared bit |
|---|---|---|---|
| lane at tt from 11:47, plain run | tt | 1996 s | 15.6 |
| lane at ss on run A's block results | ss | 1744 s, 148 of them in the deck that found no operating point with shunts | 13.6 |
| lane at ff on run A's block results | ff | 1886 s | 14.7 |

## CPU of each bench, one corner

CPU seconds of each ngspice run, from `spice.CPU_SECONDS`, in the lane run at tt of 2026-12-20 (11:47, plain `python3 -m solidstrobe.lane lane`, machine shared with other runs):

| run | CPU s |
|---|---|
| read deck, 121 ns, 128 bits | 1996 |
| dll_master_tb, 20 ps step, lane's bias loads (its levers in dll-master-bench-time.md) | 886 |
| write deck | 197 |
| strobe_path_tb, eight runs (codes 0, 63, 64, 127 at both coarse settings) and one at the trained code | 272 |
| pulse_read_tb and pulse_write_tb | 63 |
| slicer_decision_tb, deadline and table | 72 |
| dll_line_tb, ten runs of the start-voltage bisection | 56 |
| slicer_trim_tb, slicer.sp trip point, vref_dc_tb | 31 |

A blocks run is the same less the read and write decks, about 20 to 26 CPU minutes a corner (26 at ss in a plain blocks run of 11:29, dll_master_tb 1074 CPU s of it) (deskew_tb, 645 CPU s, was dropped from it: the largest fine step is taken at the major carry from strobe_path_tb). The Icarus bring-up on the model's tables takes about 20 CPU s, `make -s logic-bench` about 70 s of wall time on four workers, and `make synth` 45 CPU s.

## The run of 97ba1a2

Stages of the `.ci/run` of 97ba1a2 (2026-12-22 from 04:22:28, times from the run folders' files): the locked rows read from the lane, no blocks bench in CI, the deskew fault on the `coarse` bench, the PFD on both edges with the pump's correction read once settled, strobe_path_tb and the read deck at one 10 ps step and both read 90 ns after the strobe's first edge, KLU in the read deck. A hand run of `make blocks` at tt (nice 5) shared the host for the first 73 minutes, so the wall times are longer than an idle host gives. Exit 0 after 89.9 minutes (5392 s), 453 CPU minutes of user time and 2.2 of system time (`/usr/bin/time`). dll_lines.toml ended in SIGNOFF PASS and solidstrobe.toml in SIGNOFF PASS, 33 of 33 spec items; faults 3 of 3 caught; pytest 411 passed.

| stage | from | to | wall |
|---|---|---|---|
| venv, pending list, `make synth`, `make layout`, dll_lines.toml | 04:22:28 | 04:23:50 | 1.4 min |
| solidstrobe.toml spec benches | 04:23:50 | 05:45:48 | 82.0 min (4919 s) |
| lane at tt, ss and ff, up to the read | 04:23:50 | 05:07:53 to 05:14:01 | 44.1 to 50.2 min |
| lane at tt, ss and ff, whole | 04:23:50 | 05:40:10 to 05:45:48 | 76.3 to 82.0 min |
| coarse at tt, ss and ff | 04:28:21 | 04:30:15 to 04:30:37 | 2 min |
| logic bench | 04:26:32 | 04:30:04 | 3.5 min |
| flow bench | 04:26:33 | 05:21:47 | 55.2 min |
| faults (three) | 05:45:48 | 05:49:17 | 3.5 min (209 s) |
| Python tests | 05:49:17 | 05:52:19 | 3.0 min (177 s in pytest) |

| lane | tt | ss | ff |
|---|---|---|---|
| CPU before the read | 4917 s | 4723 s | 4539 s |
| read, 183 ns, 10 ps step, KLU | 1906 s | 1783 s | 1935 s |
| whole lane | 6822 s | 6507 s | 6474 s |
| coarse bench | 136 s | 133 s | 142 s |

Against the run of c572644 (75 minutes and 378 CPU minutes in the landing CI; 83.1 minutes and 427 CPU minutes in the `.ci/run` of 76a85bf, whose blocks benches took 1952 / 1911 / 1905 CPU s and lanes 3395 / 3196 / 3511 CPU s), a corner now costs about 6,500 to 6,800 CPU s in the lane alone, against the 5,350 that blocks and lane took together and the 3,300 aimed at. Removing the blocks bench saved its 1,900 CPU s a corner, and the deskew fault now costs 3.5 minutes in place of 25.6. The settled reads took more than that back: dll_master_tb runs until the pump's correction has settled (1058 to 1672 CPU s against about 600), each of the seven strobe_path_tb runs reads cycle 73 (about 330 CPU s against 173), and the read runs 183 ns in place of 121. lane_cpu_time stays in signoff/pending.

Every block figure that the lane printed at tt (38 of them, the locked rows' slave_error_ps, timing_margin_ui, voltage_margin_mv and reset_to_trained_us among them) agreed to the printed digit with the hand run of `blocks` at tt on the same commit; only the CPU figure of deskew_step_tb's carries differed (60.6 against 71.1 s). That blocks run took 4808 CPU s.

The lanes' serial path sets the wall time: the master bench, the strobe table, training, strobe_path_tb at the trained codes and the read follow one another. Two levers are not yet taken, and neither was run: strobe_path_tb at the trained codes could run beside the read, whose deck needs only the model's estimate of the path to place its reset and the other lines' slicer clocks (about 5 minutes of each lane, estimated from the run above), and the strobe table can run as the byte's nine live deskews in one deck with one master start.

## The run of 73f35c4

Stages of the `.ci/run` of 73f35c4 (2026-12-23 from 03:06:16, clean clone, empty HOME, 8 cores, no other work on the host; times from the run folders' files). It adds the start bench, two dll_master_tb runs a corner from the clamp, and the logic with dll_arm tied low. Exit 0 after 95.4 minutes (5725 s), 597 CPU minutes of user time and 1.8 of system time (`/usr/bin/time`). dll_lines.toml ended in SIGNOFF PASS and solidstrobe.toml in SIGNOFF PASS, 35 of 35 spec items; faults 3 of 3 caught; pytest 442 passed.

| stage | from | to | wall |
|---|---|---|---|
| venv, pending list, `make synth`, `make layout`, dll_lines.toml | 03:06:16 | 03:07:31 | 1.3 min |
| solidstrobe.toml spec benches | 03:07:31 | 04:34:26 | 86.9 min (5215 s) |
| lane at tt, ss and ff, whole | 03:07:32 | 04:30:24 to 04:34:26 | 82.9 to 86.9 min |
| start at tt, ss and ff | 03:12:12 | 03:30:58 to 03:37:41 | 18.8 to 25.5 min |
| coarse at tt, ss and ff | 03:14:50 | 03:21:38 | 6.8 min |
| logic bench | 03:10:19 | 03:14:50 | 4.5 min |
| flow bench | 03:10:20 | 04:16:01 | 65.7 min |
| faults (three) | 04:34:26 | 04:38:46 | 4.3 min (260 s) |
| Python tests | 04:38:46 | 04:41:41 | 2.9 min (176 s in pytest) |

| bench | tt | ss | ff |
|---|---|---|---|
| lane, CPU before the read | 4995 s | 4756 s | 4713 s |
| lane, read | 1963 s | 1899 s | 2089 s |
| lane, whole | 6958 s | 6655 s | 6802 s |
| start, both release phases | 2229 s | 2543 s | 1823 s |
| coarse | 126 s | 131 s | 135 s |

The start bench's two runs a corner cost 1743 / 1967 / 1491 CPU s at tt / ss / ff alone (`signoff sim`, doc/notes/dll-logic-start.md) and 22 to 29 % more in this run, where the load average stood near 17 on the 8 cores through the first hour. Beside it the lanes took 2 to 5 % more CPU than in the run of 97ba1a2 and ended 5 to 7 minutes later, and the flow bench, at nice 19, took 65.7 minutes against 55.2, 9.3 minutes inside its limit of 75. The run's 597 CPU minutes (453 in the run of 97ba1a2) would need about 300 minutes on a 2-core host, and three corners already take 95 of CI's 120 minutes on 8 cores, so five corners do not fit yet (lane_cpu_time in signoff/pending).

## The run of ebfcf64

The `.ci/run` of ebfcf64 (2026-12-23 from 05:05:43, clean clone, empty HOME, 8 cores), after afe_model's arm rule was written as one expression, with no other change. Exit 0 after 100.7 minutes (6042 s), 641 CPU minutes of user time and 2.0 of system time (`/usr/bin/time`). dll_lines.toml and solidstrobe.toml ended in SIGNOFF PASS, 35 of 35 spec items; faults 3 of 3 caught; pytest 442 passed. Every figure named above for the run of 73f35c4 came out the same, lane, start and flow alike, but each bench took 7 to 23 % more CPU on the same host:

| bench | tt | ss | ff |
|---|---|---|---|
| lane, CPU before the read | 5510 s | 5274 s | 5138 s |
| lane, read | 1994 s | 1947 s | 2157 s |
| lane, whole | 7504 s | 7221 s | 7295 s |
| start, both release phases | 2390 s | 2752 s | 2032 s |
| coarse | 155 s | 151 s | 157 s |

The lanes ended at 06:36 to 06:39 (91 to 94 minutes in), the start bench ran from 05:13 to 05:34 to 05:41, and the flow bench from 05:10:40 to 06:20:37, 69.9 minutes against its limit of 75. Faults took 258 s and pytest 169 s. At this cost the flow bench is the first to meet its time-out, and three corners fill 101 of CI's 120 minutes.
