# slicer: SR latch load gave the decision a memory

**What failed.** With the latch outputs driving the SR NAND gates directly, a +5 mV input at ss decided 0 when q was already 0 (scratch decision deck, ss, 0.4 V, schematic).

**Cause.** A NAND input's gate capacitance depends on the state of the other transistors in its stack. The output that had to fall carried about 4 fF more than its twin, so the latch leaned towards the previous decision.

**Fix.** One inverter on each latch output (ya, yb) before the SR latch: both latch outputs now see the same input whatever q holds.
