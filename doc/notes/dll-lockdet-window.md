# dll_lockdet: early side of the window never tripped

**Failed.** On the loaded master bench at ss, lock rose 375 ns after start while the feedback edge was still 152 ps ahead of the reference, and the loop was still moving by about 1 ps a period (dll_master_tb, ss, 20 ps step, schematic). A sweep of the feedback offset from −200 to +200 ps over 160 periods (scratch deck around dll_lockdet alone, ss, schematic) showed why: the detector accepted every offset from −200 ps to +92 ps. The early check sampled the delayed feedback with the undelayed reference, so the flip-flop's setup time widened the early side of the window by as much as it narrowed the late side, and at ss the early side never closed. The reference input also carried the counter's gate, which the feedback input did not.

**Fix.** The early check now samples the reference with the delayed feedback, the mirror image of the late check (feedback sampled with the delayed reference). Each flip-flop takes a plain data input and a delayed clock, so its setup time narrows both sides alike. A dummy NOR gate on the feedback input matches the counter's gate on the reference input. The window delay is unchanged (two inverters, 0.2 µm long).

| step | tt | ss | ff |
|---|---|---|---|
| first cut | | −200 (not closed) to +92 ps | |
| mirrored early check | | −26 to +89 ps | −19 to +52 ps |
| dummy gate on the feedback input (kept) | −42 to +52 ps | −47 to +64 ps | −31 to +36 ps |

Same scratch sweep, schematic, 2.5 ps steps; the offset is the feedback edge's delay after the reference edge at the detector's inputs. About 5 to 9 ps of skew towards late remains. The window follows the corner, because its delay is a pair of plain inverters, and at ss it is wider than the 40 ps of the plan.

With the early side working, lock at tt rises 465 ns after start instead of 415 ns (dll_master_tb, tt, 20 ps step, schematic).
