# DLL lines extracted: schematic copies no longer matched

**Failed.** With both lines extracted and every other block still schematic, the lane's first blocks run (`signoff sim signoff/solidstrobe.toml lane`, tt, ss and ff, 2026-12-20, stopped after its block benches) showed:

| figure | tt | ss | ff | before (schematic lines) |
|---|---|---|---|---|
| DLL static phase error (dll_master_tb) | +76.7 ps | | | +9.4 / +2.7 / +7.8 ps |
| slave_error_ps (dll_master_tb) | 20.4 ps | 23.8 ps | 24.6 ps | 4.3 / 3.9 / 8.3 ps |
| deskew coarse step, code 0 (strobe_path_tb) | 396.5 ps | 402.4 ps | 389.8 ps | 307 to 318 ps |

The cause is the device view, not the wiring. The extracted netlist instantiates the kit's MOSFETs with `pre_layout=0` and the drawn junction areas, while a schematic device keeps the kit's pre-layout default, which adds overlap and junction capacitance. At the same vctrl the drawn starved cell is about 50 ps faster than its schematic copy (153 against 205 ps at 0.505 V, tt). The extracted wiring itself is close to the old estimates (0.9 to 1.0 fF on each cell output, doc/dll_lines.md).

Three circuits held schematic copies of line stages:
- dll_master's reference path (one cell and an inverter) had to match the line's output stage. It was 57 ps slower, so the loop locked with tap3 76 ps late and the slave a quarter of that long.
- The deskew's coarse segment had to be one master segment, T/4. It was 80 to 90 ps long.
- The reference buffer in front of the line and the deskew's p and q paths are copies too, but each pair is schematic on both sides, so they still match each other.

**Fix.** The copies that must match a drawn stage are now the drawn segment itself:
- The master line's output stage is a fifth segment (two cells and the inverter) in the schematic and the layout. It loads tap3 as a next segment does.
- dll_master's reference path is an instance of dll_slave_line, the same drawn segment, so the PFD still compares tap3 with lin through equal stages.
- The deskew's coarse segment is an instance of dll_slave_line, with the wire to its mux kept as an estimate (2 fF).

With the open-loop line at 0.505 V (tt, extracted), the PFD inputs are then 1250.6 ps apart for a line of 1253.5 ps, against 1192 and 1253 ps before the fix.

After the fix (blocks and lane runs of 2026-12-20, lines extracted, all else schematic):

| figure | tt | ss | ff |
|---|---|---|---|
| DLL static phase error | +15.4 ps | +12.0 ps | +24.0 ps |
| slave_error_ps (dll_master_tb) | 4.6 ps | 9.3 ps | 12.9 ps |
| coarse step, code 0 / farthest from T/4 | 308.4 / 323.6 ps | 316.5 / 338.7 ps | 308.0 / 303.6 ps |
| read errors / bits | 0 / 128 | 0 / 128 | 0 / 128 |
| model timing margin | 0.355 UI | 0.335 UI | 0.353 UI |

The DLL now locks 36 to 73 mV lower than with the schematic lines. The deskew's fine cells are still schematic at that vctrl, so they are slower: the fine range grew from 552 to 655 ps to 697 to 809 ps, the coarse step at fine code 127 is 323.6 ps at tt and 338.7 ps at ss, and the sampling clocks' spacing from T/2 at code 127 is 29 to 48 ps. Both are listed in signoff/pending. A re-centred deskew (wider starving devices in its fine cells) was not tried here.

The deskew now contains dll_slave_line, and signoff requires a deck bench to instantiate every cell it lists. deskew_step_tb therefore drives the deskew through the drawn slave segment, as the lane does, instead of from its 100 Ω source alone. The row review_deskew_steps stayed at 0 lost edges in 72 at tt, ss and ff (`signoff sim signoff/solidstrobe.toml deskew_step`, 2026-12-20), with the narrowest clock pulse 566 / 530 / 574 ps.
