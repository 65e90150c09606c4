# dqs_rx datasheet

dqs_rx receives the read strobe pair and hands the slave line a sharp single-ended edge. Two mirror-loaded differential pairs sit in parallel, an NMOS pair for the upper common modes and a PMOS pair for the lower ones. Each tail takes its gate from its own load diode, so the receiver biases itself without a reference. The two pairs sum their currents on one node, which drives the segment restoring inverter (PMOS 2 µm, NMOS 1 µm), so the slave line's first cell sees the same edge as every segment of the master.

## Ports

| port | dir | function |
|---|---|---|
| dqs_t, dqs_c | in | strobe pair from the pads, 0.3 to 0.9 V common mode |
| en | in | high: receiver on. Low: both tails off, clk_s held low |
| clk_s | out | rises when dqs_t rises above dqs_c. Drives the slave line's first dll_cell |
| vdd, vss | supply | |

## Results

All figures come from benches/blocks/dqs_rx_tb.sp (schematic, signoff sim), with ±0.15 V on each leg, 100 ps edges, 40 Ω sources and 200 fF of pad at each input, one dll_cell and 5 fF of wire on clk_s. vctrl for the load cell was 0.542, 0.614 and 0.487 V. The worst of the three common modes (0.3, 0.6, 0.9 V) is given.

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| delay, ps | 158 | 238 | 105 | 90 tt, 130 ss (open) |
| duty error, ps | 14.2 | 14.8 | 15.3 | 5 (open) |
| supply current, µA | 221 | 145 | 387 | 400 |

The delay is shortest at 0.6 V common mode (139 ps at tt) and longest at 0.3 V. The reasons for the open rows are in dqs_rx-delay.md.
