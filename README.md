# solidstrobe

solidstrobe is the host-side memory PHY slice of an accelerator die. It moves 1.6 Gb/s double-data-rate traffic to stacked DRAM over 3 mm of unterminated silicon interposer, in IHP SG13G2 (sg13_lv devices, rppd resistors, cap_cmim capacitors), at 1.2 V ±5 % from −20 to 105 °C. The read strobe arrives edge-aligned and is placed by an analog master/slave DLL whose charge pump corrects its own up/down mismatch. One DQ bit and its strobe path are built in hand-written SPICE on the kit; the 8-bit bus, training and long runs belong to a Python model, and the control logic to SystemVerilog.

```
 WRITE  bench words 8b@200M -> ser8 -> tx_predrv -> tx_drv -> pad_esd == interposer_3mm == pad_esd -> memory pad
        bench ck800 ----------^                                  (DQ and two switching neighbours)
 READ   memory 40 ohm -> pad_esd == interposer_3mm == pad_esd -+-> slicer R -> deser8 R -+
                                                               +-> slicer F -> deser8 F -+-> 16-bit words @100M
        memory DQS_t/c == interposer_3mm == pad_esd -> dqs_rx -> dll_slave_line -> clk_fanout -> deskew -> clk, clkb
        bench ck800 -> dll_master (reference buffer, dll_master_line, dll_pfd, dll_cp, dll_lockdet, filter, start clamp)
        vref_dac -> VREF (18 slicer inputs: two live, sixteen on their own supply, as four m=4 groups)
```

The datasheet is doc/datasheet.md: ports and their timing, the register map, the bring-up sequence, modes, results and energy. The model's link budget is set against the transistors at each corner in doc/budget.md, and the logic's place and route is described in doc/flow.md.

## Results

The master and slave delay lines are drawn (`layout/dll_lines.py`, doc/dll_lines.md) and simulated from their extracted layouts wherever they appear: in the lane, in the coarse pair bench, as dll_master's reference path and as the deskew's coarse segment. Every other block is simulated from its schematic. Each figure below names its source and the run that made it. `lane`, `blocks`, `coarse` and `start` are the modes of `python3 -m solidstrobe.lane`, run by signoff (`blocks` only by hand); the block benches are under `benches/blocks/`.

