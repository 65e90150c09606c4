# deskew: large step at the major carries from the restore

With the bank bits spread as evenly as the binary weights allow over six cells, the line delay measured at the last cell's output crossed 1.8 ps at the 31 to 32 carry, while the delay from in to clk stepped 8.6 ps there (deskew_tb, tt, vctrl 0.554 V, schematic). The two steps add up to two average LSBs, so the line itself was smooth but the restore was not.

The restore switches on the ramp of the last cell. At 31 that cell held 3 units and at 32 it held 5, a jump far larger than the one-LSB change of the whole line, so its slope and with it the restore's delay jumped at the carry.

The last pair of cells (E and F) now takes exactly one eighth of bits 3 to 6, and the first four cells take bits 0 to 2 and the rest, so the slope at the restore follows the code. The bench now takes the LSB from the delay in to clk, which is what the slicers see. With this change and the wider switches of deskew-slow-corner-current.md, the largest step from in to clk over all sampled pairs is 5.6 ps at tt and 7.5 ps at ss (deskew_tb, vctrl 0.542 and 0.614 V, schematic).
