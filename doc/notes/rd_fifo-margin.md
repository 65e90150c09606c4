# rd_fifo: margin of the eight-entry elastic buffer

The first stream runs of the rd_fifo unit testbench used a writer and reader that never stall, on clocks 0.1 % apart, and set underflow at the end of every run. The cause was the testbench: its writer stopped after its last word while the reader went on. The flags are now sampled when the last expected word arrives.

Runs at other clock ratios (Icarus, the testbench's `fifo_run` in scratch runs, 1000 words) then showed how little room the FIFO has:

| frequency offset | slower writer | faster writer |
|---|---|---|
| 0.1 % | no flag, no loss | no flag, no loss |
| 0.2 % | no flag | overflow, words lost |
| 0.3 % | underflow | overflow, words lost |

Each side sees the other's pointer two to three cycles late, so of the eight entries only about two are left as slack, about one word of drift each way from the preset start. This is what the design review's finding on the four-entry FIFO predicted, and eight entries are enough only because rdclk and clk share the 800 MHz source and differ in phase alone.

Fix: none in the FIFO. The top must release both resets within a cycle or two of each other with rdclk running, and reset the FIFO again when rdclk stops or jumps, so that it re-centres (doc/logic.md, Read FIFO).
