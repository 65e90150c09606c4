* KNOWN ANSWER
* The data words of ser8_tb as its sources send them (55 55 AA AA B4 2D F7 08, then 00, each taken on
* R(7+4k) at 9.75 ns + k 5 ns). dout sends bit n of that stream from 9.75 ns + latency + n 625 ps, LSB
* first, with each rising edge dcd earlier and each falling edge dcd later than its bit boundary (dcd_first
* in words 0 and 1, dcd_second after), and the pad follows dout pad_delay later with pad_dcd_first and
* pad_dcd_second. ck200 rises ck200_delay after R5 (7.25 ns). The TX supply delivers 2 mA.
.param latency=825p
.param dcd_first=6p
.param dcd_second=9p
.param pad_delay=140p
.param pad_dcd_first=11p
.param pad_dcd_second=4p
.param ck200_delay=60p
.param swing=1.2

Vtx vdd_tx 0 1.2
Rtx vdd_tx 0 600
Vck200 ck200 0 pulse(0 1.2 {7.25n+ck200_delay-15p} 30p 30p 2470p 5n)

* WORDS
Vd0 d0 0 PWL(0 0 7.630n 0 7.670n 1.2 17.630n 1.2 17.670n 0 32.630n 0 32.670n 1.2 42.630n 1.2 42.670n 0)
Vd1 d1 0 PWL(0 0 17.630n 0 17.670n 1.2 27.630n 1.2 27.670n 0 37.630n 0 37.670n 1.2 42.630n 1.2 42.670n 0)
Vd2 d2 0 PWL(0 0 7.630n 0 7.670n 1.2 17.630n 1.2 17.670n 0 27.630n 0 27.670n 1.2 42.630n 1.2 42.670n 0)
Vd3 d3 0 PWL(0 0 17.630n 0 17.670n 1.2 27.630n 1.2 27.670n 0 32.630n 0 32.670n 1.2 37.630n 1.2 37.670n 0
+ 42.630n 0 42.670n 1.2 47.630n 1.2 47.670n 0)
Vd4 d4 0 PWL(0 0 7.630n 0 7.670n 1.2 17.630n 1.2 17.670n 0 27.630n 0 27.670n 1.2 32.630n 1.2 32.670n 0
+ 37.630n 0 37.670n 1.2 42.630n 1.2 42.670n 0)
Vd5 d5 0 PWL(0 0 17.630n 0 17.670n 1.2 42.630n 1.2 42.670n 0)
Vd6 d6 0 PWL(0 0 7.630n 0 7.670n 1.2 17.630n 1.2 17.670n 0 37.630n 0 37.670n 1.2 42.630n 1.2 42.670n 0)
Vd7 d7 0 PWL(0 0 17.630n 0 17.670n 1.2 32.630n 1.2 32.670n 0 37.630n 0 37.670n 1.2 42.630n 1.2 42.670n 0)

