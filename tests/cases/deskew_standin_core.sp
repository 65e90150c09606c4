.subckt deskew_standin_core coarse code6 code5 code4 code3 code2 code1 code0 clk clkb lf vss
+ code_a=16 rise_a=0 fall_a=0 code_b=96 rise_b=0 fall_b=0 code_d=64 duty_d=0 code_e=112 duty_e=0 supply=1.2
* KNOWN ANSWER
* lf 100 ps after in. clk 300 ps after in on both edges, 612.5 ps with coarse, and duty_d ps later on its
* falling edge at code code_d (duty_e at code_e). clkb is clk inverted, later by rise_a ps after a rising
* edge of in and by fall_a ps after a falling one at code code_a, and likewise at code_b. The four codes
* must differ. Skews and duty are in ps.
* The outputs are replayed from the bench's timing (deskew_standin_pulse) rather than driven by in, so that
* the bench's 27 runs of 7 ns take seconds.

* CODE
Bcode code vss V = (64*v(code6) + 32*v(code5) + 16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1)
+ + v(code0)) / supply
Bat_a at_a vss V = 0.5 * (tanh((v(code) - code_a + 0.5)/0.05) - tanh((v(code) - code_a - 0.5)/0.05))
Bat_b at_b vss V = 0.5 * (tanh((v(code) - code_b + 0.5)/0.05) - tanh((v(code) - code_b - 0.5)/0.05))
Bat_d at_d vss V = 0.5 * (tanh((v(code) - code_d + 0.5)/0.05) - tanh((v(code) - code_d - 0.5)/0.05))
Bat_e at_e vss V = 0.5 * (tanh((v(code) - code_e + 0.5)/0.05) - tanh((v(code) - code_e - 0.5)/0.05))
Bat_0 at_0 vss V = 1 - v(at_a) - v(at_b) - v(at_d) - v(at_e)
Bsel sel vss V = 0.5 + 0.5 * tanh((v(coarse) - supply/2)/10m)

* LINE
Xlf lf vss deskew_standin_pulse rise=100p fall=100p

* CLK, COARSE 0 AND 1
Xc0 c0 vss deskew_standin_pulse rise=300p fall=300p
Xcd c0d vss deskew_standin_pulse rise=300p fall={300p + duty_d*1p}
Xce c0e vss deskew_standin_pulse rise=300p fall={300p + duty_e*1p}
Xs0 s0 vss deskew_standin_pulse rise=612.5p fall=612.5p
Xsd s0d vss deskew_standin_pulse rise=612.5p fall={612.5p + duty_d*1p}
Xse s0e vss deskew_standin_pulse rise=612.5p fall={612.5p + duty_e*1p}
Bclk clk vss V = (1 - v(sel)) * (v(c0) * (1 - v(at_d) - v(at_e)) + v(c0d) * v(at_d) + v(c0e) * v(at_e))
+ + v(sel) * (v(s0) * (1 - v(at_d) - v(at_e)) + v(s0d) * v(at_d) + v(s0e) * v(at_e))

* CLKB, COARSE 0 AND 1
Xb0 b0 vss deskew_standin_pulse sense=-1 rise=300p fall=300p
Xba ba vss deskew_standin_pulse sense=-1 rise={300p + rise_a*1p} fall={300p + fall_a*1p}
Xbb bb vss deskew_standin_pulse sense=-1 rise={300p + rise_b*1p} fall={300p + fall_b*1p}
Xbd bd vss deskew_standin_pulse sense=-1 rise=300p fall={300p + duty_d*1p}
Xbe be vss deskew_standin_pulse sense=-1 rise=300p fall={300p + duty_e*1p}
Xt0 t0 vss deskew_standin_pulse sense=-1 rise=612.5p fall=612.5p
Xta ta vss deskew_standin_pulse sense=-1 rise={612.5p + rise_a*1p} fall={612.5p + fall_a*1p}
Xtb tb vss deskew_standin_pulse sense=-1 rise={612.5p + rise_b*1p} fall={612.5p + fall_b*1p}
Xtd td vss deskew_standin_pulse sense=-1 rise=612.5p fall={612.5p + duty_d*1p}
Xte te vss deskew_standin_pulse sense=-1 rise=612.5p fall={612.5p + duty_e*1p}
Bclkb clkb vss V = (1 - v(sel)) * (v(b0)*v(at_0) + v(ba)*v(at_a) + v(bb)*v(at_b) + v(bd)*v(at_d) + v(be)*v(at_e))
+ + v(sel) * (v(t0)*v(at_0) + v(ta)*v(at_a) + v(tb)*v(at_b) + v(td)*v(at_d) + v(te)*v(at_e))
.ends deskew_standin_core
