* KNOWN ANSWER
* Mode 1 of slicer_decision_tb around an ideal deserialiser first stage. clkb rises through mid-supply at
* 515 ps and every 1.25 ns after. The stage takes a rising d that crossed mid-supply more than
* setup_rise before the clkb edge and a falling d more than setup_fall before it. Two sample-and-holds
* catch d at those instants, and sr0 takes their verdict 150 ps after the edge and holds it for a period.
.param setup_rise=55p
.param setup_fall=-25p
.param swing=1.2

Vsup vdd 0 1.2
Vmd mdn 0 {mode}
Vdl dln 0 {deadline_ps}
Vckb clkb 0 PULSE(0 1.2 0.5n 30p 30p 595p 1250p)
Vd d 0 DC 0 PWL(0 0 1n 0)
Xds d deser8_standin

.subckt deser8_standin d
* each window closes on its sampling instant; 1 ps time constant
Vgr gr 0 PULSE(0 1 {515p-setup_rise-10p} 1p 1p 8p 1250p)
Vgf gf 0 PULSE(0 1 {515p-setup_fall-10p} 1p 1p 8p 1250p)
Vgq gq 0 PULSE(0 1 {515p+140p} 1p 1p 8p 1250p)
Bhr 0 hr I = v(gr)*(v(d) - v(hr))
Chr hr 0 1p
Bhf 0 hf I = v(gf)*(v(d) - v(hf))
Chf hf 0 1p

* a stage with the later rising setup needs d high at both instants to change to 1 and low at either to
* change to 0, the other way round with the later falling setup
Btaken taken 0 V = (setup_rise > setup_fall ? min(v(hr), v(hf)) : max(v(hr), v(hf))) > 0.6 ? swing : 0
Bq 0 sr0 I = v(gq)*(v(taken) - v(sr0))
Cq sr0 0 1p
.ends deser8_standin
