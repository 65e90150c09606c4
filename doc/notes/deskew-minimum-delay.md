# deskew: minimum delay and the restore, split and buffer stage are far over budget

The specification's span asks for a delay of 120 ps or less at code 0, and the path budget gives the restore, split and slicer clock buffer 40 ps at tt and 55 ps at ss. The six-cell deskew measures 443 ps from in to clk at code 0 and 223 ps from the last cell's output to clk at tt (deskew_tb, vctrl 0.542 V, schematic). Both are open.

Each starved cell at code 0 costs about 40 ps at the DLL's bias, because its own switch devices, the next cell's input and the off bank (a 0.15 µm switch junction under every unit, about 7 % of the unit) load it. The line needs six cells to reach 800 ps at ff without any cell passing a quarter period at ss (deskew-quarter-period.md), so the line alone is about 250 ps at code 0. The restore then switches on a ramp of 150 to 300 ps, and a plain inverter of this kit needs 40 to 60 ps a stage at these fan-outs, so three stages (restore, split, clock buffer into about 45 fF) take 180 to 300 ps.

The whole strobe path at code 0 (dqs_rx 158 ps, slave 312.5 ps, clk_fanout 156 ps and deskew 443 ps at tt, about 1070 ps) is therefore longer than the three quarters of a period it is sized to, and the architecture's timing needs a decision: either the path is sized to five quarters (the next sampling edge of the same polarity), or the fixed part moves out of the deskew. A first cut cannot close this by sizing.
