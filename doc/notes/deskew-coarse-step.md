# deskew: coarse step of T/4 within 10 ps

The coarse bit must move both sampling clocks by T/4 within 10 ps at every corner and code. A master segment (two starved cells and the segment inverter) is T/4 from tap to tap by the DLL, but it inverts, and a bypass cannot invert without an inverter's delay that the DLL does not track. Every version below was measured with the deskew dev bench (in driven through 100 Ω with 50 ps edges, 45 fF on each clock, codes 0 and 127, the fourth cycle, schematic, vctrl from the dll_line_tb bisection). The step is given for clk rising after a rising input edge and for clkb rising after a falling one. Attempts 5 and 6 were run in the whole strobe path instead (strobe_path_tb through strobe_table, fine codes 0, 32, 64, 96 and 127, schematic), and their columns give the lowest and highest of the ten steps.

| attempt | tt | ss | ff |
|---|---|---|---|
| 1. split of in into p (inverter) and n (TG); segment on p, bypass on n; non-inverting tri-state mux | 324.9, 337.0 | | 333.3, 338.4 |
| 1b. the same with equalising inverters before the mux | | 316.7, 305.6 | 331.8, 322.2 |
| 2. two inverter taps from in; the mux inverts with coarse and the clock drivers swap phases | | 305.6, 341.1 | 336.2, 332.4 |
| 3. the taps driven from one reference cell pair | | 332.3, 302.1 | 305.8, 313.6 |
| 4. each tap behind its own reference segment, select devices at the mux output | 317.0, 311.6 | 318.2, 307.8 | 298.8, 327.9 |
| 5. attempt 4 with the input inverter and the mux's PMOS select resized | 303.7 to 320.9 | 300.7 to 326.8 | 301.7 to 325.6 |
| 6. transmission-gate mux | 309.4 to 316.0 | 310.8 to 317.4 | 308.6 to 316.8 |

- In attempt 1 the bypass edge left the split up to 10 ps before the segment's input, and the TG's edge differed from the segment inverter's, so the step was 13 to 26 ps long.
- In attempt 2 the segment's output is a ramp-driven inverter while the bypass tap is driven by a sharp edge. The mux was 30 ps slower on the segment side at both ss and ff. The phase swap also makes the fine chain carry opposite edges at the two settings, so any rise and fall difference of the chain appears with opposite signs in the two steps.
- In attempt 3 both taps came from the same two reference cells, but the second cell drove two inverters and the first one, so their rise and fall differences did not cancel, and the chain's own difference at ss was 15 ps.
- In attempt 4 each tap leaves a copy of the slave's segment, so p, q and s carry the same edge and the reference segments pair their cells as the slave does. With the mux's select devices at its output, the idle branch no longer shares charge with the mux node, and the two mux sides agree within 1.3 ps at tt and ff. The segment itself measures 311.3 to 311.7 ps at tt and 307.9 to 315.9 ps at ff.

In attempt 5 the crossed corners showed how far the fine chain's rise and fall difference moves: 285.9 to 341.5 ps at ss at −20 °C and 283.4 to 339.0 ps at ff at 105 °C and 1.14 V, with duty errors of 30.3 and 30.7 ps. The stacked tri-state mux drove the first fine stage with slow edges whose rise and fall balance followed the PMOS to NMOS ratio of each corner (a 0.7 µm change of its PMOS select moved the chain by 20 ps at tt and 14 ps at ff). Attempt 6 replaces it with transmission gates, which pass both edges alike. The selected tap then also carries the first fine stage's gate, but the segment's output inverter and the bypass tap's inverter carry it equally, so the step stays T/4. At code 64 the chain's rise and fall difference fell to 2.8 ps at tt, 1.7 ps at ss, 2.7 ps at ff, 9.6 ps at ss at −20 °C and 13.3 ps at ff at 105 °C (strobe_path_tb with per-stage crossings, schematic).

With attempt 6 the step holds at tt, ss, ff and at ss with res and cap bcs, but not at the two crossed temperatures: 303.3 to 325.2 ps at ss at −20 °C and 296.8 to 326.5 ps at ff at 105 °C and 1.14 V (doc/notes/deskew-datasheet.md). There the fine chain's own rise and fall difference, which appears with opposite signs at the two coarse settings, is 10 to 13 ps. It stays open with these figures after the recorded attempts. The per-stage crossings do not show where along the chain the difference arises, because a threshold change in one stage moves the crossings of the ramps around it: giving the fine cells nine PMOS starving copies instead of ten shrank each cell's share at ff by a quarter and moved the same amount into the restoring inverter, with the total unchanged. A chain built so that its rise and fall difference cancels by symmetry at every corner, rather than one sized at tt, ss and ff, is what is left to try.
