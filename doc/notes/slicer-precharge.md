# slicer: weak precharge followed the previous decision

**What failed.** In the two-cycle decision of benches/blocks/slicer_tb.sp (cycle 1 at −50 mV, cycle 2 at +5 mV, tt, 0.6 V, schematic) q stayed 0 in cycle 2. The one-decision trip searches had passed, since each starts from a fresh operating point.

**Cause.** 0.6 µm precharge PMOS on the integrator nodes (about 50 fF each with the trim array) brought fa and fb only to 1.08 and 1.05 V in the 625 ps low phase, unequally after an unequal decision, so the next decision started with a built-in difference.

**Fix.** Precharge PMOS resized with the node (3 µm on the 12 µm pair, 1.5 µm on the 6 µm pair). The same bench now decides 1 in cycle 2 at tt, ss and ff.