| row or figure | limit | tt | ss | ff | source, run |
|---|---|---|---|---|---|
| PRBS7 read errors / bits compared, trained codes | 0 / ≥ 127 | 0 / 128 | 0 / 128 | 0 / 128 | extracted lines and schematic, `lane` in the `.ci/run` of 97ba1a2 |
| model eye against transistors, height / width | ≤ 20 % | 1.6 / 0.1 % | 1.5 / 1.0 % | 1.7 / 0.7 % | model, extracted lines and schematic, `lane` in the `.ci/run` of 97ba1a2 |
| write eye at the memory pad, height | ≥ 450 mV at ss | 1199 mV | 1134 mV | 1259 mV | schematic, `lane` in the `.ci/run` of 97ba1a2 |
| write eye at the memory pad, width | ≥ 0.6 UI at ss | 0.969 UI | 0.938 UI | 0.969 UI | schematic, `lane` in the `.ci/run` of 97ba1a2 |
| energy, write plus read of one bit | ≤ 9 pJ/bit at tt | 2.71 pJ/bit | 2.40 pJ/bit | 3.07 pJ/bit | extracted lines and schematic, `lane` in the `.ci/run` of 97ba1a2 |
| bus timing margin, smaller side, 1e-12 estimate, DLL term once | ≥ 0.2 UI at ss (stretch 0.3) | 0.351 UI | 0.339 UI | 0.352 UI | model, `lane` in the `.ci/run` of 97ba1a2 |
| bus voltage margin, 1e-12 estimate | ≥ 100 mV at ss | 322 mV | 294 mV | 352 mV | model, `lane` in the `.ci/run` of 97ba1a2 |
| reset to trained | ≤ 80 µs | 50.54 µs | 50.69 µs | 50.65 µs | model and logic, `lane` in the `.ci/run` of 97ba1a2 |
| slave edge from the quarter period, closed DLL | ≤ 25 ps | 0.7 ps | 6.5 ps | 6.6 ps | extracted lines, `lane` (`dll_master_tb`) in the `.ci/run` of 97ba1a2 |
| slave line from a quarter of the master line, open loop | ≤ 25 ps | 0.40 ps | 0.08 ps | 0.84 ps | extracted lines, `slave` of dll_lines.toml (run F) |
| pump mismatch after correction, nominal | ≤ 2 % | 0.049 % | 0.098 % | 0.041 % | schematic, `cp` in the `.ci/run` of 97ba1a2 |
| pump mismatch after correction, worst of 20 seeds | ≤ 2 % | 1.13 % | 1.25 % | 1.36 % | schematic, `cp`: tt in the `.ci/run` of 97ba1a2, ss and ff `signoff sim` runs of 2026-12-22 on the same dll_cp |
| slicer offset after trim, worst of 30 seeds | ≤ 10 mV (stretch 5) | 2.03 mV | 2.03 mV | 2.66 mV | schematic, `slicer` in the `.ci/run` of 97ba1a2 |
| slicer offset before trim, worst of 30 seeds | reported | 42.0 mV | 39.3 mV | 49.0 mV | schematic, `slicer` in the `.ci/run` of 97ba1a2 |
| logic bench failures / cases / unknown outputs after reset | 0 / ≥ 3 / 0 | 0 / 1223 / 0 | | | Icarus, `logic` in the `.ci/run` of 97ba1a2 |
| logic through the OpenROAD flow: routing violations, setup and hold slack at slow / fast, 5 % derate | 0 violations, slack ≥ 0, derate ≥ 5 % | 0 violations; setup +0.562 / +2.862 ns, hold +0.264 / +0.022 ns; derate 5.00 % | | | routed logic with extracted wiring, `flow` in the `.ci/run` of 73f35c4 |
| logic size: flip-flops, cells out of the flow's synthesis, instances after the clock tree | 2,500 / 12,000 / 18,000 (architecture) | 2,451 / 11,762 / 14,919 | | | the same flow run (flow/synth.tcl's netlist) |
| DLL lock time from the start voltage, lane's bias loads | ≤ 1 µs | 589 ns | 727 ns | 479 ns | extracted lines, `lane` (`dll_master_tb`) in the `.ci/run` of 97ba1a2 |
| DLL from the logic's start (dll_start and dll_arm traced from phy_logic), released at 3.0 / 3.625 ns: lock time, slave edge from the quarter period | lock, ≤ 25 ps (project rows) | 589.5 / 588.9 ns, 0.6 / 0.6 ps | 726.5 / 725.9 ns, 5.8 / 5.8 ps | 478.9 / 479.5 ns, 6.6 / 6.6 ps | extracted lines, `start` in the `.ci/run` of 73f35c4 (doc/notes/dll-logic-start.md) |
| DLL pump's correction settled after start / DLL static phase error once settled | budget 1 µs / 3 ps | 731 ns / −1.3 ps | 1025 ns / 0.0 ps | 506 ns / +0.8 ps | extracted lines, `lane` (`dll_master_tb`) in the `.ci/run` of 97ba1a2 |
| vctrl at lock, correction settled | 0.45 to 0.80 V | 0.506 V | 0.559 V | 0.458 V | extracted lines, `lane` (`dll_master_tb`) in the `.ci/run` of 97ba1a2 |
| PFD steering gates' crossing, up pair / dn pair | below 0.3 V / above 0.85 V | 0.225 / 0.957 V | 0.200 / 0.905 V | 0.222 / 1.006 V | schematic, `lane` (`dll_pfd_drv_tb`) in the `.ci/run` of 97ba1a2 |
| master phase error at the start / end of data, 90 ns after the strobe's first edge, rising edges of the PFD inputs | budget 2 ps | −1.65 / −1.12 ps | +1.03 / +1.92 ps | −8.59 / −8.64 ps | extracted lines, `lane` in the `.ci/run` of 97ba1a2; with the PFD on both edges the loop balances the two edges' errors, which this rising-edge figure does not show (master_phase_error in `signoff/pending`) |
| lane's sampling edges from the model's instants (strobe_path_tb at the trained codes), largest | ≤ 10 ps (project row) | 3.62 ps | 3.31 ps | 2.11 ps | extracted lines and schematic, one 10 ps step in both decks, both read 90 ns after the strobe's first edge, `lane` in the `.ci/run` of 97ba1a2 |
| largest fine deskew step, seven major carries | ≤ 8 ps at ss | 8.48 ps | 9.09 ps | 8.59 ps | schematic deskew, `lane` (`deskew_step_tb`) in the `.ci/run` of 97ba1a2 |
| fine deskew range, coarse 0 / 1 | ≥ 512 ps | 761 / 778 ps | 797 / 814 ps | 706 / 723 ps | schematic deskew, `lane` (`strobe_path_tb`) in the `.ci/run` of 97ba1a2 |
| coarse step, farthest from T/4, strobe table / coarse pair at code 64 | 312.5 ± 10 ps | 327.6 / 320.6 ps | 339.3 / 320.2 ps | 328.5 / 322.1 ps | drawn segment in the deskew, `lane` (`strobe_path_tb`) and `coarse` (`coarse_pair_tb`) in the `.ci/run` of 97ba1a2 |
| coarse flip margin: the point training's flip reaches on the worst-case eye at its mid level, less clock jitter | ≥ 0.4 UI (project row) | 0.446 UI | 0.447 UI | 0.444 UI | model on the transistor coarse pair, `coarse` in the `.ci/run` of 97ba1a2 |
| sampling clocks' spacing from T/2, codes 0 / 64 / 127 / trained | ≤ 20 ps | 17.5 / 19.0 / 36.7 / 5.9 ps | 10.5 / 13.1 / 44.0 / 13.1 ps | 12.9 / 17.5 / 35.2 / 16.0 ps | `lane` (`strobe_path_tb`) in the `.ci/run` of 97ba1a2 |
| VREF DAC largest step | ≤ 7 mV | 6.54 mV | 6.21 mV | 6.86 mV | schematic, `lane` (`vref_dc_tb`) in the `.ci/run` of 97ba1a2 |
| slicer floor (5 mV ready in time) / eye's top | reported | 0.469 / 1.199 V | 0.516 / 1.139 V | 0.422 / 1.259 V | schematic / model, `lane` in the `.ci/run` of 97ba1a2 |
| interposer loss at 800 MHz, line alone, 50 Ω ports | 2.0 ± 0.2 dB | 2.00 dB | | | model of the channel, `channel_tb` |

