.subckt deskew in coarse code6 code5 code4 code3 code2 code1 code0 vctrl vbp clk clkb vdd vss
* KNOWN ANSWER
* clkb less clk +4 ps on the rising edge at code 16 and -7 ps on the falling edge at code 96: split skew
* 7 ps (signed -7) at code 96. Fall less rise +2 ps at code 32 and -6 ps at code 112: duty error 6 ps
* (signed -6) at code 112
X0 coarse code6 code5 code4 code3 code2 code1 code0 clk clkb lf vss deskew_standin_core
+ code_a=16 rise_a=4 fall_a=1 code_b=96 rise_b=2 fall_b=-7 code_d=32 duty_d=2 code_e=112 duty_e=-6
.ends deskew
