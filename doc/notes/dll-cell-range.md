# dll_cell: start delay too long at ss

**Failed.** With NMOS starving devices of 1 µm / 0.26 µm (PMOS 2 µm) the segment delay levelled off at 265 ps at ss even with vctrl at 1.0 V, so the four-segment line could not start below 1060 ps, more than 0.8 of a period. The locking vctrl was also 0.76 V at ss, close to the 0.80 V limit (scratch cell characterisation, schematic).

**Fix.** The starving devices were widened to 1.5 µm / 0.26 µm (NMOS) and 3 µm / 0.26 µm (PMOS), with the replica leg scaled alike. The segment now spans 225 to 420 ps at ss and the locking vctrl is 0.554 V (tt), 0.632 V (ss) and 0.497 V (ff). A width of 2 µm put ff at 0.455 V, too close to the 0.45 V limit.
