# slicer: StrongARM latch stalled at ss

**What failed.** A PMOS-input StrongARM (latch stacked on the input pair) left both outputs near 0.5 V for more than 400 ps at ss with 5 mV input, and the decision that came out followed the latch's own imbalance, not the input (scratch decision deck, ss, 0.4 V and 0.6 V common mode, schematic).

**Cause.** At ss (1.14 V, 105 °C) Vtn + |Vtp| is about 1.0 V. With the integration nodes near the tail voltage the input pair runs in triode and loses its gain, and the stacked latch has almost no overdrive left.

**Fix.** Two-stage (double-tail) slicer: an integrator stage (pair and tail only) and a separate latch with its own PMOS tail, held by two NMOS devices gated by the integrator nodes until they fall. Each stage stacks at most three devices.
