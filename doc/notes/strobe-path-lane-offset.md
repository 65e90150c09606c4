# Strobe path: the lane's sampling edges against strobe_path_tb

The model places every sampling instant at strobe_path_tb's rise and fall delays at the trained codes. The read lane samples with the same blocks, so its sampling edges should fall on those instants. In the lane runs of 2026-12-20 (run D, lines extracted) they lay 42.4 / 44.2 / 58.4 ps late at tt / ss / ff (info_strobe_path_lane_offset_ps, size only), and the master phase error at the start of data was 2.42 / 0.15 / 0.80 ps.

## Cause

The bench and the lane did not build the same strobe path.

| difference | strobe_path_tb before | read lane before | now, in both |
|---|---|---|---|
| the other eight deskew inputs on clk_fanout | 2/1 µm inverter into 8 fF | 4/2 µm inverter into 10 fF | spice/rx/deskew_loads.sp: the deskew's own 2/1.4 µm input inverter, its 2 fF wire and the first starved cell of each reference chain |
| the other eight deskews' starving gates | 1.88 pF on vctrl, 4.40 pF on vbp | 2.46 pF, 5.73 pF | 64 starving devices a side per deskew, drain at source, plus the two live cells of each input |
| vctrl and vbp | a held source through 2 kΩ and 4 pF, one dll_bias leg | the running master (five bias legs) | the running master |
| start of the master | none | the open-loop bisection of dll_line_tb | dll_master_tb's closed-loop lock voltage (dll_vctrl_lock_v) |
| measured cycle | third from rest | every compared cycle, 19th to 95th | 16th (bench), every compared cycle (lane) |
| host strobe drivers, off | absent | on both pads | on both pads |
| bench clock and strobe | PULSE with 50 ps ramps | tanh edges of 40 ps (10 to 90 %) | tanh edges of 40 ps |

The design review (fourth round, case 7) put +15.8 ps on the input inverters and +4.4 ps on the third cycle at tt. dll_master_tb uses the same subcircuit for its lane loads, with the inputs idle because no strobe runs while the master locks, and one more deskew's starving gates for the lane's own line. Its figures at tt did not move: lock vctrl 0.504544 V, lock time 395.5 ns, static phase error +15.35 ps, PFD input error +10.5 ps (dll_master_tb, dev run 2 below, 715 CPU s against the 610 s of dll-master-bench-time.md, with 82 more transistors).

## Fix

- strobe_path_tb includes dll_master and the byte loads, starts the master at vc with the lane's arm pulse and clock phase, and measures cycle 16 (cycle is a .param). It prints strobe_path_vctrl_v, the mean vctrl over the measured cycle.
- trained.locked_vctrl takes dll_vctrl_lock_v from dll_master_tb. The blocks and lane scripts already run that bench once a corner, and Corner.bench now simulates a deck once for a given set of parameters and tag, so the second request waits for the first run's figures.
- The lane prints each compared edge's signed offset from the model's instant, slicer by slicer and in order, the largest in size as strobe_path_lane_offset_ps (sign kept in info_strobe_path_lane_offset_ps), and the master phase error at the first reference edge after the settle and at the last one of the run (info_master_phase_error_ps, info_master_phase_error_end_ps).
- The project row strobe_path_lane_offset holds strobe_path_lane_offset_ps to 10 ps at tt, ss and ff.

strobe_path_tb now costs 173 CPU s a run at tt (code 60, coarse 0, dev run 3). With PULSE sources in place of the tanh-of-a-sine sources, and without the host drivers, the same bench took 223 CPU s (code 64, dev run 1).

## Results

The runs below are of 2026-12-21, commit 59d2aa1, through `signoff sim` with the lines extracted and every other block from its schematic. The logic could not train on this commit's tables (below), so the read runs use fixed codes: at tt the model's own codes (deskew 56, coarse 0, vref 72, trim 32), at ss and ff the codes that trained in run D (deskew 65 and 42, coarse 1, vref 74 and 70, trim 32). Each run took the master's closed-loop lock voltage from dll_master_tb, strobe_path_tb at its codes, and read_lane as the lane runs it (dev read runs, build/dread_C). The tt run took its lock voltage from the dll_master_tb of the tt lane run of the same commit, so its CPU has no master in it. The offset is the lane's sampling edge less the model's instant.

