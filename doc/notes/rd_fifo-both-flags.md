# rd_fifo: both flags after one fault

**Failed.** The first four-slot rd_fifo set overflow when the reader's distance to the synchronised write pointer read 3 or 4 and underflow when it read 5 or 6. In unit_rd_fifo a writer that stops without a reset set underflow as expected and then overflow as well, and the runs with clocks 5 % apart set both flags in both orders (Icarus 13, 2026-12-21). Once the reader's lag has left the ring, the distance is taken modulo 8 and keeps turning as the reader goes on, so it passes through the other flag's range a few words later.

**Fix.** A flag is set only while the other one is clear, so the first fault is the one reported. Both flags stay set until rrst_n. The stopped writer now gives underflow alone, the faster writer overflow alone and the slower writer underflow alone.
