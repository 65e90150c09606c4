# eye_train: a fine range longer than one UI

**Failed.** With the strobe path shared by strobe_path_tb and the read deck (doc/notes/strobe-path-lane-offset.md), the model's tables at tt put each slicer's failing band at VREF code 64 twice in the fine range at coarse 0, about 103 codes apart (one UI). On lines 3 and 7, F's first band starts at code 0, so it is cut, and F's first whole band is its second one (99 to 109), while R's first whole band is its first (1 to 11). The scan keeps each slicer's first whole band, so those lines paired two crossings a UI apart. Their middle at coarse 0 (56) lay nearer code 64 than the true pair at coarse 1, so the band choice took it and centred the line on a crossing. The edge search then met a bracket whose low bound lay above its high bound; `high - low` in 7 bits wrapped to a large number, the bracket never closed, and training stayed busy with progress pulses, so phy_seq's time-out never ran out (the tt lane run of branch strobe-work, build/lane_tt, status 0 at 20,000 cycles and again at 400,000).

On the tables of the `.ci/run` of b8f11aa the fine range was already about 1.3 UI at tt, ss and ff, and every slicer showed two bands at one coarse setting; all the bands lay clear of codes 0 and 127 there, so both slicers' first bands were one crossing.

**Fix.** (rtl/eye_train.sv)

- A coarse setting counts as a line's pair only when both slicers' bands are whole and their middles lie within PAIR_REACH (24 codes) of each other. R and F differ by 1 to 5 codes on the model's tables; one UI is 97 to 105 codes at tt, ss and ff. A pair a UI apart is not taken, and the other coarse setting, half a UI away, then holds each slicer's band clear of the range's ends.
- The edge search closes a bracket whose low bound is not below its high bound, so it ends whatever its registers hold.
- The mapped logic grows by 122 cells (flow/synth.tcl: 11,675 against 11,553) and no flip-flop.

**Checks.**

| run | before | after |
|---|---|---|
| logic bench case wide_range (6 ps codes, F cut by code 0 on lines 0 and 4, R cut by code 127 on line 1) | 19 of 29 checks failed, status 0 at 20,020 cycles | pass, 4,876 cycles |
| `solidstrobe.logic train` on the tt tables of the strobe-work lane run | status 0 at 20,000 cycles | status 1, 5,042 cycles, the model's own codes within one fine code |
| whole logic bench, 2026-12-21 16:45 | | `failures = 0`, `cases = 1223` |

A scratch sweep of 48 generated tables (random crossings, LSB 4.5 / 6 / 7.5 / 9 ps, R to F offset up to ±20 ps, fixed seed 7) trained every one; those tables are not committed and no gate rests on them.
