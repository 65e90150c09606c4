* KNOWN ANSWER
* lin rises at 1.01 ns and falls at 1.635 ns, every 1.25 ns. Segment k (lin to tap0, tap0 to tap1 and so
* on) inverts, with its output edge rise_k after a rising input and fall_k after a falling one, so tap3
* rises rise0 + fall1 + rise2 + fall3 after lin and falls fall0 + rise1 + fall2 + rise3 after it. fb rises
* pfd after refp.
.param rise0=300p
.param rise1=318p
.param rise2=296p
.param rise3=322p
.param fall0=306p
.param fall1=290p
.param fall2=331p
.param fall3=309p
.param pfd=1262p
.param swing=1.2

* each edge crosses mid-supply half way up its 20 ps ramp
Vlin lin 0 pulse(0 1.2 1n 20p 20p 605p 1250p)
V0 tap0 0 pulse(1.2 0 {1n+rise0} 20p 20p {605p+fall0-rise0} 1250p)
V1 tap1 0 pulse(0 1.2 {1n+rise0+fall1} 20p 20p {605p+fall0+rise1-rise0-fall1} 1250p)
V2 tap2 0 pulse(1.2 0 {1n+rise0+fall1+rise2} 20p 20p {605p+fall0+rise1+fall2-rise0-fall1-rise2} 1250p)
V3 tap3 0 pulse(0 {swing} {1n+rise0+fall1+rise2+fall3} 20p 20p
+ {605p+fall0+rise1+fall2+rise3-rise0-fall1-rise2-fall3} 1250p)
Vref refp 0 pulse(0 1.2 1.2n 20p 20p 605p 1250p)
Vfb fb 0 pulse(0 1.2 {1.2n+pfd} 20p 20p 605p 1250p)
