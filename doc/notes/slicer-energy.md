# slicer: energy over its share (open)

**What fails.** slicer_energy_fj_per_decision is 345 fJ at tt (269 ss, 428 ff; benches/blocks/slicer_tb.sp, 0.6 V, one period with one decision, slicer supply plus clk pin charge, schematic). The RX share of about 0.3 pJ a bit has to cover the slicer and its deser8, so the slicer should take about half.

**Cause (estimate from node capacitances, not a measured breakdown).** Both integrator nodes discharge fully every cycle: about 2 × 50 fF × vdd², some 140 fJ, most of it the trim array needed for ±60 mV. The latch tail also pushes current into the hold devices from the latch enable until the integrator releases them, and the clock inverter drives an 8 µm tail.

**Next attempts.** Cut the integrator tail once ya or yb has fallen (nodes stop at about 0.6 V instead of 0 V); a weaker latch tail; a trim array with a better on/off ratio (longer unit L).
