# DLL lines layout

The master and slave delay lines are drawn by `layout/dll_lines.py`, a klayout.db script that places the kit's PCells (library SG13_dev) at the schematic's sizes. `make layout` writes `build/layout/dll_master_line.gds` and `build/layout/dll_slave_line.gds`; the GDS is never committed. `signoff/dll_lines.toml` judges both lines on DRC, LVS and extraction, and simulates them extracted in its `slave` bench. `signoff/solidstrobe.toml` gives both lines their layout keys, so `blocks` and `lane` simulate the extracted lines at every corner.

## Floorplan

Every leaf is drawn once. The starved cell (`dll_line_cell`, the devices of `dll_cell`) and the segment inverter (`dll_line_inv`) make up one segment (`dll_line_seg`). The master line places that segment four times and a fifth time as its output stage, which loads tap3 as a next segment does. The slave line places the same segment once, so the slave's devices, wiring and strap loads are the master's by construction. Its output load is the next stage's input, as each master tap is loaded by the next segment.

The same drawn segment (an instance of dll_slave_line) is also dll_master's reference path and the deskew's coarse segment, because a schematic copy of a line stage no longer matches the extracted line (doc/notes/dll-lines-extracted.md).

Each leaf draws its own supplies, straps and taps across its full pitch, so neighbours join by abutment and no routing is drawn above the leaves.

| band (bottom to top) | y, um | layer | contents |
|---|---|---|---|
| vss rail | 0.00 to 0.60 | Metal1 | p+ substrate tap underneath |
| vctrl strap | 0.90 to 1.20 | Metal2 | NMOS starve gates, by poly pad, contact and Via1 |
| NMOS row | from 1.40 | | starve 1.5/0.26, switch 0.5/0.13, inverter 1/0.13 |
| signal track | 3.15 to 3.45 | Metal1, poly | each output to the next input gate |
| PMOS row | from 3.70 | | starve 3.5/0.26, switch 1/0.13, inverter 2/0.13 |
| vbp strap | 7.40 to 7.70 | Metal2 | PMOS starve gates |
| vdd rail | 8.00 to 8.60 | Metal1 | n+ well tap underneath, NWell from 3.30 |

The NWell edge sits 0.4 um above the tallest NMOS active. The signal chain stays on Metal1 and poly, so a segment has no via in its path.

## Ports

| port | layer | master | slave |
|---|---|---|---|
| in | Metal1, signal track | left end | left end |
| tap0 to tap3 | Metal1, signal track | segment outputs | |
| out | Metal1, signal track | fifth segment | segment output |
| vctrl, vbp | Metal2 straps | left end | left end |
| vdd, vss | Metal1 rails | left end | left end |

## Results

The figures are from `signoff run signoff/dll_lines.toml` of 2026-12-20 (extracted layout, capacitance only).

| figure | dll_master_line | dll_slave_line |
|---|---|---|
| size | 29.37 x 8.91 um | 6.13 x 8.91 um |
| area | 261.7 um² | 54.6 um² |
| wiring capacitance, extracted | 35.2 fF | 7.18 fF |
| DRC (kit KLayout deck, main rules) | 0 | 0 |
| LVS | 50 devices, 10 ports match | 10 devices, 6 ports match |

In the slave's extraction the wiring on each cell output is 0.9 to 1.0 fF (`na`, `nb`) and 0.67 fF on the segment output before the next stage's input. The schematic's estimates were 1 fF and 2 fF.

The `slave` bench drives both lines through copies of dll_master's reference buffer, bisects vctrl in fourteen steps until the master line (in to tap3) is one period of 800 MHz, and compares the slave with a quarter of it. First edges are used, so each output edge answers the first input edge of its sense however slow a step of the search is.

| corner | master line, ps | slave, ps | slave_error_ps (≤ 25) | vctrl at 1250 ps |
|---|---|---|---|---|
| tt | 1250.2 | 312.9 | 0.40 | 505 mV |
| ss | 1250.2 | 312.6 | 0.08 | 557 mV |
| ff | 1249.9 | 313.3 | 0.84 | 458 mV |

One `slave` run is about one CPU minute a corner. DRC, LVS and extraction of both lines take about 15 s on an idle host.

## Layout fault

`tests/faults/dll_output_stage_gap.patch` places the master's output stage (the fifth segment) 0.4 um clear of the fourth, so its rails, straps and input track no longer join the line's. The fault `output_stage_apart` in dll_lines.toml rebuilds the GDS with `make -s layout` and must fail LVS on dll_master_line, which it did in the run above.

## Pictures

![dll_master_line](img/dll_master_line.png)

![dll_slave_line](img/dll_slave_line.png)

`make layout-png` renders both pictures from the GDS with KLayout in batch (`layout/render.py`, the kit's layer colours).
