# Strobe path: duty error of the sampling clocks

The two slicers of a bit share one deskew code, so the falling-edge slicer's clock (clkb rising) must follow the rising-edge slicer's clock (clk rising) by half a period within 20 ps. We measure it as the duty error, the delay from the falling strobe edge to clkb rising less the delay from the rising strobe edge to clk rising, both at the host pads. The strobe source in the bench is high for exactly half a period, so this is also the spacing of the two sampling clocks less 625 ps.

## What was wrong

The first lane reported 78 ps at ss (code 38) and 79 ps at ff (code 8), and 2 ps at tt (code 117). We reran strobe_path_tb with the old deskew, eight strobe cycles and a crossing time at every stage (schematic, vctrl 0.630 V at ss and 0.490 V at ff from the dll_line_tb bisection). Each line gives the delay through dqs_rx, the slave, clk_fanout, the deskew's cells and its restore to clock stage, in ps.

| edge | dqs_rx | slave | fan-out | deskew cells | restore to clk | total |
|---|---|---|---|---|---|---|
| ss, first rising edge after rest | 176.0 | 309.8 | 233.9 | 638.3 | 243.7 | 1601.7 |
| ss, first falling edge | 180.7 | 306.0 | 240.1 | 552.0 | 245.2 | 1523.9 |
| ss, third rising edge | 162.0 | 308.5 | 233.6 | 555.5 | 240.9 | 1500.6 |
| ss, third falling edge | 180.8 | 306.2 | 240.1 | 555.4 | 245.3 | 1527.7 |
| ff, first rising edge after rest | 74.6 | 316.3 | 134.0 | 325.4 | 129.0 | 979.3 |
| ff, third rising edge | 68.9 | 315.2 | 134.2 | 248.4 | 126.3 | 893.1 |
| ff, third falling edge | 75.8 | 309.6 | 141.1 | 244.3 | 130.6 | 901.4 |

Two things add up to the reported figure.

- The bench compared the first rising strobe edge after rest with the first falling edge, and the first edge after rest is 83 ps (ss) and 77 ps (ff) slower through the deskew cells than every later edge. The cause is the off load units. An off unit's bottom plate floats, and at rest it leaks down to ground while its top plate sits high. The first falling ramp drives that plate below ground, the off switch conducts, and the unit loads the cell as if it were on. From the second edge on, the plate swings between its own levels and the unit stays off. The same run at ss with every unit on (code 127) shows 11 ps of first-edge slowing, and with every unit off (code 0) 98 ps. A read preamble of two toggles hides the effect, so we measure the third cycle. It does mean that the first strobe edge after an idle bus must never sample data.
- Settled, the rising and falling paths still differed by 27.1 ps at ss and 8.3 ps at ff (third cycle). dqs_rx gave 18.8 and 6.9 ps, clk_fanout 6.5 and 6.9 ps, the slave −2.3 and −5.6 ps, the deskew's cells −0.1 and −4.1 ps and its restore, split and clock buffer 4.4 and 4.3 ps.

## What we changed

- strobe_path_tb measures the third strobe cycle and takes the falling edge at clkb rising, the clock the second slicer uses. It still prints the first rising edge after rest (strobe_path_first_rise_ps).
- dqs_rx: the output mirror (Xpm) goes from 8 µm to 10 µm, so amp rises as fast as it falls. In the new path its rise and fall differ by 4.3 ps at tt, 4.5 ps at ss and 2.1 ps at ff (strobe_path_tb with per-stage crossings and an earlier cut of the new deskew, code 64, coarse 0, schematic).
- clk_fanout: the driver's NMOS goes from 6 µm to 8 µm. Its rise and fall now differ by −1.7 ps at tt, −4.8 ps at ss and 1.1 ps at ff (same runs).
- deskew: every fixed stage was sized for equal rise and fall (doc/notes/deskew-datasheet.md), the starved cells come in pairs of equal load, and the two reference segments that make the coarse taps pair their cells as the slave does.

## Results

Figures from strobe_path_tb at codes 0, 64 and 127 and both coarse settings, through solidstrobe.strobe.strobe_table (schematic, kit corner headers, vctrl from the dll_line_tb bisection of each corner). The duty error is the one largest in size over those six points.

| corner | duty error, ps | first edge after rest, code 0 / 127, ps late |
|---|---|---|
| tt | +6.0 | 130 / 32 |
| ss | +8.8 | 126 / 35 |
| ff | +6.5 | 135 / 23 |
| ss, −20 °C | +17.1 | 121 / 42 |
| ff, 105 °C, 1.14 V | +18.9 | 145 / 25 |
| ss, res and cap bcs | +10.8 | 114 / 29 |
| ff, res and cap wcs | +7.3 | 152 / 28 |

The limit holds at every corner. At tt, ss and ff the two slicers' shared part (receiver, slave, fan-out, reference segments) contributes 3 to 4 ps, and the fine chain, whose rise and fall difference enters with opposite signs at the two coarse settings, the rest. The crossed temperatures come within 3 ps of the limit, for the reason given in doc/notes/deskew-coarse-step.md.

The first rising edge after rest is still late, as the last column shows (strobe_path_first_rise_ps less the settled rise, coarse 0). The slowing is largest with every unit off, as in the first cut, so the first strobe edge after an idle bus must not sample data.
