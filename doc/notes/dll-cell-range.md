# dll_cell: start delay too long at ss

**Failed.** With NMOS starving devices of 1 µm / 0.26 µm (PMOS 2 µm) the segment delay levelled off at 265 ps at ss even with vctrl at 1.0 V, so the four-segment line could not start below 1060 ps, more than 0.8 of a period. The locking vctrl was also 0.76 V at ss, close to the 0.80 V limit (scratch cell characterisation, schematic).

**Fix.** The starving devices were widened to 1.5 µm / 0.26 µm (NMOS) and 3 µm / 0.26 µm (PMOS), with the replica leg scaled alike. A width of 2 µm put ff at 0.455 V, too close to the 0.45 V limit. The cell's PMOS starving device was then made 3.5 µm against the replica's 3 µm, which brings the rising-input and falling-input segment delays within +4 ps (tt), −6 ps (ss) and +12 ps (ff) of each other. The segment now spans about 225 to 470 ps at ss, and one cell is 156.25 ps (half a segment) at vctrl 0.542 V (tt), 0.614 V (ss) and 0.487 V (ff) (scratch cell characterisation, schematic).
