# Lane: over its time-out on a slower host

**Failed.** On a clean clone on a 2.0 GHz host, the whole sign-off run stopped the lane at its 60-minute time-out at every corner, and blocks at ff at its 20-minute time-out, so the lane rows gave no value and signoff ended FAIL. Each read run had used about 45 CPU minutes for 94 ns of simulated time, and the codes about 14 minutes of wall time before the read runs started.

**Cause.** The read deck held 3303 transistors, 1152 of them in eighteen slicers, and ngspice spends nearly all its time loading the PSP models: about 45 ms a Newton iteration, 140 time points a nanosecond, 3.5 iterations a point (read deck at tt, first 15 ns, `rusage all`). The line and path benches that set the codes had no maximum step, so ngspice took their 1 ps print step as the step: 34 000 iterations for a 12 ns line run.

**Fix.**
- The sixteen dummy slicers are four instances with m=4: on each clock phase, four with the input high and four low. They have no mismatch in the lane, so each group is the same circuit, evaluated once. This took 768 transistors out, 18 % of the time an iteration (first 8 ns, tt).
- Two read runs of four words, 128 bits in all, half a PRBS7 period apart; the lane prints how many places of the period they compared between them.
- dll_line_tb and strobe_path_tb run at a 5 ps maximum step: four times faster, within 0.3 ps of the 1 ps step (tt).

**Not used.** KLU cut the factor and solve time from 110 s to 26 s, and the whole analysis from 608 s to 507 s, in the first 15 ns at tt, but a 3 ns read deck at tt then failed its first time step at an ESD diode, which the default solver passed. The lane keeps the default solver.

**Met on the way.** With four words a run, the host's io supply took back 2.6 fC net in one tt read run: with the drivers off, the pads return the unterminated line's overshoot through their ESD diodes, and the energy check stopped the lane on a charge that was not delivered. The read deck now integrates only the current the io supply delivers.

**Result.** In the whole sign-off run of 2026-12-20 after these changes and doc/notes/read-settle-word.md, the lane took 45.5 minutes of wall time at tt (two read runs of 41 minutes each, about 34 CPU minutes each, sharing the cores with the other corners) and blocks up to 24 minutes at ff. The time-outs are now 120 and 45 minutes. These are the benches' time-outs, not limits of the specification.

**Still open.** The lane is far over its budget of about 10 CPU minutes a corner (signoff/pending, lane_cpu_time).