| figure | tt | ss | ff |
|---|---|---|---|
| closed-loop lock vctrl (dll_master_tb) | 0.504544 V | 0.556313 V | 0.455984 V |
| strobe_path_tb rise / fall, cycle 16 | 2194.33 / 2200.74 ps | 2850.83 / 2864.69 ps | 2225.51 / 2244.81 ps |
| read errors / bits | 0 / 128 | 0 / 128 | 0 / 128 |
| offsets, slicer R, smallest to largest | +5.6 to +8.8 ps | +3.2 to +6.2 ps | +5.8 to +9.9 ps |
| offsets, slicer F | +6.0 to +8.7 ps | +2.2 to +5.3 ps | +4.4 to +9.4 ps |
| strobe_path_lane_offset_ps, largest in size | 8.81 ps | 6.18 ps | 9.88 ps |
| master phase error, start / end of data | +4.33 / +8.48 ps | +3.98 / +4.43 ps | +3.40 / +8.17 ps |
| read CPU / CPU of the run | 1640 / 1833 s | 1537 / 2528 s | 1830 / 2723 s |

Before these changes the offsets were 42.4 / 44.2 / 58.4 ps and the master phase error at the start 2.42 / 0.15 / 0.80 ps (run D, trained codes, size of the offset only).

## Trained lane runs

`signoff sim signoff/solidstrobe.toml lane --corner C --out build/lane_C` on the merge of this change with eye_train's band pairing (commit 8617084 at tt from 16:26, 1636776 at ff from 17:14 and at ss from 17:45, 2026-12-21; the second changed only the crossed-corner driver and documents), lines extracted, every other block from its schematic. Each lane trained on the model's tables from its own block runs and read at those codes.

| figure | tt | ss | ff |
|---|---|---|---|
| trained codes (deskew, coarse, vref, trim) | 58, 0, 72, 32 | 64, 1, 74, 32 | 39, 1, 70, 32 |
| closed-loop lock vctrl, the lane's start | 0.505433 V | 0.557798 V | 0.457029 V |
| strobe_path_tb rise / fall at those codes, cycle 16 | 2191.89 / 2197.73 ps | 2829.3 / 2842.4 ps | 2186.6 / 2202.0 ps |
| read errors / bits | 0 / 128 | 0 / 128 | 0 / 128 |
| offsets, slicer R: first 8 bits, mean / bits 33 to 64, mean and sd / range | +6.7 / +7.7, 0.27 / +5.9 to +8.2 ps | +4.7 / +6.5, 0.44 / +4.2 to +7.2 ps | +8.0 / +10.4, 1.08 / +6.4 to +13.2 ps |
| offsets, slicer F, the same | +5.9 / +7.7, 0.41 / +5.1 to +8.5 ps | +3.9 / +5.6, 0.42 / +3.0 to +6.3 ps | +6.4 / +8.8, 1.26 / +4.7 to +10.9 ps |
| strobe_path_lane_offset_ps, largest in size (row: 10 ps) | 8.48 ps, met | 7.17 ps, met | 13.22 ps, missed |
| master phase error, start / end of data (budget 2 ps) | −1.01 / +1.14 ps | +0.36 / +1.89 ps | −5.51 / −1.53 ps |
| read CPU / CPU of the lane | 1232 / 3273 s | 1285 / 3143 s | 1330 / 3711 s |
| wall time of the lane | 42.0 min | 41.2 min | 46.4 min |

