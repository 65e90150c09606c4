.subckt deskew in coarse code6 code5 code4 code3 code2 code1 code0 vctrl vbp clk clkb vdd vss
* KNOWN ANSWER
* clkb less clk -4 ps on the falling edge at code 8 and +6 ps on the rising edge at code 80: split skew
* 6 ps (signed +6) at code 80. Fall less rise -2 ps at code 32 and +5 ps at code 111: duty error 5 ps
* (signed +5) at code 111
X0 coarse code6 code5 code4 code3 code2 code1 code0 clk clkb lf vss deskew_standin_core
+ code_a=8 rise_a=-2 fall_a=-4 code_b=80 rise_b=6 fall_b=3 code_d=32 duty_d=-2 code_e=111 duty_e=5
.ends deskew
