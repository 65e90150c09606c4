# slicer: trim bit lines bounced unequally

**What failed.** Trip points at codes 14 to 17 and 46 to 49 (scratch scan, tt, 0.6 V, schematic) showed the 15→16 and 47→48 steps at 1.10 mV against 2.42 mV for the others.

**Cause.** The trim caps hang on bit lines driven by inverters. When fa and fb fall, each line is pulled through its caps and recovers through its driver. Bits 0 and 1 had minimum drivers, relatively stronger per unit than the larger bits, so the small bits weighed more than their binary share.

**Fix.** Driver widths strictly proportional to the bit weight (0.15 µm to 4.8 µm NMOS, PMOS twice). Steps over the same codes: 2.12 to 2.34 mV. Carry steps in benches/blocks/slicer_tb.sp: 2.01 to 2.64 mV at tt, 2.20 to 2.58 at ss, 2.09 to 2.72 at ff (schematic, 0.25 mV search resolution on each trip point).