At tt and ss every edge lies within 10 ps, and the master phase error within its 2 ps at both ends of the read. At ff the mean offset over the second half of the read is +10.4 ps (R) and +8.8 ps (F), 2.7 and 1.1 ps above tt's, and the edges scatter three to four times as much from bit to bit (1.1 to 1.3 ps sd against 0.3 to 0.4 ps), so the largest, bit 20 of R, lies 2.6 sd above R's mean. Both halves of the miss are open: the drift is the master's recovery from the strobe's start, larger at ff (−5.5 ps of phase error at the first reference edge), and the scatter has no established cause. The strobe's host pads and the read's DQ line share the coupled interposer model and the supplies, and neither has been switched off in a run to tell which.

### The bench's later cycles at ff

strobe_path_tb at the ff lane's codes (deskew 39, coarse 1, vc 0.45703 V) with its cycle set to 16, 24, 32 and 48, through `signoff sim` on a scratch copy of benches/crossed/crossed.toml with the lane's ff corner (2026-12-21 from 19:56, after the `.ci/run` of 76a85bf, not in any committed run):

| cycle | rise | fall | from cycle 16, rise / fall | mean vctrl over the cycle |
|---|---|---|---|---|
| 16 | 2186.59 ps | 2202.02 ps | 0 / 0 | 0.458015 V |
| 24 | 2190.31 ps | 2205.84 ps | +3.72 / +3.82 ps | 0.457799 V |
| 32 | 2192.12 ps | 2207.68 ps | +5.53 / +5.66 ps | 0.457707 V |
| 48 | 2193.28 ps | 2208.87 ps | +6.69 / +6.85 ps | 0.457652 V |

With no data on the DQ line the bench itself drifts 6.7 ps late between cycle 16 and cycle 48, most of it by cycle 32, as vctrl falls back 0.36 mV after the strobe's start. Against cycle 48 the ff lane's mean offset over the second half of the read would be +3.7 ps (R) and +2.0 ps (F), and its largest +6.5 ps. So the drift half of the ff miss is the bench reading the master before it has settled, and the model's instants should come from a later cycle. Cycle 32 would leave 1.2 ps of the drift at ff and cost about 1.8 times the bench's CPU in each of its seven runs a corner, in blocks and in the lane; it has not been run in a lane or CI.

## Second attempt at ff: one step, a settled cycle

The design review (fifth round, cases 3 and 4) traced the rest of the ff miss to three differences between the decks: the read deck's 25 ps maximum step against the bench's 5 ps, the lane's first compared bit 20 ns after the strobe's start, about one time constant of the master's recovery from the strobe's kick, and the bench's cycle 16 at about the same time. Both decks now run at a 5 ps maximum step, strobe_path_tb measures cycle 73 (90 ns after the strobe's first edge), the lane compares its first bit 90 ns after that edge, and both print the master phase error (fb less ref at the PFD inputs) at every reference edge after the strobe's first edge. The lane prints the largest error before the settle (info_master_phase_error_kick_ps) and how far the error moves over the compared bits (info_master_phase_error_read_drift_ps).

### The master's recovery in strobe_path_tb

strobe_path_tb at ff in the ff lane run below (cycle 73, 5 ps step), master phase error at the reference edge about 2.8, 22.8, 50 and 90 ns after the strobe's first edge:

| point (coarse, code) | 2.8 ns | 22.8 ns | 50 ns | 90 ns |
|---|---|---|---|---|
| 0, 0 | −16.83 ps | −4.47 ps | −1.82 ps | −1.41 ps |
| 0, 64 | −18.54 ps | −6.04 ps | −2.07 ps | −1.46 ps |
| 0, 127 | −19.78 ps | −7.05 ps | −2.14 ps | −1.33 ps |
| 1, 0 | −14.54 ps | −5.11 ps | −2.10 ps | −1.65 ps |
| 1, 64 | −14.47 ps | −6.13 ps | −2.16 ps | −1.55 ps |
| 1, 127 | −13.51 ps | −7.48 ps | −2.31 ps | −1.48 ps |
| 1, 39 (trained) | −15.02 ps | −5.64 ps | −2.03 ps | −1.49 ps |

