# Read lane: operating point lost the start voltage

**Failed.** A `signoff sim` lane run at tt on 2026-12-20 (deskew 117, trim 32, vref 35, with the reworked VREF DAC) read no words: the sampling clocks never toggled, and vctrl sat at 0.329 V for the whole 121 ns instead of starting at the open-loop lock voltage of 0.548 V. The lane stopped with "0 word clock edges hold fewer than 8 words sent after the settle".

**Cause.** ngspice's operating point failed dynamic gmin stepping, true gmin stepping and source stepping, and fell back to a transient start, which does not hold the `.ic` on vctrl. At 0.329 V the starved cells of the slave and the deskew pass no edge. Whether the operating point converges depends on small details of the deck. These are scratch runs of the first 20 ps of the read deck at tt, schematic:

| deck | result |
|---|---|
| the failed run's deck | transient start, vctrl lost (the run itself) |
| the same, vctrl 0.54800 V in place of 0.54797 V, dummy slicers' clock 0.5 ps earlier | dynamic gmin stepping, 2369 iterations |
| the same with PWL bench sources | transient start |
| the failed run's deck, with the 16-transistor deser8 flip-flops | source stepping, 4078 iterations, vctrl kept |
| the failed run's deck, 1 GΩ from every node to ground (`rshunt=1e9`) | transient start, no solution |
| the failed run's deck with KLU | transient start, no solution |
| the present netlist with the coarse deskew (deskew 107, coarse 0), same deserialiser, 1 TΩ shunts | transient start, vctrl lost |
| the same, 1 GΩ shunts | dynamic gmin stepping, 913 iterations, vctrl kept |

The deserialiser matters. The failed run used the 260-transistor deserialiser tried for run time (deser8-energy.md). On the present netlist's deck (deskew 64, trim 32, vref 35, 1 GΩ shunts) the operating point with that deserialiser fell over to a transient start at ss and ff, with the 308-transistor one at ss, and with deser8 as committed it converged by dynamic gmin stepping at tt, ss and ff (1159, 1009 and 1635 iterations, vctrl kept).

**Fix, in part.**
- deser8 keeps its 16-transistor flip-flop.
- The read deck sets `.option rshunt=1e9`, 1 GΩ from every node to ground (at most 1.2 nA, which moves the master's static phase error by about 0.03 ps against a 20 µA pump). It made one tt deck converge and did not rescue another, so it is no cure.
- The lane checks that vctrl starts within 1 mV of the voltage it was given and stops with an error otherwise, so a lost start voltage is never read as a lane result.

**Open.** The operating point of the read deck is not robust. Candidates are a `.nodeset` for the latches, whose state the transient sets anyway, or a bench that finds which block's operating point fails.

## With and without shunts, by corner

**Failed.** In the `.ci/run` of commit 682081f on 2026-12-20 the ss read deck (deskew 55, coarse 0, trim 32, vref 74, the new DLL and deskew) found no operating point: gmin and source stepping failed, then the transient start, at the memory-side ESD diode of DQ. The tt and ff decks of the same run converged with their 1 GΩ shunts.

Scratch runs of the first 20 ps of those decks, schematic:

| deck | with `rshunt=1e9` | without |
|---|---|---|
| ss | no operating point (the run itself) | dynamic gmin stepping converged |
| tt | converged (the run itself) | dynamic gmin stepping failed, true gmin stepping still going after several minutes |
| ff | converged (the run itself) | dynamic and true gmin stepping failed |

**Fix.** `read_part` runs a deck with the shunts first and, where ngspice finds no operating point or starts the transient without one, runs it again without them. A transient start is caught in the log as it happens and the run is stopped, so a lost start voltage costs minutes, not a whole read run. The operating point is still not robust, so lane_operating_point stays in signoff/pending.
