# dqs_rx: delay over its 90 ps budget

The strobe receiver takes 140 to 160 ps at tt from the differential crossing to clk_s (dqs_rx_tb, ±0.15 V on each leg at 0.3, 0.6 and 0.9 V common mode, 100 ps input edges, schematic) against a budget of 90 ps.

The first parallel-pair version had an inverter between the amplifier and the segment inverter and took 185 to 220 ps. Swapping the inputs so that the amplifier output follows dqs_c, and driving the segment inverter from it directly, removed one stage and brought the delay to 145 to 186 ps. Widening the pairs, tails and mirror loads (current from 130 to 220 µA at tt) gave 140 to 158 ps, and further width returned little, because the mirror's diode node and the summed output node grow with the devices.

The remaining delay is the amplifier's slewing at a few hundred millivolts of input. A receiver for a near rail-to-rail strobe would be faster, but the specification asks for 0.3 to 0.9 V common mode at a few hundred millivolts, so the row stays open.
