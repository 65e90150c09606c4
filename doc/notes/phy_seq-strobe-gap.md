# phy_seq: a one-cycle strobe gap with skip_cal

**Failed.** With skip_cal set, CAL_SETUP turned the host strobe off and CAL_END turned the memory's read strobe on a cycle later, so for one cycle neither strobe ran. rdclk runs only while a strobe toggles, so the deserialisers and the read FIFO's writer would have stopped for that cycle and restarted. It was found by reading phy_seq against the rdclk that the logic testbench now models, before a case ran.

**Fix.** CAL_SETUP leaves the host strobe on when calibration is skipped, and CAL_END hands over from the host strobe to the memory's in one edge, as it does after a calibration. The FIFO's write reset (fifo_run) is registered beside deser_rst_n from the same state, and phy_seq clears it in the same edge that stops a strobe, so the writer is never left running on a stopped rdclk.
