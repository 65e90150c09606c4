# clk_fanout datasheet

clk_fanout takes the slave line's output and drives the nine deskew inputs of the byte (eight DQ lines and DBI; in the lane one is live and eight are loads) plus the clock wire. It is three inverters, so out is the inverse of in. The first stage has exactly the gates of a dll_cell input (PMOS 1 µm, NMOS 0.5 µm, about 3 fF), so the slave line's last segment sees the same load as every segment of the master.

## Ports

| port | dir | function |
|---|---|---|
| in | in | slave line output, loads it like one dll_cell input |
| out | out | inverted in, drives nine deskew inputs and 20 fF of wire |
| vdd, vss | supply | |

## Results

All figures come from benches/blocks/clk_fanout_tb.sp (schematic, signoff sim), driven through a segment inverter and loaded by nine deskew instances at code 64 (one with 45 fF on each clock), at each corner's locked vctrl. The bench now drives clk_fanout through the drawn slave segment (doc/notes/crossed-drawn-lines-benches.md); the figures below were not rerun with it at tt, ss and ff.

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| delay, ps | 156 | 218 | 115 | 40 tt, 55 ss (open) |
| rise minus fall delay, ps | 3.9 | 7.2 | 3.8 | |
| duty error, ps | 2.9 | 5.9 | 2.0 | |
| supply current, µA | 187 | 173 | 202 | |

The reasons for the open delay are in clk_fanout-delay.md.
