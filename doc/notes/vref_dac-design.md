# vref_dac: VREF for 18 slicers

vref_dac (`code6 code5 code4 code3 code2 code1 code0 vref vdd vss`) is an rppd string from vdd to vss with 128 taps, a row/column switch tree to vref and 2 pF of cap_cmim on vref for the kickback of the 18 slicers (two live, sixteen dummies). Its range is set by the receiver's voltage window (vref-window.md).

| port | dir | role |
|---|---|---|
| code6 ... code0 | in | static logic levels, 1 = vdd; each drives one inverter input (0.3/0.6 µm) |
| vref | out | to the 18 slicer inputs and rx_cal_sw |
| vdd, vss | supply | the string's ends; vref scales with vdd |

## Transfer

vref = vdd × (57 + code) / 184. The string holds 57 units below tap 0 and 127 units between taps, and tap 127 is vdd itself. The units are rppd 4.3 µm wide and 1 µm long (76 Ω at tt). The bottom section is eight strips 1 µm long and 0.5984 µm wide (7.125 units each), so every part of the string carries the same share of head resistance and the ratio holds at every corner.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| code 0, V | 0.3705 | 0.3520 | 0.3891 | |
| code 127, V | 1.2000 | 1.1400 | 1.2600 | |
| mean step, mV | 6.532 | 6.205 | 6.857 | |
| largest step, mV | 6.54 | 6.21 | 6.86 | ≤ 7 |
| smallest step, mV | 6.53 | 6.20 | 6.85 | |

These come from `vref_dc_tb` (one operating point, every tap read from the string, the two decoded ends checked against taps 0 and 127), run through `solidstrobe.receiver.vref_transfer` on 2026-12-20, schematic. `vref_dac_tb` agrees: code 0 at 0.352009 V and code 127 at 1.13999 V at ss, INL 0.009 LSB and DNL 0.003 LSB (run below).

## Circuit

| part | what it does |
|---|---|
| string | 135 rppd: eight bottom strips and 127 units in 16 rows (the last row has seven units and ends at vdd). 75 µA at ss, 97 µA at ff |
| tap switches | one switch a tap, gated by its row select; odd rows run backwards (folded string). The switch follows the tap voltage at ss: NMOS alone in rows 0 and 1 (below 0.45 V), transmission gates in rows 2 to 6, PMOS alone in rows 7 to 15 (above 0.70 V) |
| column switches | 8 transmission gates (NMOS 32 µm, PMOS 64 µm, ng 8) from the column buses to vref |
| decode | code6:3 picks the row (2-bit predecode by NOR2, then AND2 for rows 0 to 6, NAND2 for the PMOS rows 7 to 15); code2:0 xor code3 picks the column (TG muxes, NOR2 predecode, AND2). Complements from inverters inside the block |
| hold cap | 2 × cap_cmim 25.9 × 25.9 µm, 2.01 pF nominal |

Switch sizes. A tap switch of NMOS 1 µm, PMOS 2 µm or both measures, at ss, 2.7 kΩ (NMOS) at 0.35 V, 9.0 kΩ (both) at 0.55 V and 5.1 kΩ (PMOS) at 0.70 V (scratch dc sweep, schematic). Above 0.70 V the NMOS adds nothing to the PMOS, and below 0.45 V the PMOS adds nothing to the NMOS. The sweeps at tt and ff have the same shape. The width factor k (NMOS k µm, PMOS 2k µm, ng 4) is graded by row: 4, 5 (NMOS rows), 7, 10, 10, 10, 10 (gates), 8, 6, 4, 4, 3, 3, 3, 3, 3 (PMOS rows).

Single-device rows. The rows outside the middle band switch with one device, so 88 of the 128 taps have one transistor and the nine PMOS rows need only a NAND2 select. The block holds 396 MOSFETs (170 NMOS, 226 PMOS), 135 rppd and 2 cap_cmim, against 502 MOSFETs and 136 rppd in the first cut. The total tap switch width is 1.79 mm against 2.50 mm.

