# deskew_tb printed a split skew of 0 ps when clkb never switched

**Failed.** Run on a stand-in deskew whose clkb stays at vdd (tests/cases/deskew_standin_clkb_stuck.sp), deskew_tb as it stood before this fix printed `deskew_split_skew_ps = 0`, which meets its 5 ps row. Every clkb measure failed, so the skew expression of each code failed too, and the running maximum kept its starting value of 0. The split skew was already the largest in size: each code took the larger of |clkb fall − clk rise| and |clkb rise − clk fall|, and the same deck gave 7 ps for stand-ins with −7 ps at one code and +4 ps at another. It printed neither the sign nor the code.

**Fix.** Each measured time is cleared before its measure, and a code or coarse setting where an edge of in, lf, clk or clkb is not found is named in the log. The bench then prints no figure and ngspice exits with status 1. At each code the split skew is clkb less clk on the edge where it is larger in size, kept with its sign. The bench prints the largest in size over the codes, its signed value and its code:

| figure | meaning |
|---|---|
| deskew_split_skew_ps | largest split skew in size over the 24 codes, the row's figure |
| deskew_split_skew_signed_ps | the same skew with its sign (positive means clkb crosses later than clk) |
| deskew_split_skew_code | the code where it occurs |
| deskew_duty_error_ps | largest in size of the fall delay less the rise delay from in to clk |
| deskew_duty_error_signed_ps, deskew_duty_error_code | its sign and code |

tests/test_measure_deskew.py runs the deck on stand-in cells (tests/cases/deskew_standin_*.sp) that replay known edges. Four cases place a larger skew and duty error against a smaller one of the other sign, first or last in the code sweep and on either edge. A stuck clkb and a missing cell must fail. The file takes about 42 CPU s. We ran it against four altered copies of the deck, each of which failed it: two that pick the largest signed value (over the codes, or between the two edges of a code), one that does the same for the duty error, and one that doubles the duty error.
