# Strobe path: sampling at five quarters of a period

**Failed.** The strobe path is sized to three quarters of a period (937.5 ps) near mid deskew code, so that each bit is sampled by the strobe edge of the opposite polarity. The first cut is longer than that at deskew code 0: 1082 ps at tt, from the host pads to the sampling clock, and 1602 ps at code 127 (strobe_path_tb in the lane's tt run, vctrl from dll_line_tb, schematic). dqs_rx, clk_fanout and the deskew's restore, split and clock buffer are each three to five times their budget (dqs_rx-delay.md, clk_fanout-delay.md, deskew-minimum-delay.md).

**Cause.** Every fixed stage of the path is a kit inverter chain driving tens of femtofarads, at 40 to 60 ps a stage, and the deskew needs six starved cells to reach 800 ps at ff, so its code-0 delay is about 250 ps before its restore stage.

**What the lane does.** A bit centre lies every half period, at 937.5 + k × 625 ps after the strobe edge. The lane script takes the first bit centre that lies inside the deskew's range with 20 ps to spare at each end. At tt that is 1562.5 ps, reached at code 117: the rising-edge slicer then samples the bit launched by the next rising strobe edge instead of the falling one, which needs one more strobe cycle after a burst. Near the top of the range, training could not find the late eye edge at tt. In the whole sign-off run of 2026-12-20 the path spans 1349 to 2042 ps at ss (5T/4 at code 38) and 912 to 1328 ps at ff (3T/4 at code 8), so the sampled edge changes between corners, and the read lane met 0 errors in 128 bits at all three (whole run of 2026-12-20, after doc/notes/read-settle-word.md). The rising and falling paths differ by 78 and 79 ps at ss and ff, far over the 20 ps duty budget. Those two figures compared the first rising edge after rest with the first falling edge, and are explained and repaired in doc/notes/strobe-path-duty.md.

**Since then.** The architecture now places the sampling point modulo one UI, and each deskew has a coarse segment of T/4 and a fine range of more than T/4 + 200 ps (doc/notes/deskew-datasheet.md), so no corner needs a particular strobe edge.

**Open.** Either the fixed part of the path is shortened to its budget, or the architecture's timing is revised to five quarters of a period with a deskew range placed around it. Both are listed in signoff/pending (strobe_path_three_quarters, deskew_span).
