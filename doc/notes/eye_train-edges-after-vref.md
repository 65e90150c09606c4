# eye_train: band edges after VREF is centred

**Failed.** The first eye_train found the band's edges again at the centred VREF by sweeping a window of 8 codes either side of the edges that the mid-VREF scan had bracketed. On the model's tables at tt the VREF window at the eye's centre runs from code 50 to the top of the DAC (127), so VREF is set to 88, well above the level where the band is narrowest, and the band widens from 6 to 16 codes. The right edges then lay outside their windows. Line 0 was trained at coarse 0, fine 108, against a band middle of 114.5 at coarse 1 (R band 106 to 122, F band 109 to 121 at VREF 88). That run was the bringup_model case of `make -s logic-bench` before the fix, on the model's tt tables of 2026-12-20.

A second version swept each band whole again, from 8 passing codes before it until both slicers saw it end. It found the edges, but on the floor case (floor at VREF code 40, VREF centred at 81) the bands were 58 codes wide and reset to trained took 8484 cycles, over the 8000 of the specification (generated tables).

**Fix.** Each of a line's four edges (R left, F left, R right, F right) is now bisected between the band's middle, which fails at any VREF, and a code 32 away. That is 20 points for all nine lines whatever the band width, up to 64 codes. The same cases now train line 0 of the model's tables at coarse 0, fine 112, and bring the floor case up in 3701 cycles (`make -s logic-bench` of 2026-12-20, after the fix).
