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

## Results

Every figure below comes from a schematic simulation (no layout is drawn yet) or from the model, in the run named beside it. `lane` and `blocks` are the two modes of `python3 -m solidstrobe.lane`, run by signoff; the block benches are under `benches/blocks/`.

| row or figure | limit | tt | ss | ff | source, run |
|---|---|---|---|---|---|
| PRBS7 read errors / bits compared, trained codes | 0 / ≥ 127 | 0 / 128 | 0 / 128 | 0 / 128 | schematic, `lane` (runs B and C) |
| model eye against transistors, height / width | ≤ 20 % | 1.1 / 0.1 % | 1.2 / 1.0 % | 1.2 / 0.7 % | model and schematic, `lane` (runs B and C) |
| write eye at the memory pad, height | ≥ 450 mV at ss | 1199 mV | 1134 mV | 1259 mV | schematic, `lane` (runs B and A) |
| write eye at the memory pad, width | ≥ 0.6 UI at ss | 0.969 UI | 0.938 UI | 0.969 UI | schematic, `lane` (runs B and A) |
| energy, write plus read of one bit | ≤ 9 pJ/bit at tt | 2.64 pJ/bit | 2.34 pJ/bit | 3.07 pJ/bit | schematic, `lane` (runs B and C) |
| bus timing margin, smaller side, 1e-12 estimate | ≥ 0.2 UI at ss (stretch 0.3) | 0.386 UI | 0.377 UI | 0.388 UI | model, `blocks` (run A) |
| bus voltage margin, 1e-12 estimate | ≥ 100 mV at ss | 328 mV | 297 mV | 358 mV | model, `blocks` (run A) |
| reset to trained | ≤ 80 µs | 36.9 µs | 36.9 µs | 36.6 µs | model and logic, `blocks` (run A) |
| slave edge from the quarter period | ≤ 25 ps | 4.3 ps | 3.9 ps | 8.3 ps | schematic, `blocks` (`dll_master_tb`, run A) |
| pump mismatch after correction, nominal | ≤ 2 % | 0.0014 % | 0.0088 % | 0.0007 % | schematic, `cp` (run of 2026-12-20 before this change; dll_cp unchanged) |
| pump mismatch after correction, worst of 20 seeds | ≤ 2 % | 1.14 % | 0.96 % | 1.43 % | schematic, `cp` (as above) |
| slicer offset after trim, worst of 30 seeds | ≤ 10 mV (stretch 5) | 2.03 mV | 2.03 mV | 2.66 mV | schematic, `slicer` (as above; slicer unchanged) |
| slicer offset before trim, worst of 30 seeds | reported | 42.0 mV | 39.3 mV | 49.0 mV | schematic, `slicer` (as above) |
| logic bench failures / cases / unknown outputs after reset | 0 / ≥ 3 / 0 | 0 / 1052 / 0 | | | Icarus, `logic` (`make -s logic-bench`) |
| DLL lock time from the start voltage, lane's bias loads | ≤ 1 µs | 423 ns | 527 ns | 362 ns | schematic, `blocks` (`dll_master_tb`, run A) |
| DLL static phase error at lock | budget 3 ps | +9.4 ps | +2.7 ps | +7.8 ps | schematic, `blocks` (`dll_master_tb`, run A) |
| fine deskew range, coarse 0 / 1 | ≥ 512 ps | 599 / 600 ps | 655 / 653 ps | 555 / 552 ps | schematic, `blocks` (`strobe_path_tb`, run A) |
| coarse step, farthest from T/4 | 312.5 ± 10 ps | 316.0 ps | 317.4 ps | 308.6 ps | schematic, `blocks` (`strobe_path_tb`, run A) |
| sampling clocks' spacing from T/2, codes 0 / 64 / 127 / trained | ≤ 20 ps | 5.5 / 6.0 / 5.7 / 6.4 ps | 3.8 / 5.2 / 8.8 / 1.1 ps | 6.5 / 6.4 / 6.2 / 1.7 ps | schematic, `blocks` (`strobe_path_tb`, run A) |
| VREF DAC code 0 / code 127, largest step | window, ≤ 7 mV | 0.371 / 1.200 V, 6.54 mV | 0.352 / 1.140 V, 6.21 mV | 0.389 / 1.260 V, 6.86 mV | schematic, `blocks` (`vref_dc_tb`, run A) |
| slicer floor (5 mV ready in time) / eye's top | reported | 0.469 / 1.199 V | 0.516 / 1.139 V | 0.422 / 1.259 V | schematic / model, `blocks` (run A) |
| interposer loss at 800 MHz, line alone, 50 Ω ports | 2.0 ± 0.2 dB | 2.00 dB | | | model of the channel, `channel_tb` |

The runs, all of 2026-12-20:

- Run A: `.ci/run` on a clean clone of commit 682081f. Its `blocks` bench finished at every corner; its lanes reached the read runs, and the run was stopped when the ss read deck found no operating point (doc/notes/lane-operating-point.md, doc/notes/ci-time.md). The write figures at ss and ff are its write runs.
- Run B: `python3 -m solidstrobe.lane lane` at tt from 11:47, on the circuits as committed in c054820, with the corner header and cell netlist built as signoff builds them. The read compared 128 bits with 0 errors; the script then stopped in its model comparison, which was mended and recomputed on the run's saved parameters and the pattern it sent.
- Run C: the lane at ss and ff with the code of commit 7e804ff, on run A's block results (its run folders copied), training again and running the read decks again. At ss the read deck found its operating point only without the shunts, as `read_part` now arranges.

The master phase error at the start of data was 4.0 ps at ss and 4.8 ps at ff (run C) against its 2 ps budget, and each slicer sat 297 to 308 ps before and 247 to 258 ps after its sampling edge from the nearest DQ crossing of VREF (runs B and C), against 261 to 272 ps from the model at the same codes.

![read eye at the slicer input, tt](doc/img/read_eye_tt.png) ![write eye at the memory pad, tt](doc/img/write_eye_tt.png) ![interposer loss](doc/img/channel_loss.png)

The eye plots are generated by `python3 scripts/plot_eyes.py RUN_FOLDER` from run B's waveforms (trained codes, VREF code 72 at 0.83 V), and the loss plot by `scripts/fit_interposer.py`.

The lane's codes are trained. At each corner `blocks` runs the block benches (the loaded master DLL, the open-loop line for the start voltage, the strobe path at both coarse settings, the read and write pulse responses, the slicer's decision-time table and trim, the VREF DAC's transfer), builds the bus model's parameters from them, and has the model write its decision tables. The logic (`rtl/`) then brings the byte up on those tables in Icarus, from reset through DLL lock, offset calibration, training and word alignment, and its codes go into the transistor decks. The lane compares the bits at the one alignment that the strobe path's measured delay at those codes implies, with only the deserialisers' word boundary free, and prints each slicer's transistor sampling margin beside the model's and the model's eye on the same pattern. A short run shows no low error rate; the model's margins are estimates at 1e-12 with 2 ps rms of clock jitter and 1.5 mV rms of input noise assumed (doc/model.md).

The logic, its registers and its bench are described in doc/logic.md, the model in doc/model.md. Open items, with their reasons and best figures, are listed in `signoff/pending`, which CI prints. Design notes, one for each failure met, are in `doc/notes/`, and the design review's findings are tabulated in `doc/design_review.rst`.

## Use

- `make lane` runs the lane at tt and prints its results; `make blocks` the blocks bench at tt.
- `make logic-bench` runs the logic's self-checking Icarus bench and prints `failures`, `cases` and `reset_x_outputs`.
- `make synth` synthesises the whole logic with Yosys and fails on a latch, an undriven net or a loop.
- `make crossed` runs each block's shortest bench at the crossed corners (ss at −20 °C, ff at 105 °C and 1.14 V, passives against transistors). It is not part of CI; its results are in doc/notes/crossed-corners.md.
- `make check` is what CI runs: it prints `signoff/pending`, synthesises the logic, runs `signoff run` on every configuration in `signoff/`, then the Python tests.
- `python3 -m solidstrobe.model eye FILE.csv [--vref V] [--ui S]` gives the worst-case eye of a channel of one's own from its pulse responses (format in doc/model.md).

The make targets create a virtual environment in `.venv` from `requirements.txt` (numpy, pytest, matplotlib, scikit-rf). The channel plot is made by `python3 scripts/fit_interposer.py`, which also writes `spice/io/interposer_3mm.sp`.

## Tools

The project needs ngspice 45 with the kit's OSDI models, IHP SG13G2 under `$PDK_ROOT`, Icarus Verilog 13 (`iverilog`, `vvp`), Yosys with read_slang, Python 3 with numpy and scikit-rf, and `signoff`, the sign-off command installed on these machines. signoff judges the benches against the limits in `signoff/solidstrobe.limits.toml`, an unchanged copy of the locked limits. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Layout of the repository

| path | contents |
|---|---|
| `spice/tx`, `spice/io`, `spice/dll`, `spice/rx` | one block a file, transistors and kit devices only |
| `benches/blocks` | block benches, plain ngspice decks |
| `benches/slicer.sp`, `benches/cp.sp` | signoff deck benches with mismatch samples |
| `solidstrobe/` | lane script, deck writers, block-figure collection, measurement code |
| `solidstrobe/model/` | bus model: pulse responses, worst-case eye, budget, decision tables |
| `rtl/`, `tb/` | SystemVerilog logic and its Icarus testbenches |
| `benches/crossed` | configuration of the crossed corners, outside CI |
| `signoff/` | configuration, locked limits, pending list |
| `scripts/` | channel fit, plots, Yosys script, crossed-corner driver |
| `tests/` | tests of the measurement code, the model, the logic's Python side, the channel and the two deck benches; `tests/faults` holds the planted faults |
| `doc/` | design review table, design notes, plots |