The kick is 13.5 to 19.8 ps, the error falls with a time constant of about 20 ns and then more slowly, and between 80 and 90 ns it moves by about 0.05 ps at ff. At the trained codes of the other corners (scratch runs below) the error at 90 ns is −0.21 ps at tt and +1.30 ps at ss, still moving by 0.05 ps (tt) and 0.07 ps (ss) over the last 10 ns. At ss it rises through zero at about 24 ns and goes on rising slowly, which is the pump's correction loop rather than the kick (dll_static_phase_error in signoff/pending).

The measured cycle moved the bench's delays at the lane's codes by +7.05 / +7.23 ps at ff (2193.64 / 2209.25 ps against 2186.59 / 2202.02 ps at cycle 16), +2.40 / +2.58 ps at tt (2194.29 / 2200.31 ps) and +2.14 / +2.19 ps at ss (2831.44 / 2844.59 ps).

### The lane against the bench

At ff the lane ran whole (`signoff sim signoff/solidstrobe.toml lane --corner ff --out build/lane_ff`, 2026-12-22 from 02:24, commit b363162, lines extracted, every other block from its schematic). Its logic trained to the codes of 2026-12-21 (deskew 39, coarse 1, vref 70, trim 32), and it started at the same lock voltage, 0.457029 V. The read deck's simulation ran to its end, but the lane's bit check then stopped, because the first compared bit now lies past one PRBS7 period from bit 0 and the word boundary was searched from bit 0 only. The search now starts 100 UI before the first compared word (commit 52c5d5f), and the figures below come from the read's waveforms with that code (build/remeasure.py, scratch). At tt and ss no lane was run. Scratch runs (`signoff sim` on a scratch configuration, build/dev_C) ran strobe_path_tb and the read as the lane runs them, at the trained codes and lock voltages of 2026-12-21 (tt: deskew 58, coarse 0, vref 72, 0.505433 V; ss: deskew 64, coarse 1, vref 74, 0.557798 V); their checks stopped the same way and were measured the same way.

| figure | tt | ss | ff |
|---|---|---|---|
| strobe_path_tb rise / fall, cycle 73 | 2194.29 / 2200.31 ps | 2831.44 / 2844.59 ps | 2193.64 / 2209.25 ps |
| read errors / bits, PRBS7 places | 0 / 128, 127 | 0 / 128, 127 | 0 / 128, 127 |
| first compared bit sent at | 98.88 ns | 98.25 ns | 98.88 ns |
| offsets, slicer R: mean, sd / range | +3.25, 0.10 / +3.1 to +3.5 ps | +2.63, 0.21 / +2.2 to +3.1 ps | +1.52, 0.09 / +1.4 to +1.8 ps |
| offsets, slicer F | +3.53, 0.09 / +3.4 to +3.8 ps | +2.63, 0.20 / +2.2 to +3.1 ps | +1.45, 0.07 / +1.4 to +1.7 ps |
| strobe_path_lane_offset_ps (row: 10 ps) | 3.75 ps | 3.12 ps | 1.78 ps |
| master phase error, start / end of data (budget 2 ps) | +0.83 / +0.94 ps | +2.31 / +2.82 ps | −0.86 / −0.90 ps |
| master phase error, largest from one period after the strobe's first edge to the settle / move over the compared bits | −6.34 / 0.15 ps | +3.41 / 0.51 ps | −15.20 / 0.07 ps |
| read energy | 1.021 pJ/bit | 0.901 pJ/bit | 1.168 pJ/bit |

The lane's edges lie 1.4 to 3.8 ps late of the bench's at every corner. Against the first attempt (8.48 / 7.17 / 13.22 ps) every offset is smaller, and the bit-to-bit scatter has fallen from 0.3 to 1.3 ps sd to 0.07 to 0.21 ps. At ss the master phase error still rises through the read, from +2.31 to +2.82 ps, as it does in strobe_path_tb, which is the pump's correction loop (dll_static_phase_error); it is over its 2 ps budget at ss.

On these figures the row is met at tt, ss and ff with more than 6 ps to spare, so strobe_path_lane_offset has left signoff/pending.

