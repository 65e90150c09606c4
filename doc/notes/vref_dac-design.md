# vref_dac: VREF for 18 slicers

vref_dac (`code6 code5 code4 code3 code2 code1 code0 vref vdd vss`) is an rppd string from vdd to vss with 128 taps, a row/column switch tree to vref and 2 pF of cap_cmim on vref for the kickback of the 18 slicers (two live, sixteen dummies).

| port | dir | role |
|---|---|---|
| code6 ... code0 | in | static logic levels, 1 = vdd; each drives one inverter input (0.3/0.6 µm) |
| vref | out | to the 18 slicer inputs and rx_cal_sw |
| vdd, vss | supply | the string's ends; vref scales with vdd |

## Transfer

The string is 21.5 units below tap 0, 127 units between taps and 23 units above tap 127. The units are rppd 4 µm wide and 1 µm long (82.5 Ω at tt); each end is four rppd strips 1 µm long and narrower (0.7393 µm for 5.375 units, 0.7224 µm for 5.5 units), so every part of the string has the same share of head resistance and the ratios hold at every corner. Law: vref = vdd × (21.5 + code) / 171.5. Measured at tt (vdd = 1.2 V): vref = 0.1500 V + 7.004 mV × code, i.e. vdd × (21.42 + code) / 171.3; the offset reads 21.42 to 21.44 units at tt, ss and ff (benches/blocks/vref_dac_tb.sp, schematic). String current 85.1 µA at tt, 96.5 µA at ff (1.26 V, res bcs, −20 °C).

## Circuit

| part | what it does |
|---|---|
| string | 128 unit rppd (w 4 µm, l 1 µm) in 16 rows of 8, plus four narrower 1 µm strips at each end. 75.2 µA (ss) to 96.5 µA (ff) |
| tap switches | one transmission gate a tap, gated by its row select; odd rows run backwards (folded string) |
| column switches | 8 transmission gates (NMOS 32 µm, PMOS 64 µm, ng 8) from the column buses to vref |
| decode | code6:3 picks the row (2-bit predecode by NOR2, then AND2 to row and row_b); code2:0 xor code3 picks the column (TG muxes, NOR2 predecode, AND2). Complements from inverters inside the block |
| hold cap | 2 × cap_cmim 25.9 × 25.9 µm, 2.01 pF nominal |

Switch width: sg13_lv devices are near threshold when the tap sits at mid supply. A transmission gate of NMOS 1 µm and PMOS 2 µm measures 8.7 kΩ at 0.6 V at ss (scratch dc sweep, schematic). Tap switches are therefore graded by row, k = 3, 3, 3, 5, 8, 10 ... 10, 8, 5, 3, 3, 3 (NMOS k µm, PMOS 2k µm, ng 4), widest where the row sits near mid supply.

Why a row/column tree: two switches in series instead of seven, so each switch may have 3.5 times the resistance of a binary-tree switch for the same 1.3 kΩ, with far less width and charge. The device count is about the same: 502 MOSFETs and 136 rppd, against about 522 for a 254-gate binary tree with its 7 input inverters. The folded string keeps a one-code step on the same column bus or on a bus that already sits one tap away, so a small step moves no stale bus charge onto vref.

## Results (schematic)

Runs of 2026-12-19 by `signoff sim` on benches/blocks/vref_dac_tb.sp, schematic of vref_dac. Static figures from two dc sweeps of the code (unloaded, and 10 µA drawn from vref). rout is the switch tree alone (tap to vref): total output resistance minus the string's Thevenin resistance computed from the unloaded tap voltage and the string current. Settling: code steps with 100 ps edges through 1 kΩ, vref sampled 20 ps before each rising edge of the kickback clock, time to stay within half the measured LSB of the window's last sample (100 ns windows).

Kickback load (stated equivalent, the slicer netlist was a stub): 10 fF a slicer from vref to a node that falls in 30 ps when the slicer evaluates and recovers in 60 ps, nine slicers on clk and nine on the opposite clock, 800 MHz.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| vref_code0_v | 0.1500 | 0.1426 | 0.1576 | 0.15 |
| vref_code127_v | 1.0395 | 0.9876 | 1.0914 | 1.039 (0.15 V + 127 × 7 mV) |
| vref_lsb_mv (mean) | 7.004 | 6.654 | 7.353 | 7 |
| vref_inl_lsb (worst, endpoint fit) | 0.062 | 0.104 | 0.100 | |
| vref_dnl_lsb | 0.062 | 0.107 | 0.101 | |
| vref_rout_max_ohm (tree) | 736 | 1091 | 503 | < 1300 |
| vref_rth_max_ohm (string + tree) | 4105 | 4821 | 3571 | |
| vref_current_ua | 85.1 | 75.2 | 96.5 | ≤ 100 |
| vref_ripple_mv (kickback, peak to peak) | 16.6 | 14.9 | 18.6 | |
| vref_settle_63_64_ns | 40.0 | 43.8 | 35.0 | 50 at ss |
| vref_settle_64_63_ns | 38.8 | 40.0 | 36.3 | 50 at ss |
| vref_settle_0_127_ns | 57.5 | 67.5 | 48.8 | 50 at ss |
| vref_settle_127_0_ns | 52.5 | 62.5 | 45.0 | 50 at ss |
| vref_settle_0_64_ns | 83.8 | 88.8 | 78.8 | 50 at ss |
| vref_settle_ns (worst of the five) | 83.8 | 88.8 | 78.8 | 50 at ss |

The measurement was checked in a scratch deck on 5 kΩ into 2 pF (tau 10 ns): 50.0, 50.0, 41.3, 7.5 and 7.5 ns against 49.7, 49.7, 40.6, 7.0 and 7.0 ns expected (samples every 1.25 ns). That check is not yet a project test. The settling row is not met; see vref_dac-settling.md. The 0 → 64 figure is slightly optimistic: at 88 ns its window's last sample is itself about 2 mV from final.

Supply: the string current (above) plus decoder leakage; code inputs draw no static current. Energy charged to the bit at 1.6 Gb/s: 85.1 µA × 1.2 V / 1.6 Gb/s = 0.064 pJ/bit at tt.

## Open

- vref_settle_ns is over 50 ns at ss for large steps (vref_dac-settling.md).
- The kickback equivalent is not the slicer; rerun with 18 slicers once slicer.sp is filled.
