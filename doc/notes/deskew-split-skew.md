# deskew: clk to clkb skew over 5 ps at the slow corners

The split must hand the two slicer clocks over within 5 ps of each other. In the strobe path (strobe_path_tb through strobe_table, schematic) clkb rises within 4.2 ps of clk falling at tt, 3.2 ps at ff and 3.4 ps at ff at 105 °C, but 6.2 ps at ss, 6.2 ps at ss with res and cap bcs and 9.6 ps at ss at −20 °C, each the worst of the ten measured points and each at fine code 0. At code 127 the same corners give 2.0, 1.8 and 5.4 ps. deskew_tb, with 45 fF on each clock and a sharp input, gives 9.9 ps at tt and 13.5 ps at ss, the worst over its 24 codes at coarse 0.

The first cut measured 2.2 ps at ss (deskew_tb). Since then the split has grown to a 4/2 µm inverter and transmission gate, because each phase now drives two tri-state clock drivers that swap with the coarse bit. That the skew changes with the code suggests that the restoring inverter's edge, which is sharpest at code 0, reaches the two sides of the split differently. This has not been checked with a run.

No resizing has been tried yet. The row stays open with the figures above. Sizing the split's transmission gate against its inverter at ss, with the cross-coupled pair widened to hold the crossings together, is the first thing to try.
