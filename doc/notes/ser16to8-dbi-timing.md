# ser16to8: byte select and DBI in one clk200 cycle

**Failed.** With DBI moved after the write ring, the reader selected a byte from the ring (rptr and high, each fanned out to 64 multiplexers) and encoded it in the same clk200 cycle. In the routed whole logic the worst setup path at the slow corner ran from u_ser.high through four levels of fan-out buffers, the 8:1 selection and dbi_enc's count of zeros into byte_out: 4.83 ns of arrival against a 5 ns period, +0.121 ns of slack in one run and −0.004 ns in another with the same RTL and a different tie-cell setting (flow runs of 2026-12-21, 06:40, extracted wiring).

**Fix.** The selected byte is held in lines_held for one clk200 cycle, and DBI encodes the held byte into byte_out. This costs 64 flip-flops and one clk200 cycle (5 ns) of write latency, which nothing depends on. The crossing from the core clock now ends at lines_held (flow/constraint.sdc), and the encode has a whole clk200 period. tb/unit_ser16to8.sv compares the bytes with the previous design's one clk200 cycle later and expects the first byte 20 to 30 ns after its word; it passed with 0 failures in 51 cases.
