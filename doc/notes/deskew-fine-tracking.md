# deskew: fine range at ff short while ss was near its LSB limit

The six-cell deskew of the first lane spanned 574 ps at tt, 748 ps at ss and 469 ps at ff from code 0 to code 127 (deskew_tb at each corner's locked vctrl, schematic). The fine part must cover T/4 + 200 ps (512 ps) at every corner, so ff was short, and at ss the largest step was already 7.5 ps against 8 ps. Making every unit larger would have fixed ff and broken the LSB at ss.

The cmim units move by ±10 % between the cap corners, which alone gives a ratio of 1.22 between the ss and ff spans. The rest of the 1.6 came from the switch devices. They were 4/2 µm against fourteen 3.5/1.5 µm starving copies, a third of the replica's switch-to-starve ratio, so at ss the switches set the cell current and it stopped following vctrl (doc/notes/deskew-slow-corner-current.md).

We ran the cells with the same banks and 8/4 µm switches (deskew dev bench, codes 0 and 127, coarse 0, schematic). The span fell to 478 ps at ss and 395 ps at ff, a ratio of 1.21, so with wide switches the span follows the DLL and only the cap corner is left. The cells now use ten starving copies and 6/3 µm switches, which lengthens every unit's step by about 1.4 and keeps the same ratio. The span is 599 ps at tt, 653 ps at ss and 552 ps at ff, and 544 ps at ff at 105 °C and 1.14 V, the shortest of the seven corners (strobe_path_tb through strobe_table, code 127 less code 0, the shorter edge and coarse setting, schematic). The largest step at ss is 6.8 ps (deskew_tb at ss).

The wider switches load the previous cell more, so the code-0 delay of the deskew rose. The architecture no longer limits it, because the sampling point is placed modulo one UI.
