# clk_fanout: delay over its 40 ps budget

clk_fanout takes 156 ps at tt and 218 ps at ss (clk_fanout_tb, nine deskew loads at code 64, schematic) against 40 and 55 ps.

The first stage must present a dll_cell input (PMOS 1 µm, NMOS 0.5 µm), and the output drives nine deskew inputs of 6 µm of gate each plus 20 fF of wire, about 100 fF. That is a fan-out of about 50 from the first gate, so three inverters at a fan-out near 4 each are the shortest chain, and an inverter in this kit takes 40 to 60 ps at that fan-out. The 40 ps budget would fit one stage, so the budget row stays open until the architecture's path timing is revisited (see deskew-minimum-delay.md). Smaller deskew inputs would help only a little, because the deskew's first cell needs its switch devices to pass the starving current.
