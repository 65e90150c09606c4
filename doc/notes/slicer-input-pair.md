# slicer: trim step against the corners

**What failed.** The first cuts used a PMOS input pair (fast at 0.4 V common mode). With a capacitive trim the step is about (I/gm)·ΔC/C, and the pair's Vsg is vdd − Vcm − drop, so it moves with the ±5 % supply. At 0.6 V common mode the range at code 0/63 came out ±63 mV at ss and ±93 mV at ff (ratio 1.48; ±57/±79 with a current-limited tail, ratio 1.36 to 1.68 over the variants tried). LSB ≤ 3 mV and range ≥ ±60 mV at every corner allow a ratio of at most 3/1.94 = 1.55, before any step-to-step spread.

**Cause.** I/gm of a PMOS pair follows vdd; an NMOS pair's Vgs is Vcm minus the tail drop, independent of vdd.

**Fix.** NMOS input pair (double-tail slicer). Range at 0.6 V: −70.5/+68.2 mV at ss, −72.4/+70.1 at tt, −75.2/+72.4 at ff (ratio 1.06); largest carry step 2.58 to 2.72 mV (benches/blocks/slicer_tb.sp, schematic). Cost: the slicer no longer decides at 0.4 V common mode (slicer-common-mode.md).

Figures of the PMOS variants come from scratch trip-point scans (bisection at codes 0, 16, 31, 32, 33, 48, 63; schematic), not from a committed bench.
