# deskew datasheet

deskew delays the fanned-out strobe for one DQ line. Six current-starved cells run on the master DLL's bias (vctrl on the NMOS side, vbp from dll_bias on the PMOS side); their starving devices are copies of dll_cell's, fourteen per side. Each cell's output carries binary-switched cap_cmim units of 1.14 µm square (about 2.1 fF), each with its own 0.15 µm bottom-plate switch, 127 units in all. Code 0 is fastest and code 127 slowest. The cells work in pairs, so every edge passes one starved rise and one starved fall per pair. An inverter restores the last cell's ramp, a split (an inverter against an always-on transmission gate, with a weak cross-coupled pair) makes the two phases, and one inverter per phase drives the slicer clocks.

## Ports

| port | dir | function |
|---|---|---|
| in | in | strobe from clk_fanout |
| code6 ... code0 | in | static delay code, MSB first, 1 = vdd adds load |
| vctrl, vbp | in | master DLL bias |
| clk | out | rises on the rising edge of in. Two slicer clocks and one deser8 clock |
| clkb | out | complement of clk, same load |
| vdd, vss | supply | |

Bits are spread over the cells as follows (units of 2.1 fF).

| bit | A | B | C | D | E | F |
|---|---|---|---|---|---|---|
| 0 | 1 | | | | | |
| 1 | 1 | 1 | | | | |
| 2 | 1 | 1 | 1 | 1 | | |
| 3 | 2 | 2 | 1 | 1 | 1 | 1 |
| 4 | 3 | 3 | 3 | 3 | 2 | 2 |
| 5 | 6 | 6 | 6 | 6 | 4 | 4 |
| 6 | 12 | 12 | 12 | 12 | 8 | 8 |

## Results

All figures come from benches/blocks/deskew_tb.sp (schematic, signoff sim) at each corner's locked vctrl (0.542, 0.614 and 0.487 V), with `in` driven through 100 Ω with 50 ps edges and 45 fF on each of clk and clkb. Delays are from in to clk, the mean of the rising and falling edges. The LSB is the largest step between adjacent codes over the sampled pairs 0/1, 1/2, 2/3, 3/4, 7/8, 15/16, 31/32, 47/48, 63/64, 64/65, 79/80, 95/96, 111/112 and 126/127. Restore and split is the delay from the last cell's output at mid-supply to clk, the larger of codes 0 and 127.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| code 0, ps | 443 | 579 | 354 | ≤ 120 (open) |
| code 127, ps | 1017 | 1327 | 823 | ≥ 800 |
| largest step, ps | 5.6 | 7.5 | 4.5 | ≤ 8 at ss |
| smallest step, ps | 4.0 | 5.2 | 3.2 | > 0 (monotonic) |
| clk to clkb skew, ps | 2.6 | 2.2 | 1.4 | ≤ 5 |
| duty error of clk, ps | 11.1 | 15.5 | 6.9 | open against the 20 ps total |
| restore and split, ps | 223 | 306 | 169 | 40 tt, 55 ss (open) |

benches/blocks/deskew_step_tb.sp steps the code by 8 LSB every 8 cycles of an 800 MHz clock through 40, 48, 56, 64, 72 and back, each step 137 ps later in the clock phase than the one before. At tt, ss and ff all 72 input edges came out at clk (0 lost or added), and the narrowest clk pulse was 563, 549 and 556 ps. The bottom-plate switches leave each off unit floating on its plate, and no charge-sharing glitch was seen at these steps. Larger code jumps were not run.
