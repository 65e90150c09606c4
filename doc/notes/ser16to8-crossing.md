# ser16to8: a crossing that relied on the clocks' phase

**Failed.** ser16to8 registered each word on clk and picked the low or high byte on clk200 from a toggle that clk flipped every cycle. It sampled the word and the toggle directly on clk200, which works only when clk is divided from clk200 with their rising edges together, as the logic testbench made them. On the die clk200 returns from ser8, divided from ck800 in the analog slice, and the core clock comes from the same source through a different tree, so the phase between them is fixed but not known. At a phase that puts a clk200 edge inside the word register's output window, a byte is sampled while it changes. The flow's constraints have to name every path between clk and clk200, and this one had no synchroniser to name.

**Fix.** ser16to8 is now one block for all nine lines. The writer puts each word into a ring of four slots on clk and advances a Gray-coded pointer. The reader brings the pointer into clk200 through two flip-flops, starts on slot 0 when it first sees the pointer at 1, and then takes one slot every two clk200 cycles. Because both clocks run at the same rate, a slot is read 15 to 30 ns after it was written and at least 10 ns before it is written again, at any phase. unit_ser16to8 runs five serialisers at clk200 phases 1.225 ns apart and checks the byte order, that no byte is lost or repeated, and the latency (16 checks, Icarus, 2026-12-20). The logic testbench's write-stream check passes unchanged. The crossing costs 576 flip-flops of ring against 145 before.
