# vref_dac: switch tree resistance

**Failed.** The first tree used tap switches of NMOS 1 µm and PMOS 2 µm and column switches of 3/6 µm. The tree measured 6543 Ω at code 75 at tt (benches/blocks/vref_dac_tb.sp, tt, schematic), against under 1.3 kΩ. A single transmission gate of NMOS 1 µm and PMOS 2 µm measures 5.1 kΩ at 0.6 V at tt and 8.7 kΩ at ss (scratch dc sweep, schematic): with the tap near mid supply both devices have only about 0.1 V of overdrive.

**Fix.** Tap switches graded by row (NMOS k µm, PMOS 2k µm, k = 10 at mid supply, 3 near the ends), column switches 32/64 µm, the column about 3 times the tap switch, which gives the least total width for the limit. Worst tree resistance 736 Ω at tt, 1091 Ω at ss and 503 Ω at ff (benches/blocks/vref_dac_tb.sp, schematic). The width costs settling: vref_dac-settling.md.
