.subckt deskew in coarse code6 code5 code4 code3 code2 code1 code0 vctrl vbp clk clkb vdd vss
* KNOWN ANSWER
* clkb less clk -7 ps on the rising edge at code 16 and +4 ps on the falling edge at code 96: split skew
* 7 ps (signed -7) at code 16. Fall less rise -3 ps at code 64 and +2 ps at code 112: duty error 3 ps
* (signed -3) at code 64
X0 coarse code6 code5 code4 code3 code2 code1 code0 clk clkb lf vss deskew_standin_core
+ code_a=16 rise_a=-7 fall_a=2 code_b=96 rise_b=1 fall_b=4 code_d=64 duty_d=-3 code_e=112 duty_e=2
.ends deskew