The drawn lines, from `signoff run signoff/dll_lines.toml` (run F, extracted layout, capacitance only):

| line | size | area | extracted wiring | DRC | LVS |
|---|---|---|---|---|---|
| dll_master_line | 29.37 x 8.91 um | 261.7 um² | 35.2 fF | 0 | 50 devices, 10 ports |
| dll_slave_line | 6.13 x 8.91 um | 54.6 um² | 7.18 fF | 0 | 10 devices, 6 ports |

Rows that name the `.ci/run` of 97ba1a2 come from that run on a clean clone (2026-12-22 04:22, 8 cores, empty HOME, beside a hand run of `blocks` at tt), on the circuits as committed with this README: the PFD comparing both edges, the pump's correction preset at start and read once settled, strobe_path_tb and the read deck at one 10 ps step and both read 90 ns after the strobe's first edge, and the DLL term counted once in the model. The lane prints the block figures as it goes, and every block figure of that hand run at tt agreed with the lane's to the printed digit (doc/notes/ci-time.md). The `.ci/run` of 73f35c4 (2026-12-23 03:06, clean clone, 8 cores, empty HOME), on the same circuits with phy_logic holding dll_arm low, printed every lane and coarse figure of the rows that name 97ba1a2 as the table gives it, at the digits shown. The rows that name 73f35c4 are those of the start bench and the flow, whose logic changed. The earlier runs, of 2026-12-20 on the circuits before those changes:

