* KNOWN ANSWER
* in: 72 cycles of 800 MHz crossing mid-supply rising at 225 ps + k 1.25 ns, as deskew_step_tb's source
* sends them. clk: the same 400 ps later, except that it is pulled low from cut_at for cut_width (20 ps
* edges, cut_at and cut_width between their mid-points), which splits one high pulse in two.
.param cut_at=100n
.param cut_width=150p
.param in_swing=1.2
.param clk_swing=1.2

Vdd vdd 0 1.2
Vin in0 0 pulse(0 1.2 200p 50p 50p 575p 1250p 72)
Bin in 0 V = v(in0)*in_swing/1.2
Vbase base 0 pulse(0 1.2 600p 50p 50p 575p 1250p 72)
Vcut cut 0 pwl(0 0 {cut_at-10p} 0 {cut_at+10p} 1 {cut_at+cut_width-10p} 1 {cut_at+cut_width+10p} 0)
Bclk clk 0 V = v(base)*(1 - v(cut))*clk_swing/1.2