* SERIAL OUT
Vdout dout 0 pwl(0 0
+ {9.75n+latency+0p-dcd_first-15p} 0 {9.75n+latency+0p-dcd_first+15p} {swing}
+ {9.75n+latency+625p+dcd_first-15p} {swing} {9.75n+latency+625p+dcd_first+15p} 0
+ {9.75n+latency+1250p-dcd_first-15p} 0 {9.75n+latency+1250p-dcd_first+15p} {swing}
+ {9.75n+latency+1875p+dcd_first-15p} {swing} {9.75n+latency+1875p+dcd_first+15p} 0
+ {9.75n+latency+2500p-dcd_first-15p} 0 {9.75n+latency+2500p-dcd_first+15p} {swing}
+ {9.75n+latency+3125p+dcd_first-15p} {swing} {9.75n+latency+3125p+dcd_first+15p} 0
+ {9.75n+latency+3750p-dcd_first-15p} 0 {9.75n+latency+3750p-dcd_first+15p} {swing}
+ {9.75n+latency+4375p+dcd_first-15p} {swing} {9.75n+latency+4375p+dcd_first+15p} 0
+ {9.75n+latency+5000p-dcd_first-15p} 0 {9.75n+latency+5000p-dcd_first+15p} {swing}
+ {9.75n+latency+5625p+dcd_first-15p} {swing} {9.75n+latency+5625p+dcd_first+15p} 0
+ {9.75n+latency+6250p-dcd_first-15p} 0 {9.75n+latency+6250p-dcd_first+15p} {swing}
+ {9.75n+latency+6875p+dcd_first-15p} {swing} {9.75n+latency+6875p+dcd_first+15p} 0
+ {9.75n+latency+7500p-dcd_first-15p} 0 {9.75n+latency+7500p-dcd_first+15p} {swing}
+ {9.75n+latency+8125p+dcd_first-15p} {swing} {9.75n+latency+8125p+dcd_first+15p} 0
+ {9.75n+latency+8750p-dcd_first-15p} 0 {9.75n+latency+8750p-dcd_first+15p} {swing}
+ {9.75n+latency+9375p+dcd_first-15p} {swing} {9.75n+latency+9375p+dcd_first+15p} 0
+ {9.75n+latency+10625p-dcd_second-15p} 0 {9.75n+latency+10625p-dcd_second+15p} {swing}
+ {9.75n+latency+11250p+dcd_second-15p} {swing} {9.75n+latency+11250p+dcd_second+15p} 0
+ {9.75n+latency+11875p-dcd_second-15p} 0 {9.75n+latency+11875p-dcd_second+15p} {swing}
+ {9.75n+latency+12500p+dcd_second-15p} {swing} {9.75n+latency+12500p+dcd_second+15p} 0
+ {9.75n+latency+13125p-dcd_second-15p} 0 {9.75n+latency+13125p-dcd_second+15p} {swing}
+ {9.75n+latency+13750p+dcd_second-15p} {swing} {9.75n+latency+13750p+dcd_second+15p} 0
+ {9.75n+latency+14375p-dcd_second-15p} 0 {9.75n+latency+14375p-dcd_second+15p} {swing}
+ {9.75n+latency+15000p+dcd_second-15p} {swing} {9.75n+latency+15000p+dcd_second+15p} 0
+ {9.75n+latency+15625p-dcd_second-15p} 0 {9.75n+latency+15625p-dcd_second+15p} {swing}
+ {9.75n+latency+16250p+dcd_second-15p} {swing} {9.75n+latency+16250p+dcd_second+15p} 0
+ {9.75n+latency+16875p-dcd_second-15p} 0 {9.75n+latency+16875p-dcd_second+15p} {swing}
+ {9.75n+latency+17500p+dcd_second-15p} {swing} {9.75n+latency+17500p+dcd_second+15p} 0
+ {9.75n+latency+18125p-dcd_second-15p} 0 {9.75n+latency+18125p-dcd_second+15p} {swing}
+ {9.75n+latency+18750p+dcd_second-15p} {swing} {9.75n+latency+18750p+dcd_second+15p} 0
+ {9.75n+latency+19375p-dcd_second-15p} 0 {9.75n+latency+19375p-dcd_second+15p} {swing}
+ {9.75n+latency+20000p+dcd_second-15p} {swing} {9.75n+latency+20000p+dcd_second+15p} 0
+ {9.75n+latency+21250p-dcd_second-15p} 0 {9.75n+latency+21250p-dcd_second+15p} {swing}
+ {9.75n+latency+21875p+dcd_second-15p} {swing} {9.75n+latency+21875p+dcd_second+15p} 0
+ {9.75n+latency+22500p-dcd_second-15p} 0 {9.75n+latency+22500p-dcd_second+15p} {swing}
+ {9.75n+latency+23750p+dcd_second-15p} {swing} {9.75n+latency+23750p+dcd_second+15p} 0
+ {9.75n+latency+24375p-dcd_second-15p} 0 {9.75n+latency+24375p-dcd_second+15p} {swing}
+ {9.75n+latency+25625p+dcd_second-15p} {swing} {9.75n+latency+25625p+dcd_second+15p} 0
+ {9.75n+latency+26250p-dcd_second-15p} 0 {9.75n+latency+26250p-dcd_second+15p} {swing}
+ {9.75n+latency+27500p+dcd_second-15p} {swing} {9.75n+latency+27500p+dcd_second+15p} 0
+ {9.75n+latency+28125p-dcd_second-15p} 0 {9.75n+latency+28125p-dcd_second+15p} {swing}
+ {9.75n+latency+28750p+dcd_second-15p} {swing} {9.75n+latency+28750p+dcd_second+15p} 0
+ {9.75n+latency+30000p-dcd_second-15p} 0 {9.75n+latency+30000p-dcd_second+15p} {swing}
+ {9.75n+latency+31875p+dcd_second-15p} {swing} {9.75n+latency+31875p+dcd_second+15p} 0
+ {9.75n+latency+32500p-dcd_second-15p} 0 {9.75n+latency+32500p-dcd_second+15p} {swing}
+ {9.75n+latency+35000p+dcd_second-15p} {swing} {9.75n+latency+35000p+dcd_second+15p} 0
+ {9.75n+latency+36875p-dcd_second-15p} 0 {9.75n+latency+36875p-dcd_second+15p} {swing}
+ {9.75n+latency+37500p+dcd_second-15p} {swing} {9.75n+latency+37500p+dcd_second+15p} 0)
Vpad pad 0 pwl(0 0
+ {9.75n+latency+pad_delay+0p-pad_dcd_first-15p} 0 {9.75n+latency+pad_delay+0p-pad_dcd_first+15p} 1.2
+ {9.75n+latency+pad_delay+625p+pad_dcd_first-15p} 1.2 {9.75n+latency+pad_delay+625p+pad_dcd_first+15p} 0
+ {9.75n+latency+pad_delay+1250p-pad_dcd_first-15p} 0 {9.75n+latency+pad_delay+1250p-pad_dcd_first+15p} 1.2
+ {9.75n+latency+pad_delay+1875p+pad_dcd_first-15p} 1.2 {9.75n+latency+pad_delay+1875p+pad_dcd_first+15p} 0
+ {9.75n+latency+pad_delay+2500p-pad_dcd_first-15p} 0 {9.75n+latency+pad_delay+2500p-pad_dcd_first+15p} 1.2
+ {9.75n+latency+pad_delay+3125p+pad_dcd_first-15p} 1.2 {9.75n+latency+pad_delay+3125p+pad_dcd_first+15p} 0
+ {9.75n+latency+pad_delay+3750p-pad_dcd_first-15p} 0 {9.75n+latency+pad_delay+3750p-pad_dcd_first+15p} 1.2
+ {9.75n+latency+pad_delay+4375p+pad_dcd_first-15p} 1.2 {9.75n+latency+pad_delay+4375p+pad_dcd_first+15p} 0
+ {9.75n+latency+pad_delay+5000p-pad_dcd_first-15p} 0 {9.75n+latency+pad_delay+5000p-pad_dcd_first+15p} 1.2
+ {9.75n+latency+pad_delay+5625p+pad_dcd_first-15p} 1.2 {9.75n+latency+pad_delay+5625p+pad_dcd_first+15p} 0
+ {9.75n+latency+pad_delay+6250p-pad_dcd_first-15p} 0 {9.75n+latency+pad_delay+6250p-pad_dcd_first+15p} 1.2
+ {9.75n+latency+pad_delay+6875p+pad_dcd_first-15p} 1.2 {9.75n+latency+pad_delay+6875p+pad_dcd_first+15p} 0
+ {9.75n+latency+pad_delay+7500p-pad_dcd_first-15p} 0 {9.75n+latency+pad_delay+7500p-pad_dcd_first+15p} 1.2
+ {9.75n+latency+pad_delay+8125p+pad_dcd_first-15p} 1.2 {9.75n+latency+pad_delay+8125p+pad_dcd_first+15p} 0
+ {9.75n+latency+pad_delay+8750p-pad_dcd_first-15p} 0 {9.75n+latency+pad_delay+8750p-pad_dcd_first+15p} 1.2
+ {9.75n+latency+pad_delay+9375p+pad_dcd_first-15p} 1.2 {9.75n+latency+pad_delay+9375p+pad_dcd_first+15p} 0
+ {9.75n+latency+pad_delay+10625p-pad_dcd_second-15p} 0 {9.75n+latency+pad_delay+10625p-pad_dcd_second+15p} 1.2
+ {9.75n+latency+pad_delay+11250p+pad_dcd_second-15p} 1.2 {9.75n+latency+pad_delay+11250p+pad_dcd_second+15p} 0
+ {9.75n+latency+pad_delay+11875p-pad_dcd_second-15p} 0 {9.75n+latency+pad_delay+11875p-pad_dcd_second+15p} 1.2
+ {9.75n+latency+pad_delay+12500p+pad_dcd_second-15p} 1.2 {9.75n+latency+pad_delay+12500p+pad_dcd_second+15p} 0
+ {9.75n+latency+pad_delay+13125p-pad_dcd_second-15p} 0 {9.75n+latency+pad_delay+13125p-pad_dcd_second+15p} 1.2
+ {9.75n+latency+pad_delay+13750p+pad_dcd_second-15p} 1.2 {9.75n+latency+pad_delay+13750p+pad_dcd_second+15p} 0
+ {9.75n+latency+pad_delay+14375p-pad_dcd_second-15p} 0 {9.75n+latency+pad_delay+14375p-pad_dcd_second+15p} 1.2
+ {9.75n+latency+pad_delay+15000p+pad_dcd_second-15p} 1.2 {9.75n+latency+pad_delay+15000p+pad_dcd_second+15p} 0
+ {9.75n+latency+pad_delay+15625p-pad_dcd_second-15p} 0 {9.75n+latency+pad_delay+15625p-pad_dcd_second+15p} 1.2
+ {9.75n+latency+pad_delay+16250p+pad_dcd_second-15p} 1.2 {9.75n+latency+pad_delay+16250p+pad_dcd_second+15p} 0
+ {9.75n+latency+pad_delay+16875p-pad_dcd_second-15p} 0 {9.75n+latency+pad_delay+16875p-pad_dcd_second+15p} 1.2
+ {9.75n+latency+pad_delay+17500p+pad_dcd_second-15p} 1.2 {9.75n+latency+pad_delay+17500p+pad_dcd_second+15p} 0
+ {9.75n+latency+pad_delay+18125p-pad_dcd_second-15p} 0 {9.75n+latency+pad_delay+18125p-pad_dcd_second+15p} 1.2
+ {9.75n+latency+pad_delay+18750p+pad_dcd_second-15p} 1.2 {9.75n+latency+pad_delay+18750p+pad_dcd_second+15p} 0
+ {9.75n+latency+pad_delay+19375p-pad_dcd_second-15p} 0 {9.75n+latency+pad_delay+19375p-pad_dcd_second+15p} 1.2
+ {9.75n+latency+pad_delay+20000p+pad_dcd_second-15p} 1.2 {9.75n+latency+pad_delay+20000p+pad_dcd_second+15p} 0
+ {9.75n+latency+pad_delay+21250p-pad_dcd_second-15p} 0 {9.75n+latency+pad_delay+21250p-pad_dcd_second+15p} 1.2
+ {9.75n+latency+pad_delay+21875p+pad_dcd_second-15p} 1.2 {9.75n+latency+pad_delay+21875p+pad_dcd_second+15p} 0
+ {9.75n+latency+pad_delay+22500p-pad_dcd_second-15p} 0 {9.75n+latency+pad_delay+22500p-pad_dcd_second+15p} 1.2
+ {9.75n+latency+pad_delay+23750p+pad_dcd_second-15p} 1.2 {9.75n+latency+pad_delay+23750p+pad_dcd_second+15p} 0
+ {9.75n+latency+pad_delay+24375p-pad_dcd_second-15p} 0 {9.75n+latency+pad_delay+24375p-pad_dcd_second+15p} 1.2
+ {9.75n+latency+pad_delay+25625p+pad_dcd_second-15p} 1.2 {9.75n+latency+pad_delay+25625p+pad_dcd_second+15p} 0
+ {9.75n+latency+pad_delay+26250p-pad_dcd_second-15p} 0 {9.75n+latency+pad_delay+26250p-pad_dcd_second+15p} 1.2
+ {9.75n+latency+pad_delay+27500p+pad_dcd_second-15p} 1.2 {9.75n+latency+pad_delay+27500p+pad_dcd_second+15p} 0
+ {9.75n+latency+pad_delay+28125p-pad_dcd_second-15p} 0 {9.75n+latency+pad_delay+28125p-pad_dcd_second+15p} 1.2
+ {9.75n+latency+pad_delay+28750p+pad_dcd_second-15p} 1.2 {9.75n+latency+pad_delay+28750p+pad_dcd_second+15p} 0
+ {9.75n+latency+pad_delay+30000p-pad_dcd_second-15p} 0 {9.75n+latency+pad_delay+30000p-pad_dcd_second+15p} 1.2
+ {9.75n+latency+pad_delay+31875p+pad_dcd_second-15p} 1.2 {9.75n+latency+pad_delay+31875p+pad_dcd_second+15p} 0
+ {9.75n+latency+pad_delay+32500p-pad_dcd_second-15p} 0 {9.75n+latency+pad_delay+32500p-pad_dcd_second+15p} 1.2
+ {9.75n+latency+pad_delay+35000p+pad_dcd_second-15p} 1.2 {9.75n+latency+pad_delay+35000p+pad_dcd_second+15p} 0
+ {9.75n+latency+pad_delay+36875p-pad_dcd_second-15p} 0 {9.75n+latency+pad_delay+36875p-pad_dcd_second+15p} 1.2
+ {9.75n+latency+pad_delay+37500p+pad_dcd_second-15p} 1.2 {9.75n+latency+pad_delay+37500p+pad_dcd_second+15p} 0)
