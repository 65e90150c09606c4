# Lane: run time

The lane's CPU time is nearly all ngspice evaluating the PSP models of the read deck and of strobe_path_tb. The read deck is one run of 183 ns at each corner: the master starts at dll_master_tb's closed-loop lock voltage, the strobe starts at 2 ns, the first compared bit leaves the memory 90 ns after the strobe's first edge, and eight words (128 bits) are compared, which cover every place of the PRBS7 period. Before the settle was lengthened the run was 121 ns, with a 20 ns settle. The bench sources of the read and write decks have tanh edges, and the operating point is computed once, in that run.

## Profile of the tt read deck

Plain ngspice runs of 15 ns of the tt read deck (deskew 117, trim 32, vref 64, vctrl 0.542 V), built by `lanedecks.read_deck` behind the tt header and cell netlist that `signoff sim` wrote for the lane on 2026-12-20 (before the VREF DAC and deskew reworks), one thread each, `rusage all` in the deck. The machine's 8 cores were shared with other runs (load 8 to 17), so CPU seconds vary by about 10 % between like runs; iteration counts do not. CPU a simulated ns is the run's user time times the transient's share of the Newton iterations, over 15 ns.

| run | change | transistors | CPU s | CPU s a ns | time points a ns | iterations, operating point / transient |
|---|---|---|---|---|---|---|
| base15 | read deck as it was | 2423 | 352 | 19.2 | 133 | 1839 / 8114 |
| static15 | deserialisers of 260 transistors (withdrawn) | 2163 | 280 | 17.1 | 133 | 724 / 7873 |
| tmax50 | as static15, maximum step 50 ps instead of 25 ps | 2163 | 271 | 16.5 | 129 | 724 / 7739 |
| smooth15 | as static15, bench sources with tanh edges | 2163 | 257 | 13.4 | 78 | 1626 / 5839 |
| final15 | as smooth15, from the lane code | 2163 | 293 | 15.3 | 78 | 1626 / 5868 |

The transistor count is of the read deck's netlist as instantiated (the sixteen dummy slicers counted as four instances). In base15 the two deserialisers held 780 transistors, the master DLL 575, the VREF DAC 502 and the six slicer instances 384.

Half of base15's time points lay within 30 ps after a corner of a PWL bench source (701 of 1432 points between 5 and 15 ns). ngspice treats every corner as a breakpoint and restarts there with a short first-order step. With tanh edges of the same 10-90 % time there are no breakpoints, and the step follows the circuit. The sampling clocks moved by at most 1.3 ps and the strobe at the host pads by at most 2.5 ps against static15 (smooth15 against static15, tt).

## Levers

- Bench sources with tanh edges: 41 % fewer time points and 26 % fewer transient iterations in the read deck. The write deck's tt run took 209 CPU s against 247 s with PWL sources, with the same eye at the memory pad (1199.5 mV, 0.969 UI, 0 errors in 150 bits) and the same energy (1.606 pJ/bit) (plain runs of `write_lane` on the lane's tt netlist, scratch).
- One read run of eight words in place of two runs of four: 121 ns simulated in place of 162 ns, and one operating point in place of two. The two runs gave the wall time of one 81 ns run; the single run takes longer on the wall clock.
- Lighter deserialisers (260 transistors each) took 11 % off the CPU a simulated ns, but the read deck's operating point then failed at ss and ff, so they were withdrawn (deser8-energy.md, lane-operating-point.md).
- A larger maximum step did little (tmax50), so the deck keeps 25 ps.
- The read deck's operating point can fail over to a transient start, which took about 4 minutes of wall time in one tt run and lost the start voltage (lane-operating-point.md, still open). Where it converges it took 900 to 2400 iterations (about 35 to 85 CPU s).
- A supplied operating point (.nodeset from a first run) pays only where a deck is run more than once, and the read deck now runs once a corner.
- The settle is 90 ns, because the strobe's start kicks the master's vctrl and vbp and the loop recovers with a time constant of 15 to 20 ns. A replica-bias buffer between the loop filter and the byte's deskews would make the kick, and so the settle, shorter.

## Results

