# deskew_tb and clk_fanout_tb drive through the drawn slave segment

**Failed.** Since the DLL lines were drawn, the deskew's coarse segment is dll_slave_line, so benches/crossed/crossed.toml lists that cell, with its layout key, for deskew_tb and clk_fanout_tb. signoff requires a deck bench to instantiate every cell its key lists, and neither deck did. deskew_tb drove the deskew from a 100 Ω source alone, and clk_fanout_tb drove the fan-out through a discrete inverter sized as the segment inverter. The crossed corners were not run again after the lines were drawn.

**Fix.** Both decks now drive their block through dll_slave_line, as deskew_step_tb does. signoff then extracts the drawn segment for them as it does for the other benches.

- deskew_tb: the source feeds the segment through 100 Ω, and the segment drives the deskew's in. In the lane clk_fanout sits between the two, so the deskew now sees a tap's edge rather than the fan-out's. The segment inverts, so the source starts high and in still rises first, and the transient runs 7 ns instead of 6.6 ns because the segment adds about T/4 ahead of the measured third edges. The duty figure is now the fall delay less the rise delay from in to clk. The old one was clk's high time against half of clk's period, which is the same for a 50 % input but would have counted the segment's own duty error.
- clk_fanout_tb: the discrete inverter is replaced by the drawn segment on the DLL supply, so the fan-out sees the edge it gets in the lane and the bench does what its title says. The segment draws from vddl, so the fan-out's supply current is unchanged in meaning. The duty error at out now includes the segment's own, which the bench prints as clk_fanout_input_duty_error_ps, so the fan-out's share is the difference.

The figures of both benches with the drawn lines are run 3 of doc/notes/crossed-corners.md. deskew-datasheet.md and clk_fanout-datasheet.md still describe the old drive and the schematic runs made with it.
