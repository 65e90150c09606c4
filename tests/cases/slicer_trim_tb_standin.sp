* KNOWN ANSWER
* The sources slicer_trim_tb alters, by its names, around an ideal slicer: q is high when inp - inn is
* above offset + (code - 32) step, code being the trim pins read as bits. The cal switch shorts dq to inn
* while calin is high. Vko carries the bench's known offset between dq and inp.
.param offset=0.7m
.param step=2.2m
.param swing=1.2

Vsup vdd 0 1.2
Vdp sp 0 0.6
Vdn sn 0 0.6
Vko inp dq 0.04
Vcal calin 0 0
Bdq dq 0 V = v(calin) > 0.6 ? v(sn) : v(sp)
Vt5 t5s 0 0
Vt4 t4s 0 0
Vt3 t3s 0 0
Vt2 t2s 0 0
Vt1 t1s 0 0
Vt0 t0s 0 0
Xslicer inp sn t5s t4s t3s t2s t1s t0s q slicer_standin

.subckt slicer_standin inp inn t5s t4s t3s t2s t1s t0s q
Bcode code 0 V = 32*(v(t5s) > 0.6) + 16*(v(t4s) > 0.6) + 8*(v(t3s) > 0.6) + 4*(v(t2s) > 0.6)
+ + 2*(v(t1s) > 0.6) + (v(t0s) > 0.6)
Bq q 0 V = v(inp) - v(inn) > offset + (v(code) - 32)*step ? swing : 0
.ends slicer_standin
