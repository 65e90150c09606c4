# deskew: cells stop swinging beyond a quarter period

With two starved cells the deskew never reached 800 ps. At tt (deskew_tb, vctrl 0.554 V, schematic) the line delay flattened at about 630 ps and from code 63 upwards clk stopped toggling. A four-cell line reached 922 ps at tt but failed the same way at ss (vctrl 0.632 V) from code 112, where the last cell's output swung only between 0.25 and 1.12 V and the restore missed edges.

A starved cell with a large load ramps at a nearly constant current. Once its delay approaches a quarter of the period (312 ps), the next input edge arrives before the node has reached the rail, the swing shrinks and the delay saturates, so each cell can contribute at most about 250 ps at its slowest corner.

We now use six cells, so that the heaviest cell (26 units of 127) stays near 170 ps at ss even at code 127. The extra cells lengthen the minimum delay, which is recorded in deskew-minimum-delay.md.
