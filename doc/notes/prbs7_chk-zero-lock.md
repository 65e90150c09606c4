# prbs7_chk: lock on a line stuck at 0

The first prbs7_chk took its state from the last seven received bits and declared lock after two words matched their prediction. A line stuck at 0 gives the all-zero state, which predicts zeros forever, so the checker locked on a dead line and counted no errors. Bring-up would then have passed alignment on a line that carries nothing. A line stuck at 1 does not lock, because 1111111 predicts a 0 next.

Fix: a word of zeros never counts as a clean word during align. No 16-bit window of PRBS7 is all zeros (its longest run of zeros is six), so real data is not affected. The unit testbench now holds words of zeros and of ones during align and expects no lock, and it fails on the old checker.