Plain runs of `read_lane` at tt on the netlist `signoff sim` wrote for the lane at 10:35 on 2026-12-20 (coarse deskew, reworked VREF DAC), deskew 107, coarse 0, trim 32, vref 35, vctrl 0.54797 V, strobe path 2189.8 ps rise and 2199.0 ps fall (strobe_path_tb at those codes, same netlist), schematic:

| run | deserialisers | read CPU | CPU s a read bit | wall time |
|---|---|---|---|---|
| verify | 260 transistors (withdrawn) | 1547 s | 12.1 | 27.7 min |
| verify2 | as committed | 1883 s | 14.7 | 31.8 min |

Both read 0 errors in 128 bits covering all 127 places of the PRBS7 period, and verify2 gave a master phase error of 3.9 ps at the start of data and 1.09 pJ/bit of read energy. Before these changes the tt read cost about 68 CPU minutes in two runs (about 32 CPU s a read bit). The budget of about 10 CPU minutes a corner for the read and the write together is still missed by about three times. The lane prints `info_read_cpu_s` and `info_cpu_s_per_bit`, the CPU of its read run over the compared read bits, from the CPU time of each ngspice run.

## One maximum step

strobe_path_tb and the read deck run at one maximum step, because the lane's sampling edges are compared with the bench's delays. It is 10 ps. The read deck ran at 25 ps before. Runs of 2026-12-22 at ff through `signoff sim` on a scratch configuration, lines extracted, every other block from its schematic, at the ff lane's codes of 2026-12-21 (deskew 39, coarse 1, vctrl 0.45703 V), on a host that other work shared:

| run | maximum step | strobe path rise / fall | CPU |
|---|---|---|---|
| strobe_path_tb, cycle 73 | 5 ps | 2193.64 / 2209.25 ps | 519 s |
| the same | 10 ps | +0.87 / +0.59 ps against 5 ps | 330 s |
| the same | 25 ps | +2.61 / +0.16 ps | 304 s |
| read deck, first 20 ns | 5 ps | sampling clock edges as the reference | 335 and 383 s, two like runs |
| the same | 25 ps | clk edges +2.4 to +4.8 ps later | 215 s |

A 1 ps step moved strobe_path_tb by at most 0.3 ps against 5 ps at tt (2026-12-20). At 10 ps the bench costs about 40 % less and moves by under 1 ps, and at 25 ps the step alone puts the lane's edges several ps late. The runs in this note were made at 5 ps. With seven strobe_path_tb runs and a 183 ns read a corner, 5 ps put a lane's serial path near 100 minutes, too close to CI's 120, so both decks were moved to 10 ps together. The read deck at 10 ps was first run in the `.ci/run` recorded in ci-time.md, and the strobe table's six runs share three workers in place of two. The 25 ps step also leaves too few time points on the master's PFD inputs for the phase error to be read cycle by cycle (±5 ps of scatter at ff against ±0.1 ps at 5 ps).

## KLU

The read deck runs with KLU (`.options klu`). Short runs of the read deck with and without `.options klu`, the same decks otherwise, 2026-12-22, through `signoff sim` on a scratch configuration at the lane codes of 2026-12-21:

| corner | run | operating point | sampling clock edges and master phase error | CPU, default / KLU |
|---|---|---|---|---|
| tt | 8 ns | dynamic gmin stepping, both | clk edges equal to 0.01 ps, phase error within 0.01 ps | 157.8 / 141.7 s |
| ss | 8 ns | dynamic gmin stepping, both | equal to 0.01 ps | 140.9 / 132.0 s |
| ff | 20 ns | dynamic gmin stepping, both | equal to 0.01 ps | 335 and 383 / 299 s |

The operating point converged with KLU at every corner on these decks, which the lane's earlier deck at tt did not (lane-operating-point.md), and the figures held.

Whole reads, the same deck with and without KLU at each corner, 2026-12-22: at ff the lane run's read (build/lane_ff) against a scratch read at the same codes, lock voltage and strobe path delays (build/devklu_ff); at tt and ss the scratch reads of doc/notes/strobe-path-lane-offset.md (build/dev_C) against the same with KLU (build/devklu_C). Each check was measured on the waveforms with the word-boundary search of commit 52c5d5f. CPU is ngspice's, from the process table at 20 s intervals where the run did not print it, on a host shared with other work; a 10 % difference between like runs is within its scatter.

