# Deskew fault: a short bench for the coarse pair

The deskew fault (tests/faults/deskew_coarse_wire.patch, 4 fF in place of 1 fF on the direct path's two cells) used to fail timing_margin, which the blocks bench printed. With the locked rows read from the lane, that fault would rerun a whole lane at ss, about an hour of CI. It now aims at a short command bench, `coarse` (`python3 -m solidstrobe.lane coarse`), and a project row of the model on it.

## The bench

- benches/blocks/coarse_pair_tb.sp sets vctrl open-loop by bisection so that the drawn master line (lin to tap3) holds one period, then measures the deskew from its input to the mux output f0 with the coarse segment bypassed and in, on the fifth cycle, both input edges. The difference is the coarse step. Each hop (c0, the tap, the segment, f0) takes the first crossing after the one before, so no hop comes near half a period.
- pulse_read_tb gives the read pulses, and the model builds the worst-case DBI eye of a line of the byte.
- solidstrobe/model/centre.py places the point that training reaches: the middle of the failing band between two eyes at VREF, moved by the coarse step. The figure coarse_flip_margin_ui is that point's smaller side to the eye at its mid level, less 14 ps of clock jitter (2 ps rms at Q = 7.03), the worse of the two steps.

## First bar did not catch the fault

With a bar of 0.2 UI (the specification's timing margin) the fault passed at every corner. Runs of `signoff sim signoff/solidstrobe.toml coarse` on 2026-12-22, extracted lines, deskew schematic:

| | tt | ss | ff |
|---|---|---|---|
| coarse step rise / fall, clean | 312.1 / 320.6 ps | 320.2 / 318.7 ps | 309.4 / 322.1 ps |
| coarse_flip_margin_ui, clean | 0.4462 | 0.4468 | 0.4438 |
| coarse step rise / fall, fault | 181.8 / 170.3 ps | 171.3 / 151.1 ps | 183.8 / 206.3 ps |
| coarse_flip_margin_ui, fault | 0.2316 | 0.2009 | 0.2533 |
| eye width at the mid level | 0.963 UI | 0.963 UI | 0.963 UI |
| bench CPU, clean | 122 s | 149 s | 148 s |

The eye at its mid level is 0.96 UI wide, so a flip that misses the eye's middle by 140 to 160 ps still leaves 0.2 UI. The 0.2 UI bar of the timing margin row holds the whole budget at the trained VREF, where the eye is narrower, and it is not the bar for the flip alone.

## Fix

The row coarse_flip_margin holds the flip to 0.4 UI at tt, ss and ff. A coarse step within the deskew's 10 ps of T/4 leaves about 0.44 UI on this eye, so the bar allows the flip about 35 ps. The clean bench passes with about 0.044 UI to spare, and the fault fails at every corner (0.20 to 0.25 UI).
