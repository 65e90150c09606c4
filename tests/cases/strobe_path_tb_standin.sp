* KNOWN ANSWER
* The memory strobe of strobe_path_tb crosses zero rising at tedge + k 1250 ps and falling 625 ps later.
* clk rises first after the first rising strobe edge, early after the next fourteen and rise after the
* rest, and falls fall after each falling strobe edge. clkb rises clkb_rise after each falling strobe
* edge from the sixteenth on and 30 ps earlier before it. clk rests at rest until 50 ps before tedge.
.param first=900p
.param early=790p
.param rise=780p
.param fall=764p
.param clkb_rise=770p
.param rest=0
.param swing=1.2
.param vctrl=0.55

Vt dqst 0 PULSE(0 1.2 {tedge-25p} 50p 50p 575p 1250p)
Vc dqsc 0 PULSE(1.2 0 {tedge-25p} 50p 50p 575p 1250p)
Vrest crest 0 PWL(0 {rest} {tedge-50p} {rest} {tedge-30p} 0)
Vfirst cfirst 0 PULSE(0 1.2 {tedge+first-10p} 20p 20p {625p+fall-first-20p} 100n 1)
Vearly cearly 0 PULSE(0 1.2 {tedge+1250p+early-10p} 20p 20p {625p+fall-early-20p} 1250p 14)
Vlate clate 0 PULSE(0 1.2 {tedge+18750p+rise-10p} 20p 20p {625p+fall-rise-20p} 1250p)
Bclk clk 0 V = (v(crest) + v(cfirst) + v(cearly) + v(clate))*swing/1.2
Vbe cbe 0 PULSE(0 1.2 {tedge+615p+clkb_rise-30p} 20p 20p 605p 1250p 15)
Vbl cbl 0 PULSE(0 1.2 {tedge+18750p+615p+clkb_rise} 20p 20p 605p 1250p)
Bclkb clkb 0 V = v(cbe) + v(cbl)
Vvc vctrl 0 {vctrl}

* The master's PFD inputs: ref rises at 0.5 ns + k 1250 ps; fb follows it by a lag that moves from lag0 at
* time zero to lag1 with the time constant lagtau, as the master recovering from the strobe's kick.
.param lag0=-6p
.param lag1=-2p
.param lagtau=18n
.param wrapm=5
.subckt pfd_standin
Bref refp 0 V = 0.6*(1 + tanh({wrapm}*sin(6.283185307/1.25e-9*(time - 0.5e-9))))
Bfb fb 0 V = 0.6*(1 + tanh({wrapm}*sin(6.283185307/1.25e-9*(time - 0.5e-9 - {lag1} - ({lag0} - {lag1})*exp(-time/{lagtau})))))
.ends
Xdll pfd_standin
