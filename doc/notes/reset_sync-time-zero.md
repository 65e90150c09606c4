# reset_sync: unknown output with the reset low from time 0

**Failed.** The first reset_sync was two flip-flops with an asynchronous clear, and its output was the second flip-flop. rd_fifo used it for its write side, and in unit_rd_fifo one ring has wrst_n tied low and no wclk at all. Icarus starts a variable or a tied input at 0 without a falling edge, so the clear never ran, the writer's run flag stayed unknown, and the reader passed the unknown value on to rdata, rvalid and both flags for the whole run (Icarus 13, 2026-12-21). The silicon would clear on the level, but the logic testbench judges the outputs from reset onwards, and a deserialiser reset that holds rdclk still from power-up is the same case.

**Fix.** reset_sync's output is now the second flip-flop gated with rst_n, so it is low whenever rst_n is low, with or without a clock. Release is unchanged: the output rises on the second clk edge after rst_n rises. unit_reset_sync checks the output at time 0 without a clock, and it fails on the ungated output.

rd_fifo keeps its own two flip-flops instead and gates only the run flag that the reader samples. The writer's pointer is cleared by the second flip-flop, so wrst_n reaches the reset pins of those two flip-flops alone and the flow's constraints name just them.
