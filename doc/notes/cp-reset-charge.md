# dll_cp: charge of a reset pulse

**Failed.** With 1 µm steering switches on both sides, one 80 ps both-on reset pulse moved a 4 pF filter by −19 µV at tt, −8 µV at ss and −35 µV at ff (benches/blocks/dll_cp_tb.sp, schematic). That is 32 to 140 aC per cycle; at lock the loop cancels it with a standing phase error of Q/I, up to 6 ps at ff, against 3 ps for the whole static phase error. The steering already removed the large term (no drain leaves vctrl's potential); what remained is the switches' own channel charge and their unequal turn-on thresholds (the NMOS switch turns on later than the PMOS switch for the same edge).

**Fix.** PMOS switches widened to 2.5 µm and NMOS switches narrowed to 0.8 µm (replica on-switches the same), found by a scan of widths at tt, ss and ff. The reset pulse now moves the filter by −4.2 µV (tt), +3.3 µV (ss), −8.0 µV (ff), at most 32 aC or about 1.4 ps of standing phase error (benches/blocks/dll_cp_tb.sp, schematic). The up and down steps of 200 ps agree within about 1 % at every corner (0.1 % tt, 1.0 % ss, 0.8 % ff).
