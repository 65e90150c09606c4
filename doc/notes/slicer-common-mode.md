# slicer: no decision at 0.4 V common mode (open)

**What fails.** The specification asks for a decision within 300 ps at 5 mV and 0.4 V common mode at ss. The NMOS-input slicer does not decide at 0.4 V at any corner: q does not rise in the clock high phase (benches/blocks/slicer_tb.sp, tt, ss and ff, schematic). The same bench at 0.6 V gives 313 ps tt, 406 ps ss, 243 ps ff.

| common mode | 0.45 V | 0.5 V | 0.55 V | 0.6 V | 0.8 V | 1.0 V |
|---|---|---|---|---|---|---|
| ss, ps | none | 550 | 456 | 406 | 347 | 348 |
| tt, ps | 639 | 458 | 368 | 313 | 250 | 244 |

(0.6 V from slicer_tb; the other columns from a scratch one-decision deck with the same source, clock buffer and load, q preset to 0; schematic.)

**Cause.** At 0.4 V the NMOS pair has Vgs below threshold: at ss about 1.2 µA/µm, against the 50 fF an integrator node carries with the trim array. A PMOS pair meets 0.4 V (424 ps at ss in an earlier cut, before its SR and clock fixes) but its trim step follows vdd and cannot hold LSB ≤ 3 mV with range ≥ ±60 mV at every corner (slicer-input-pair.md).

**Next attempts.** (1) A second, PMOS integrator on the same latch: its nodes, through one inverter each, open a second NMOS in series with each hold device, so either integrator can release the latch. It needs its own trim array and roughly doubles the integrator energy. (2) Trim steps from a replica-biased tail so a PMOS pair's I/gm stops following vdd. Neither is built.

**Lane consequence.** With VREF near 0.57 V at ss the slicer works (about 430 ps), but the eye search must not trust decisions with VREF below about 0.5 V.
