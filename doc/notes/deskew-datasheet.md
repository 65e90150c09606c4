# deskew datasheet

deskew delays the fanned-out strobe for one DQ line in two parts: a coarse segment of T/4 that is switched in or bypassed, and a fine part of six current-starved cells with binary-switched cap_cmim loads. Everything that moves with the code or the coarse bit runs on the master DLL's bias (vctrl on the NMOS side, vbp from dll_bias on the PMOS side).

The input inverter drives two reference segments, each a copy of the slave's segment (two dll_cell copies and the 2/1 µm segment inverter), so both taps p and q carry the edge of a master tap. The coarse segment, a third such segment, runs from p to s and is T/4 from tap to tap by the DLL. A transmission-gate mux takes s when coarse is 1 and q when it is 0 into the inverter that drives the first fine cell. Both edges pass a transmission gate alike, and the selected tap carries that inverter's gate whichever it is, so the step stays T/4 (doc/notes/deskew-coarse-step.md). The segment inverts, so the fine part carries the opposite edge at the two settings, and the clock drivers swap the two phases with coarse to keep clk rising on a rising input edge.

The fine cells use ten starving copies a side and 6/3 µm switches, wide enough that the starving devices, not the switches, set the current at ss. Each cell's output carries cmim units of 1.14 µm square (about 2.1 fF), each with its own 0.15 µm bottom-plate switch, 127 units in all. Code 0 is fastest. The cells work in pairs of equal load, so every edge passes one starved rise and one starved fall per pair. A restoring inverter, a split (an inverter against an always-on transmission gate, with a weak cross-coupled pair) and the two tri-state clock drivers follow.

## Ports

| port | dir | function |
|---|---|---|
| in | in | strobe from clk_fanout, a 2/1 µm inverter into two dll_cell inputs |
| coarse | in | static, 1 = vdd adds T/4 |
| code6 ... code0 | in | static fine code, MSB first, 1 = vdd adds load |
| vctrl, vbp | in | master DLL bias |
| clk | out | rises on the rising edge of in at both coarse settings. Two slicer clocks and one deser8 clock |
| clkb | out | complement of clk, same load |
| vdd, vss | supply | |

The fine bits are spread over the cells as follows (units of 2.1 fF).

| bit | A | B | C | D | E | F |
|---|---|---|---|---|---|---|
| 0 | 1 | | | | | |
| 1 | 1 | 1 | | | | |
| 2 | 1 | 1 | 1 | 1 | | |
| 3 | 2 | 2 | 1 | 1 | 1 | 1 |
| 4 | 3 | 3 | 3 | 3 | 2 | 2 |
| 5 | 6 | 6 | 6 | 6 | 4 | 4 |
| 6 | 12 | 12 | 12 | 12 | 8 | 8 |

The bias lines carry 66 starving gates a side (six dll_cell copies and sixty fine copies), about 0.24 pF on vctrl and 0.55 pF on vbp at 9.2 fF/µm².

## Strobe path results

These figures come from benches/blocks/strobe_path_tb.sp through solidstrobe.strobe.strobe_table at fine codes 0, 32, 64, 96 and 127 and both coarse settings (schematic, kit corner headers, vctrl from the dll_line_tb bisection of each corner). The bench drives the strobe from the memory's 40 Ω source over the interposer and pads, through dqs_rx, the slave, clk_fanout and this deskew, with the other eight lines' deskew inputs and their starving gates on the bias lines (1.88 pF on vctrl, 4.40 pF on vbp). The third strobe cycle is measured. Rise is the rising strobe edge at the host pads to clk rising, fall the falling edge to clkb rising.

