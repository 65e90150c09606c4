# dll_bias: replica leg starved the cells

**Failed.** The first replica leg stacked the PMOS diode, a PMOS switch replica with its gate at vss, an NMOS switch replica and the NMOS starving device. The PMOS switch replica sat below the diode, so its source was at vbp (about 0.65 V) and its gate drive only 0.65 V. It limited the leg to about 10 µA even at vctrl = 1.0 V, vbp stayed near 0.65 V whatever vctrl did, and a segment's rising edge never reached full swing within half a period (scratch cell characterisation, tt, schematic).

**Fix.** The PMOS switch replica was removed. The leg is now the PMOS diode (as the cell's PMOS starving device), the NMOS switch replica with its gate at vdd, and the NMOS starving device. vbp now follows vctrl, and the leg draws 33 µA at vctrl = 0.55 V (tt, schematic).
