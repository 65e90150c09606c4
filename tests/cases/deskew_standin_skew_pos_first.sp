.subckt deskew in coarse code6 code5 code4 code3 code2 code1 code0 vctrl vbp clk clkb vdd vss
* KNOWN ANSWER
* clkb less clk +6 ps on the falling edge at code 8 and -4 ps on the rising edge at code 80: split skew
* 6 ps (signed +6) at code 8. Fall less rise +5 ps at code 4 and -3 ps at code 127: duty error 5 ps
* (signed +5) at code 4
X0 coarse code6 code5 code4 code3 code2 code1 code0 clk clkb lf vss deskew_standin_core
+ code_a=8 rise_a=1 fall_a=6 code_b=80 rise_b=-4 fall_b=-1 code_d=4 duty_d=5 code_e=127 duty_e=-3
.ends deskew
