* KNOWN ANSWER
* Mode 0 of slicer_decision_tb around an ideal slicer. clk rises through mid-supply at 50 ps and 975 ps.
* q settles to the sign of DQ - VREF (sp - sn) along a 100 ps ramp centred
* 80 ps + k/|od| + 3 ns/V x max(0, 550 mV - VREF) after the second clk rise, k being 1000 ps mV for
* od > 0 and 1300 ps mV for od < 0 (rising and falling take the other values).
* Before 0.6 ns q shows the preset inputs' sign. While the inputs move (0.6 to 0.65 ns) it can show the
* new sign for a moment, which the bench does not read.
.param rising=1000
.param falling=1300
.param swing=1.2

Vsup vdd 0 1.2
Vmd mdn 0 {mode}
Vdl dln 0 {deadline_ps}
Vck clk 0 PWL(0 0 35p 0 65p 1.2 335p 1.2 365p 0 960p 0 990p 1.2 1585p 1.2 1615p 0)
Vdp sp 0 DC 0.6 PWL(0 0.6 1n 0.6)
Vdn sn 0 DC 0.6 PWL(0 0.6 1n 0.6)
Xslicer sp sn q slicer_standin

* Node names stay inside the subcircuit, because a node named as a control variable (od) would hide it
* once a transient plot is current.
.subckt slicer_standin sp sn q
Bod od 0 V = v(sp) - v(sn)
Bdelay delay 0 V = 80e-12 + (v(od) > 0 ? rising : falling)*1e-15/(abs(v(od)) + 1e-9)
+ + 3e-9*max(0, 0.55 - v(sn))
Bramp ramp 0 V = time < 0.6n ? 1 : max(-1, min(1, (time - 0.975n - v(delay))/50p))
Bq q 0 V = swing/2*(1 + (v(od) > 0 ? 1 : -1)*v(ramp))
.ends slicer_standin
