* KNOWN ANSWER
* The sources slicer_tb alters and reads, by its names, around an ideal slicer. clk crosses mid-supply
* rising at 0.215 ns and 1.465 ns. q shows whether sp - sn is above the trip point
* offset + step (code - 32) + extra (code >= carry); after the inputs move at 1.1 ns it keeps the old
* answer until a 100 ps ramp centred decision_06 + slope (0.6 V - common mode) after the second clk rise.
* Charges: 3 fC into clk from 1.4 ns, 6 fC from the slicer supply from 1.45 ns, 1 fC out of sn from 1.45 ns.
* sn and dq2 carry 3.7 fF and 1.9 fF, dq2 leaks 0.5 nA at vdd, and the cal switch brings dq to 1 mV of
* vref at settle.
.param offset=1.3m
.param step=2.5m
.param extra=1.5m
.param carry=32
.param decision_06=200p
.param slope=1n
.param settle=2.5n
.param swing=1.2

Vsup vdd 0 1.2
Vsd vdds 0 1.2
Vck ckb0 0 PULSE(0 1.2 0.2n 30p 30p 595p 1250p)
Vckm ckb0 clk 0
Vdp sp 0 DC 0.6 PWL(0 0.6 1n 0.6)
Vdn sn 0 DC 0.6 AC 1 PWL(0 0.6 1n 0.6)
Vt5 t5s 0 1.2
Vt4 t4s 0 0
Vt3 t3s 0 0
Vt2 t2s 0 0
Vt1 t1s 0 0
Vt0 t0s 0 0
Xslicer sp sn t5s t4s t3s t2s t1s t0s q slicer_standin

* CHARGES AND CAPACITANCES
Iclk clk 0 pwl(0 0 1.4n 0 1.41n 30u 1.5n 30u 1.51n 0)
Isup vdds 0 pwl(0 0 1.45n 0 1.46n 40u 1.6n 40u 1.61n 0)
Ikick sn 0 pwl(0 0 1.45n 0 1.46n 2u 1.95n 2u 1.96n 0)
Csn sn 0 3.7f
Vq2 dq2 0 DC 0 AC 1
Cq2 dq2 0 1.9f
Rq2 dq2 0 2.4g

* CAL SWITCH
Vvr vrc 0 0.6
Vdq dqc 0 PWL(0 0 0.1n 0 {settle-0.5n} 0.59 {settle} 0.599 {settle+0.5n} 0.6)

* Node names stay inside the subcircuit, clear of the bench's control variables.
.subckt slicer_standin sp sn t5s t4s t3s t2s t1s t0s q
Bcode code 0 V = 32*(v(t5s) > 0.6) + 16*(v(t4s) > 0.6) + 8*(v(t3s) > 0.6) + 4*(v(t2s) > 0.6)
+ + 2*(v(t1s) > 0.6) + (v(t0s) > 0.6)
Btrip trip 0 V = offset + step*(v(code) - 32) + extra*(v(code) >= carry - 0.5)
Bdelay delay 0 V = decision_06 + slope*(0.6 - (v(sp) + v(sn))/2)
Bramp ramp 0 V = time < 1.1n ? 1 : max(-1, min(1, (time - 1.465n - v(delay))/50p))
Bq q 0 V = swing/2*(1 + (v(sp) - v(sn) > v(trip) ? 1 : -1)*v(ramp))
.ends slicer_standin
