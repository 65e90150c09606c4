# slave bench: bisection lost its edges

**Failed.** The first `slave` deck measured the second rising and falling edges at the master's input and at tap3 in 7 ns runs, and paired them by count. Its bisection starts at (0.30 + vdd)/2, where the extracted master line is 565 ps long at tt, and two steps down, at 0.41 V, the line is over 3.7 ns. The second tap3 edges then fell past the end of the run, the measures failed, and the empty delays were read as fast, so the search went on down (`signoff sim signoff/dll_lines.toml slave --corner tt`, 2026-12-20, extracted layout). Near lock the line's delay rises by about 2.4 ps a mV, which makes the lower half of the range very slow.

**Fix.** The deck now measures the first edges in 10 ns runs. Each output edge is then the answer to the first input edge of its sense, however long the line is, and a step whose edges are past the run counts as too slow. The four output measures are listed in the bench's `may_fail`. The search converges at every corner, with the master line within 0.7 ps of 1250 ps (doc/dll_lines.md).
