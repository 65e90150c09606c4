# solidstrobe

solidstrobe is the host-side memory PHY slice of an accelerator die. It moves 1.6 Gb/s double-data-rate traffic to stacked DRAM over 3 mm of unterminated silicon interposer, in IHP SG13G2 (sg13_lv devices, rppd resistors, cap_cmim capacitors), at 1.2 V ±5 % from −20 to 105 °C. The read strobe arrives edge-aligned and is placed by an analog master/slave DLL whose charge pump corrects its own up/down mismatch. One DQ bit and its strobe path are built in hand-written SPICE on the kit; the 8-bit bus, training and long runs belong to a Python model, and the control logic to SystemVerilog, neither of which is built yet.

```
 WRITE  bench words 8b@200M -> ser8 -> tx_predrv -> tx_drv -> pad_esd == interposer_3mm == pad_esd -> memory pad
        bench ck800 ----------^                                  (DQ and two switching neighbours)
 READ   memory 40 ohm -> pad_esd == interposer_3mm == pad_esd -+-> slicer R -> deser8 R -+
                                                               +-> slicer F -> deser8 F -+-> 16-bit words @100M
        memory DQS_t/c == interposer_3mm == pad_esd -> dqs_rx -> dll_slave_line -> clk_fanout -> deskew -> clk, clkb
        bench ck800 -> dll_master (reference buffer, dll_master_line, dll_pfd, dll_cp, dll_lockdet, filter, start clamp)
        vref_dac -> VREF (18 slicer inputs: two live, sixteen on their own supply)
```

## Results

Every figure below comes from a schematic simulation (no layout is drawn yet) in the run named beside it. `lane` and `blocks` are the two modes of `python3 -m solidstrobe.lane`, run by signoff; the block benches are under `benches/blocks/`.

RESULTS_TABLE

The lane's codes are not trained yet: until the logic and the model exist, the lane script derives them from block benches and says so in its output. The deskew code comes from `strobe_path_tb`, which measures the strobe path from the host pads to the sampling clock and is bisected towards a bit centre; the trim code from the slicer's own search (`benches/slicer.sp` on the nominal slicer); the VREF code from `vref_dc_tb`, at vdd/2, the middle of the unterminated line's eye. The master DLL starts at the vctrl where the open-loop line (`dll_line_tb`) is one period long, and arm is pulsed at the start.

Open items, with their reasons and best figures, are listed in `signoff/pending`, which CI prints. Design notes, one for each failure met, are in `doc/notes/`, and the design review's findings are tabulated in `doc/design_review.rst`.

## Use

Two commands do all the set-up on a fresh machine:

- `make lane` runs the lane at tt and prints its results.
- `make check` is what CI runs: it prints `signoff/pending`, runs `signoff run` on every configuration in `signoff/`, then the Python tests.

Both create a virtual environment in `.venv` from `requirements.txt` (numpy, pytest, matplotlib). The eye plots are made from a finished `make lane` run by `python3 scripts/plot_eyes.py build/signoff/solidstrobe.sim.lane/spec/lane/tt`; the channel plot by `python3 scripts/fit_interposer.py`, which also writes `spice/io/interposer_3mm.sp`.

## Tools

The project needs ngspice 45 with the kit's OSDI models, IHP SG13G2 under `$PDK_ROOT`, Python 3 with numpy, and `signoff`, the sign-off command installed on these machines. signoff judges the benches against the limits in `signoff/solidstrobe.limits.toml`, an unchanged copy of the locked limits. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Layout of the repository

| path | contents |
|---|---|
| `spice/tx`, `spice/io`, `spice/dll`, `spice/rx` | one block a file, transistors and kit devices only |
| `benches/blocks` | block benches, plain ngspice decks |
| `benches/slicer.sp`, `benches/cp.sp` | signoff deck benches with mismatch samples |
| `solidstrobe/` | lane script, deck writers and measurement code |
| `signoff/` | configuration, locked limits, pending list |
| `scripts/` | channel fit and plots |
| `tests/` | tests of the measurement code, the channel and the two deck benches |
| `doc/` | design review table, design notes, plots |
