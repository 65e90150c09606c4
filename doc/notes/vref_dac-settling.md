# vref_dac: settling of large code steps

**Failed, open.** After a code step vref must be within half an LSB of its final value in 50 ns at ss, with the slicers' kickback. With the window-sized string (vref_dac-design.md) the schematic takes 28.8 ns for 63 → 64 and 21.3 ns for 64 → 63 at ss, but 96.3 ns for 127 → 0 and 87.5 ns for 0 → 64 (benches/blocks/vref_dac_tb.sp, ss, run of 2026-12-20, schematic).

**Cause.** The time constant is the string's Thevenin resistance plus the tree, times everything on vref. An ac run of the output impedance at ss (scratch deck copied from the bench, schematic, with the earlier single-rppd string ends) gives 2.44 kΩ with 4.73 pF at code 127 and 4.87 kΩ with 4.93 pF at code 64: 2.2 pF of cap_cmim (2.0 pF drawn, wcs), about 2.4 pF of switch junction and overlap, about 0.2 pF of kickback load and wire. The string's resistance is fixed by the current limit: at ≤ 100 µA it is at least 1.2 V / 100 µA / 4 = 3 kΩ at mid code (3.7 kΩ at ss, res wcs and 105 °C). Even with no switch capacitance, 3.7 kΩ and the 1.3 kΩ tree allowance on 2.4 pF give 12 ns, and a 425 mV step to mid code needs 4.9 time constants, 58 ns. With ≤ 100 µA, ≥ 2 pF and a 1.3 kΩ tree, a large step that ends near mid code cannot settle in 50 ns at ss. Steps that end near an end of the string could (about 30 ns with no switch capacitance), but the switches that hold the tree under 1.3 kΩ at mid code bring 2.4 pF.

**Attempts (all ss, schematic).**

| attempt | tree, worst | 63 → 64 | 0 → 127 | 0 → 64 |
|---|---|---|---|---|
| 1. uniform tap switches 1/2 µm, column 3/6 µm, plain row/column decode | 6543 Ω at tt | 26.3 ns at tt | 53.8 ns at tt | 86.3 ns at tt |
| 2. graded tap switches (k up to 10), column 32/64 µm, folded string (first cut) | 1091 Ω | 43.8 ns | 67.5 ns | 88.8 ns |
| 3. as 2 with tap switches halved and column 48/96 µm (scratch copy) | 2099 Ω | 40.0 ns | 71.3 ns | 88.8 ns |
| 4. string of 184 units with tap 127 at vdd and code 0 at 0.352 V, single-device rows outside 0.45 to 0.70 V, 1.79 mm of tap switch width (current netlist) | 1057 Ω | 28.8 ns | 11.3 ns (0 → 127), 96.3 ns (127 → 0) | 87.5 ns |

Attempt 4 took 29 % of the switch width out and settles small steps faster (28.8 ns against 43.8 ns), but a step down to code 0 now ends 57 units up the string, where the string's Thevenin resistance is 39 units (57 in parallel with 127) against 19 units before, so 127 → 0 is slower than in attempt 2. Its steps are 6.2 mV at ss, so half an LSB is 3.1 mV against 3.3 mV before. With the 18 slicers in place of the kickback equivalent the times are the same to within one sample (vref_dac-design.md), so the string and the capacitance on vref set them.

Attempt 1 was run only at tt (after the bench's decode fix, vref_dac-bench-decode.md); its small switches settled faster at tt than attempt 2 does (57.5 ns for 0 → 127, 40.0 ns for 63 → 64), although its tree was five times the limit: the tree limit and the settling limit pull against each other. Halving the switch width (3) takes 1 pF off vref but raises the resistance as much, and breaks the tree limit.

**Next.** A unity-gain buffer on vref within the rest of the VREF budget (about 0.075 pJ/bit, about 100 µA), or a logic rule that moves VREF in steps of at most 8 codes (one-code steps settle in 29 ns at ss). Neither is built.
