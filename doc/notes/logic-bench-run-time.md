# Logic testbench: Icarus run time

**Failed.** The first bring-up case took 25.7 s in Icarus for 4320 core cycles, about 6 ms a cycle on a host shared with other jobs, and twelve cases would not have fit the two minutes allowed for `make -s logic-bench`. Three parts of it did work in the vvp interpreter on every cycle that gave no information:

- the front-end model looked up decide.hex and drew noise once per bit (144 times a word) and stepped each line's PRBS7 bit by bit in a function, about 1.4 ms a cycle on its own;
- the write path (eight prbs7_gen, sixteen dbi_enc) ran through the whole bring-up, although nothing is written before ready;
- the 18 slicer checkers and 9 line checkers were fed every word, also between measurements.

**Fix.** The model now holds two periods of each line's PRBS7 and takes a word by part-select, looks up each slicer once a word and draws one noise word a line. The write generators step only once ready is 1, and the checkers see words only while a measurement or the word alignment needs them (in hardware this also keeps them from toggling). A bring-up case now takes 4 to 6 s, and the whole `make -s logic-bench` (then twelve cases, now fourteen) 41 to 70 s with four cases at a time on the same shared host (runs of 2026-12-20).