- Run D: `signoff sim signoff/solidstrobe.toml lane --corner C` at tt, ss and ff, run side by side from 15:52. The read CPU was 2111 / 1996 / 2348 s and each whole lane about 3900 CPU s.
- Run E: `signoff sim signoff/solidstrobe.toml blocks --corner C` at tt, ss and ff, from 16:57, about 1500 to 1700 CPU s a corner.
- Run F: `signoff run signoff/dll_lines.toml` at 16:21, which ended in `SIGNOFF PASS`.
- Runs D and E trained the lane with the previous logic. The logic was rebuilt on 2026-12-21 (doc/logic.md, doc/flow.md). In the `.ci/run` of ec1a6c5 on a clean clone (2026-12-21 07:38, 49 minutes) the rebuilt logic trained the lane to the same codes (VREF 72 / 74 / 70, coarse 0 / 1 / 1, fine 60 / 65 / 42 at tt / ss / ff). With the shared strobe path the lane trains to VREF 72 / 74 / 70, coarse 0 / 1 / 1 and fine 58 / 64 / 39 (lane runs of 2026-12-21, doc/notes/strobe-path-lane-offset.md). Run D of `flow/flow.sh` (2026-12-21 10:53, doc/flow.md) was on eye_train before its band pairing.

With the lines extracted, the DLL locks 42 / 73 / 36 mV lower at tt / ss / ff than with their schematics (0.547 / 0.629 / 0.492 V, doc/notes/dll-design.md), because the extracted devices carry the drawn junctions and no pre-layout estimate. The deskew's fine cells are still schematic and see the same vctrl, so its range has grown and the sampling clocks' spacing at the top fine codes is over its 20 ps budget. At the trained codes it is within budget at every corner, and the coarse step is over its ±10 ps band at tt and ss. Both are listed in `signoff/pending` (doc/notes/dll-lines-extracted.md). The master phase error at the start of data was 2.42 / 0.15 / 0.80 ps at tt / ss / ff in run D, −1.2 / +1.4 / −6.2 ps in the `.ci/run` of b8f11aa and −1.0 / +0.4 / −5.5 ps in the `.ci/run` of 76a85bf, against its 2 ps budget, all read 20 ns after the strobe started.

![read eye at the slicer input, tt](doc/img/read_eye_tt.png) ![write eye at the memory pad, tt](doc/img/write_eye_tt.png) ![interposer loss](doc/img/channel_loss.png)

![dll_master_line](doc/img/dll_master_line.png)

The eye plots are generated by `python3 scripts/plot_eyes.py build/lane_tt/spec/lane/tt` from the waveforms of run D at tt (trained codes, DLL lines extracted in the read path). The loss plot is made by `scripts/fit_interposer.py`, and the layout pictures by `make layout-png` from the GDS.

The lane's codes are trained. At each corner the lane first runs the block benches (the loaded master DLL, whose closed-loop lock voltage starts the strobe path's master and the lane's, the strobe path at both coarse settings, the read and write pulse responses, the slicer's decision-time table and trim, the VREF DAC's transfer), builds the bus model's parameters from them, prints the block figures that the locked rows read, and has the model write its decision tables. `blocks` stops there, for hand runs, and no row reads it. The logic (`rtl/`) then brings the byte up on those tables in Icarus, from reset through DLL lock, offset calibration, training and word alignment, and its codes go into the transistor decks. The lane compares the bits at the one alignment that the strobe path's measured delay at those codes implies, with only the deserialisers' word boundary free, and prints each slicer's transistor sampling margin beside the model's and the model's eye on the same pattern. A short run shows no low error rate; the model's margins are estimates at 1e-12 with 2 ps rms of clock jitter and 1.5 mV rms of input noise assumed (doc/model.md).

The logic, its registers and its bench are described in doc/logic.md, the model in doc/model.md. Open items, with their reasons and best figures, are listed in `signoff/pending`, which CI prints. Design notes, one for each failure met, are in `doc/notes/`, and the design review's findings are tabulated in `doc/design_review.rst`.

## Use

