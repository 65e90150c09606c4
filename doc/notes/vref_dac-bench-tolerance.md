# vref_dac bench: solver tolerance read as DNL

**Failed.** The static sweep of benches/blocks/vref_dac_tb.sp reported a DNL of 0.06 to 0.11 LSB for strings whose units are all alike. On the window-sized string at tt it gave vref_dnl_lsb = 0.113, steps from 5.79 to 7.24 mV, while the taps read in one operating point stepped 6.53 to 6.54 mV (vref_dac_tb and vref_dc_tb, tt, runs of 2026-12-20, schematic). A 7.24 mV step would have broken the 7 mV limit at tt, where the mean step is 6.53 mV.

**Cause.** Each point of a dc sweep starts from the previous point and stops once it is within ngspice's default reltol of 1e-3, about 1 mV at 1 V. The operating point of vref_dc_tb is reached from far off and its taps step within 0.2 % of each other. The first-cut figures (DNL 0.062 to 0.107 LSB) were made at the default tolerance and were not rerun, so they likely hold the same error.

**Fix.** The static sweeps run at reltol 1e-6 and vntol 1e-9, and the transient goes back to the defaults. The same tt sweep then stepped 6.531 to 6.535 mV, with no change in CPU time (41 against 42 s for one sweep, scratch copies of the bench). `vref_dc_tb` reads the taps from one operating point, which costs 8 to 12 CPU s against about 40 CPU s for a dc sweep of the code.
