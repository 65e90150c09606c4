* KNOWN ANSWER
* The memory strobe of strobe_path_tb crosses zero rising at tedge + k 1250 ps and falling 625 ps later,
* five cycles. clk rises first after the first rising strobe edge and rise after the others, and falls
* fall after each falling strobe edge. clkb rises clkb_rise after each falling strobe edge. clk rests at
* rest up to 2.95 ns.
.param first=900p
.param rise=780p
.param fall=764p
.param clkb_rise=770p
.param rest=0
.param swing=1.2

Vt dqst 0 PULSE(0 1.2 {tedge-25p} 50p 50p 575p 1250p 5)
Vc dqsc 0 PULSE(1.2 0 {tedge-25p} 50p 50p 575p 1250p 5)
Vclk clk0 0 PWL(0 {rest}
+ 2.95n {rest}
+ 2.97n 0
+ {tedge+first-10p} 0 {tedge+first+10p} 1.2
+ {tedge+625p+fall-10p} 1.2 {tedge+625p+fall+10p} 0
+ {tedge+1250p+rise-10p} 0 {tedge+1250p+rise+10p} 1.2
+ {tedge+1250p+625p+fall-10p} 1.2 {tedge+1250p+625p+fall+10p} 0
+ {tedge+2500p+rise-10p} 0 {tedge+2500p+rise+10p} 1.2
+ {tedge+2500p+625p+fall-10p} 1.2 {tedge+2500p+625p+fall+10p} 0
+ {tedge+3750p+rise-10p} 0 {tedge+3750p+rise+10p} 1.2
+ {tedge+3750p+625p+fall-10p} 1.2 {tedge+3750p+625p+fall+10p} 0
+ {tedge+5000p+rise-10p} 0 {tedge+5000p+rise+10p} 1.2
+ {tedge+5000p+625p+fall-10p} 1.2 {tedge+5000p+625p+fall+10p} 0)
Bclk clk 0 V = v(clk0)*swing/1.2
Vclkb clkb 0 PULSE(0 1.2 {tedge+615p+clkb_rise} 20p 20p 605p 1250p 5)
