.subckt deskew in coarse code6 code5 code4 code3 code2 code1 code0 vctrl vbp clk clkb vdd vss
* KNOWN ANSWER
* clk as in the skew stand-ins, clkb never leaves vdd: no clkb edge, no figure
X0 coarse code6 code5 code4 code3 code2 code1 code0 clk clkb_moving lf vss deskew_standin_core
Bclkb clkb vss V = 1.2
.ends deskew