The first whole lanes with the mended bit check ran in the `.ci/run` of 97ba1a2, with both decks moved to a 10 ps step and the master on its new both-edge PFD with the pump's correction read once settled: 3.62 / 3.31 / 2.11 ps at tt / ss / ff, 0 errors in 128 bits at each, trained codes (deskew, coarse, VREF) 58, 0, 72 / 64, 1, 74 / 40, 1, 70. The master phase error on the rising edges of the PFD inputs was −1.65 / +1.03 / −8.59 ps at the start of data; at ff the PFD now balances both edges, and the rising edge alone sits off by about the same amount as dll_master_tb's rising-edge figure (master_phase_error in signoff/pending).

## What is left

The points below were written after the first attempt. The second attempt (above) ran both decks at one step and read both after the master had settled.

- At fixed codes (runs above, old pump drivers) the largest offset was inside 10 ps at every corner, by 0.1 ps at ff; trained, with the make-before-break drivers, ff misses by 3.2 ps (previous section). The offsets still grow through the read. At tt a 30 ns scratch read (dev run 4, deskew 60, coarse 0) showed why: the strobe starting at 2 ns lifts vctrl by 1.4 mV within two periods, through the starving gates of the deskews that start to switch, and the loop then pulls it back with a time constant of about 18 ns. The sampling edges move with it, from -8.6 ps at the second strobe cycle to +4.3 ps at the sixteenth and +6.7 ps at the twentieth, and the PFD input error from -2.8 ps towards the +10.5 ps it holds at lock in dll_master_tb. strobe_path_tb's master goes through the same transient, so the bench stands for the lane at cycle 16 (within the 4 ps below), while the lane's compared bits lie from the 19th to the 95th cycle. A later bench cycle would catch more of it and cost CPU in proportion (about 9 s of CPU a cycle at tt).
- At cycle 16 itself the lane was 4.3 ps (clk) and 4.0 ps (clkb) later than the bench in dev run 4. Not tried: the lane's 25 ps maximum step against the bench's 5 ps (a 30 ps step moved the master's PFD input error by 3 ps against 20 ps in dll-static-phase-error.md), and the deserialisers' clock pins, which the bench takes as 5 fF each.
- On the old pump drivers the master phase error at the start of data was +4.3 ps at tt against its 2 ps budget, because the lane starts at the lock voltage and the loop is at its static error, less the strobe's kick. With the make-before-break drivers it is −1.01 ps at tt and −5.51 ps at ff (previous section). The static error itself is the pump's (dll_static_phase_error in signoff/pending).

## Scratch runs

All at tt through `signoff sim` on a scratch configuration with the blocks bench's cells, 2026-12-21:

- dev run 1: strobe_path_tb at vc 0.50454 V, code 64, coarse 0, with PULSE sources and without the host drivers (223 CPU s).
- dev run 2: dll_master_tb with the byte loads (715 CPU s).
- dev run 3: strobe_path_tb as committed at vc 0.50454 V, code 60, coarse 0: 2218.54 / 2225.14 ps (173 CPU s).
- dev run 4: the read deck of `lanedecks.read_deck` to 30 ns at the same codes (398 CPU s), sampling edges against dev run 3.

## Training on the new delays

With the strobe path as the lane builds it, the fine range at tt is 763 ps, more than one UI, so at coarse 0 each slicer sees two failing bands in the fine range (codes 3 to 13 and 106 to 117 for slicer R of line 0 at VREF code 64, from the model's tables of the tt lane run of 59d2aa1). On lines 3 and 7 slicer F's first band starts at code 0 and is cut, so F's first whole band is the second one, a UI from R's. eye_train took the first whole band of each slicer and paired bands a UI apart, and in the lane run of 59d2aa1 at tt the logic did not finish (status 0 at 20,000 cycles, and at 400,000 on a copy of the bench with a larger limit).

eye_train now takes a coarse setting's pair only when R's and F's middles lie within 24 codes, and an inverted edge bracket closes (doc/notes/eye_train-wide-range.md). On the tables of that same run it trains in 5,042 cycles to the model's own codes, and the lane of this merge trains at tt (below).