- `make lane` runs the lane at tt and prints its results; `make blocks` the blocks bench at tt.
- `signoff sim signoff/solidstrobe.toml start --corner tt` runs dll_master from the clamp with the start and arm that phy_logic drives, traced in Icarus, at two release phases against ck800.
- `make logic-bench` runs the logic's self-checking Icarus bench and prints `failures`, `cases` and `reset_x_outputs`.
- `make synth` synthesises the whole logic with Yosys and fails on a latch, an undriven net or a loop.
- `make flow` synthesises the logic with flow/synth.tcl and takes it through OpenROAD-flow-scripts' ihp-sg13g2 flow into build/flow and prints its routing violations, setup and hold slack at the slow and fast corners, the derate, and the logic's flip-flops and cells out of synthesis and instances after the clock tree (doc/flow.md).
- `make budget` writes doc/budget_tables.md, and `make plots` the eye, margin-scan and training plots, from the lane and blocks runs left in build/lane_C and build/blocks_C.
- `make crossed` runs each block's shortest bench at the crossed corners (ss at −20 °C, ff at 105 °C and 1.14 V, passives against transistors). It is not part of CI; its results are in doc/notes/crossed-corners.md.
- `make layout` draws dll_master_line and dll_slave_line into `build/layout/` (GDS, never committed); `make layout-png` renders the pictures in `doc/img`.
- `make check` is what CI runs: it prints `signoff/pending`, synthesises the logic, draws the layout, runs `signoff run` on every configuration in `signoff/` (`dll_lines.toml`, then `solidstrobe.toml`), then the Python tests.
- `python3 -m solidstrobe.model eye FILE.csv [--vref V] [--ui S]` gives the worst-case eye of a channel of one's own from its pulse responses (format in doc/model.md).

The make targets create a virtual environment in `.venv` from `requirements.txt` (numpy, pytest, matplotlib, scikit-rf). The channel plot is made by `python3 scripts/fit_interposer.py`, which also writes `spice/io/interposer_3mm.sp`.

## Tools

The project needs ngspice 45 with the kit's OSDI models, IHP SG13G2 under `$PDK_ROOT`, KLayout 0.30 with the kit's PCells, Icarus Verilog 13 (`iverilog`, `vvp`), Yosys with read_slang, OpenROAD and OpenSTA (`openroad`, `sta`), OpenROAD-flow-scripts with its ihp-sg13g2 platform in `$FLOW_HOME`, Python 3 with numpy and scikit-rf, and `signoff`, the sign-off command installed on these machines. signoff judges the benches against the limits in `signoff/solidstrobe.limits.toml` and `signoff/dll_lines.limits.toml`, unchanged copies of the locked limits, and runs DRC, LVS and extraction (Magic, netgen and the kit's KLayout deck) on the drawn lines. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Layout of the repository

| path | contents |
|---|---|
| `spice/tx`, `spice/io`, `spice/dll`, `spice/rx` | one block a file, transistors and kit devices only |
| `benches/blocks` | block benches, plain ngspice decks |
| `benches/slicer.sp`, `benches/cp.sp` | signoff deck benches with mismatch samples |
| `solidstrobe/` | lane script, deck writers, block-figure collection, measurement code |
| `solidstrobe/model/` | bus model: pulse responses, worst-case eye, budget, decision tables |
| `rtl/`, `tb/` | SystemVerilog logic and its Icarus testbenches |
| `layout/` | klayout.db script of the two DLL lines, and the script that renders layout pictures |
| `flow/` | the logic's OpenROAD flow: script, settings, constraints and sign-off timing |
| `benches/dll_lines` | the slave bench of the drawn lines (signoff/dll_lines.toml) |
| `benches/crossed` | configuration of the crossed corners, outside CI |
| `signoff/` | configuration, locked limits, pending list |
| `scripts/` | channel fit, plots, Yosys script, crossed-corner driver |
| `tests/` | tests of the measurement code, the model, the logic's Python side, the channel and the two deck benches; `tests/faults` holds the planted faults |
| `doc/` | design review table, design notes, plots |