| corner | read, default / KLU | errors / bits | sampling edges from the bench's | master phase error, start / end | read energy | CPU, default / KLU |
|---|---|---|---|---|---|---|
| tt | build/dev_tt / build/devklu_tt | 0 / 128, both | the same 128 offsets to 0.1 ps, largest 3.75 ps | +0.83 / +0.94 ps, both | 1.0214 pJ/bit, both | about 2,880 / 2,278 s |
| ss | build/dev_ss / build/devklu_ss | 0 / 128, both | the same, largest 3.12 ps | +2.31 / +2.82 ps, both | 0.9010 pJ/bit, both | about 2,660 / 2,196 s |
| ff | build/lane_ff / build/devklu_ff | 0 / 128, both | the same, largest 1.78 ps | −0.86 / −0.90 ps, both | 1.1681 pJ/bit, both | about 2,920 / 2,554 s |

The master phase errors agree to 0.001 ps, and the largest kick to 0.04 ps at ff. The default-solver CPU at tt and ss is estimated from the wall time and the last reading of the process table (2,290 and 2,245 s at 41 and 40 minutes of 52 and 47), because those runs stopped before printing it. KLU took 12 to 21 % off the read, and the read deck now sets `.options klu`. A whole read at 5 ps and 183 ns still costs about 2,200 to 2,550 CPU s with KLU, against 1,200 to 1,450 s for the 121 ns read at 25 ps that it replaces.

## Whole lane

At ff the lane of 2026-12-22 ran strobe_path_tb seven times at about 519 CPU s each (cycle 73, 5 ps), dll_master_tb, the other block benches and the write, and a read of about 2,920 CPU s without KLU, about 7,500 CPU s in all (an estimate from the parts; the run stopped at the bit check before printing its CPU). With KLU the read saves about 370 CPU s. The 3,300 CPU s a corner aimed at is not met: the 90 ns settle in seven strobe_path_tb runs and in the read costs more than the step and KLU save. Not tried: sharing one master start between the strobe table's points, which needs the byte's lines in one deck (a byte bias buffer would also shorten the settle), and a coarser step during the settle alone.

## Earlier: over its time-out on a slower host

On a clean clone on a 2.0 GHz host, the whole sign-off run of 2026-12-20 (before the changes above) stopped the lane at its 60-minute time-out at every corner, and blocks at ff at its 20-minute time-out. Each read run had used about 45 CPU minutes for 94 ns, and the codes about 14 minutes of wall time before the read runs started. The read deck then held 3303 transistors, 1152 of them in eighteen slicers, and the line and path benches that set the codes had no maximum step, so ngspice took their 1 ps print step as the step.

- The sixteen dummy slicers became four instances with m=4: on each clock phase, four with the input high and four low. They have no mismatch in the lane, so each group is the same circuit, evaluated once. This took 768 transistors out, 18 % of the time an iteration (first 8 ns, tt).
- dll_line_tb and strobe_path_tb run at a 5 ps maximum step: four times faster, within 0.3 ps of the 1 ps step (tt).
- KLU cut the factor and solve time from 110 s to 26 s, and the whole analysis from 608 s to 507 s, in the first 15 ns at tt, but a 3 ns read deck at tt then failed its first time step at an ESD diode, which the default solver passed. The lane keeps the default solver.
- With the drivers off, the host pads return the unterminated line's overshoot to the io supply through their ESD diodes, so its net charge came out positive in one tt run and the energy check stopped the lane. The read deck integrates only the current the io supply delivers.

In the whole sign-off run of 2026-12-20 after those changes the lane took 45.5 minutes of wall time at tt (two read runs of 41 minutes each, about 34 CPU minutes each, sharing the cores with the other corners) and blocks up to 24 minutes at ff. The time-outs are now 120 and 45 minutes. These are the benches' time-outs, not limits of the specification.