Why a row/column tree: two switches in series instead of seven, so each switch may have 3.5 times the resistance of a binary-tree switch for the same 1.3 kΩ, with far less width and charge. The folded string keeps a one-code step on the same column bus or on a bus that already sits one tap away, so a small step moves no stale bus charge onto vref.

## Results (schematic)

Runs of 2026-12-20 of `benches/blocks/vref_dac_tb.sp` through `solidstrobe.lane.Corner.bench` on the corner headers that `signoff sim` writes, schematic of vref_dac. Static figures come from two dc sweeps of the code (unloaded, and 10 µA drawn from vref) at reltol 1e-6 (vref_dac-bench-tolerance.md). rout is the switch tree alone (tap to vref): total output resistance minus the string's Thevenin resistance. Settling: code steps with 100 ps edges through 1 kΩ, vref sampled 20 ps before each rising edge of the kickback clock, time to stay within half the measured LSB of the window's last sample (100 ns windows).

Kickback load (stated equivalent, not the slicer netlist): 10 fF a slicer from vref to a node that falls in 30 ps when the slicer evaluates and recovers in 60 ps, nine slicers on clk and nine on the opposite clock, 800 MHz.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| vref_code0_v | 0.3705 | 0.3520 | 0.3891 | |
| vref_code127_v | 1.2000 | 1.1400 | 1.2600 | |
| vref_lsb_mv (mean) | 6.532 | 6.204 | 6.857 | ≤ 7 |
| vref_inl_lsb (worst, endpoint fit) | 0.0005 | 0.009 | 0.001 | |
| vref_dnl_lsb | 0.0006 | 0.003 | 0.0006 | |
| vref_rout_max_ohm (tree) | 660 | 1057 | 436 | < 1300 |
| vref_rth_max_ohm (string + tree) | 4093 | 4810 | 3564 | |
| vref_current_ua | 85.3 | 75.3 | 96.8 | ≤ 100 |
| vref_ripple_mv (kickback, peak to peak) | 16.2 | 14.5 | 18.4 | |
| vref_settle_63_64_ns | 25.0 | 28.8 | 21.3 | 50 at ss |
| vref_settle_64_63_ns | 21.3 | 21.3 | 18.8 | 50 at ss |
| vref_settle_0_127_ns | 7.5 | 11.3 | 6.3 | 50 at ss |
| vref_settle_127_0_ns | 91.3 | 96.3 | 81.3 | 50 at ss |
| vref_settle_0_64_ns | 80.0 | 87.5 | 70.0 | 50 at ss |
| vref_settle_ns (worst of the five) | 91.3 | 96.3 | 81.3 | 50 at ss |

Real kickback. A scratch copy of the bench with the 18 slicers in place of the equivalent (four m=4 groups and two single slicers at trim code 32, inputs at vdd and 0 through 250 Ω, clocks at 800 MHz on both phases, static part left out) gave 4.1 mV of ripple at ss against 14.5 mV with the equivalent, and the same settling times to within one 1.25 ns sample: 96.3 ns for 127 → 0, 87.5 ns for 0 → 64, 22.5 ns for 64 → 63 (run of 2026-12-20, ss, schematic, 880 CPU s). The equivalent is pessimistic for the ripple, and the kickback does not set the settling time.

The worst tree resistance sits in row 5 at ss (0.625 V), with rows 6, 7 and 9 within 60 Ω of it. `vref_dac_tb` took 378 CPU s at ss, 399 at tt and 348 at ff, nearly all in the 500 ns transient. `vref_dc_tb` takes 8 to 12 CPU s.

Supply: the string current (above) plus decoder leakage. The code inputs draw no static current. Energy charged to the bit at 1.6 Gb/s: 85.3 µA × 1.2 V / 1.6 Gb/s = 0.064 pJ/bit at tt.

## Open

- vref_settle_ns is over 50 ns at ss for large steps (vref_dac-settling.md). A step to code 0 is now slower than in the first cut, because code 0 sits higher on the string.
