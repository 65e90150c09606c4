# phy_seq: a step time-out leaves its engine running

**Failed.** When the calibration time-out fires, phy_seq goes to FAIL with status 3 and drops cal_en and the host strobe, but offset_cal is not told. It stays busy in its vote, waiting for words. In the cal_timeout_resume case of the logic testbench (nominal tables, 2026-12-20) rdclk stops when cal_en rises, the testbench moves the step counter on to 1000 cycles before the limit, and rdclk runs again after the time-out. The words that then arrive complete offset_cal's votes, and it finishes the bisection with the slicer inputs no longer shorted to VREF, moving every trim 8 times with cal_en at 0. The document says the outputs stay as they were after a failed step. While offset_cal stays busy, forced trims cannot take over either, because the trim mux follows calibration while it is busy.

The training time-out has the same form. eye_train stays busy after status 4, and in the train_timeout_resume case it carries on its scan once words return, moving line 0's fine code from 0 to 48 within 300 cycles with status 4 standing. It would go on to change VREF and the coarse bits and pulse the deserialiser reset.

**Fix.** offset_cal and eye_train have an abort input, which phy_seq pulses for one cycle on either time-out. It returns them to idle with their codes held: offset_cal keeps its trims, and eye_train keeps VREF and the coarse bits, sets each line's fine target to the code on its pins and releases the deserialiser reset. Both cases pass since (logic bench of 2026-12-20, 22:20) and are no longer listed misses.
