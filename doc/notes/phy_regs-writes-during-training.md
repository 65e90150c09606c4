# phy_regs: a trim written during training reached the slicer

**Failed.** Codes are now written straight into the live registers, and offset_cal takes a trim write whenever it is idle. Calibration ends before training starts, so a write of TRIM_S during training changed that slicer's trim while eye_train was measuring with it. The force_codes case of the logic testbench writes VREF, LINE_0 and TRIM_0 fifty cycles into training and found trim 0 at the written code 5 (nominal tables, 2026-12-21). VREF and LINE_L were already ignored, because eye_train takes them only while idle.

**Fix.** phy_regs passes a code write on only while neither calibration nor training runs (its codes_busy input, from offset_cal's and eye_train's busy). The case passes since, and unit_phy_regs checks that no load pulses while codes_busy is high.