| corner | vctrl, V | code 0, coarse 0: rise / fall, ps | code 127, coarse 1: rise / fall, ps | fine range, ps | coarse step, ps | duty error, ps | monotonic |
|---|---|---|---|---|---|---|---|
| tt | 0.548 | 1633 / 1632 | 2543 / 2548 | 599 | 309.4 to 316.0 | +6.0 | yes |
| ss | 0.630 | 1912 / 1915 | 2878 / 2887 | 653 | 310.8 to 317.4 | +8.8 | yes |
| ff | 0.490 | 1460 / 1466 | 2328 / 2330 | 552 | 308.6 to 316.8 | +6.5 | yes |
| ss, −20 °C | 0.662 | 2053 / 2048 | 3000 / 3017 | 642 | 303.3 to 325.2 | +17.1 | yes |
| ff, 105 °C, 1.14 V | 0.445 | 1556 / 1571 | 2426 / 2416 | 544 | 296.8 to 326.5 | +18.9 | yes |
| ss, res and cap bcs | 0.618 | 1917 / 1920 | 2788 / 2799 | 558 | 309.6 to 318.2 | +10.8 | yes |
| ff, res and cap wcs | 0.495 | 1449 / 1455 | 2407 / 2407 | 642 | 307.0 to 317.2 | +7.3 | yes |
| limit | | | | ≥ 512 | 302.5 to 322.5 | 20 in size | yes |

The split's skew (clkb rising against clk falling) is the largest over the ten points: 4.2 ps at tt, 6.2 ps at ss, 3.2 ps at ff, 9.6 ps at ss at −20 °C, 3.4 ps at ff at 105 °C and 1.14 V, 6.2 ps at ss with res and cap bcs and 3.2 ps at ff with res and cap wcs, against 5 ps. It is largest at code 0 (doc/notes/deskew-split-skew.md).

- The fine range is code 127 less code 0, the shorter of the two edges.
- The coarse step is coarse 1 less coarse 0 at one code and edge, given as the lowest and highest of the ten.
- The duty error is fall less rise, the distance of the two sampling clocks from half a period, the largest in size at codes 0, 64 and 127 of both settings.
- Monotonic means every delay grows from each measured code to the next at both settings and edges.

## Block results

These figures come from benches/blocks/deskew_tb.sp (schematic, the same headers and vctrl) with `in` driven through 100 Ω with 50 ps edges and 45 fF on each of clk and clkb. The bench has since been changed to drive `in` through the drawn slave segment, and its duty figure is now the fall delay less the rise delay from `in` (doc/notes/crossed-drawn-lines-benches.md); the figures below were not rerun with it at tt, ss and ff. Delays are from in to clk at coarse 0, the mean of the rising and falling edges. The LSB is the largest step between adjacent codes over the sampled pairs 0/1, 1/2, 2/3, 3/4, 7/8, 15/16, 31/32, 47/48, 63/64, 64/65, 79/80, 95/96, 111/112 and 126/127.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| vctrl, V | 0.548 | 0.630 | 0.490 | |
| code 0, ps | 1049 | 1214 | 950 | |
| code 127, ps | 1641 | 1866 | 1495 | |
| fine range, ps | 592 | 651 | 545 | ≥ 512 |
| largest step, ps | 6.36 | 6.84 | 5.86 | ≤ 8 at ss |
| smallest step, ps | 4.25 | 4.50 | 3.77 | > 0 (monotonic) |
| coarse step, ps | 309.5 to 315.7 | 310.8 to 318.3 | 302.0 to 324.4 | 302.5 to 322.5 |
| clk to clkb skew, ps | 9.9 | 13.5 | 5.5 | ≤ 5 |
| duty error of clk, ps | 5.2 | 5.4 | 10.1 | rise and fall ≤ 10 apart |
| restore, split and drivers, ps | 303 | 401 | 238 | 40 tt, 55 ss (open) |

deskew_tb takes about 10 CPU minutes a corner (600 to 620 s on a loaded 8-core host), because it runs 27 transients.

The largest step at ss meets the 8 ps limit, and every sampled pair steps up. The coarse step here is taken at codes 0, 64 and 127 with the bench's sharp input and 45 fF loads, and at ff it comes out 8 ps wider than in the strobe path. The strobe path's figure is the one the lane sees. The skew is over its limit at tt and ss (doc/notes/deskew-split-skew.md).

benches/blocks/deskew_step_tb.sp steps the code by 8 LSB every 8 cycles of an 800 MHz clock through 40, 48, 56, 64, 72 and back, each step 137 ps later in the clock phase than the one before, with the coarse segment bypassed. At tt, ss and ff all 72 input edges came out at clk (0 lost or added), and the narrowest clk pulse was 528, 535 and 525 ps (schematic, 150 to 175 CPU s a run). Larger code jumps and changes of the coarse bit while the strobe runs were not run; the coarse bit changes only while the deserialisers are held in reset.
