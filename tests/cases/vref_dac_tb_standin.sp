* KNOWN ANSWER
* Vcode plus the step source set the code. The DAC's tap is vdd (57 + code)/184, code 77 bump LSB
* higher, and its output follows the tap through a first-order settling of time constant rising or
* falling, then through the 18.4 kohm string's Thevenin resistance at the tap and a switch tree of
* tree_base + tree_slope x code ohms. The string draws vdd/18.4 kohm. A 0.8 mV
* ripple pulse rides on the output between the 1.25 ns samples of the settling check.
.param bump=0.3
.param rising=10n
.param falling=12n
.param tree_base=1000
.param tree_slope=10

Vdd vdd 0 1.2
Rstring vdd 0 18.4k
Vcode vcode 0 dc 0
Vstep step 0 pwl(0 0 2.5n 0 2.6n 127 100n 127 100.1n 0 200n 0 200.1n 64 300n 64 300.1n 63 400n 63 400.1n 64)
Vripple ripple 0 pulse(0 0.8m 0.1n 0.1n 0.1n 0.8n 1.25n)
Xdac vcode step ripple vref vref_dac_standin
Itest vref 0 dc 0

* Node names stay inside the subcircuit, clear of the bench's control variables.
.subckt vref_dac_standin vcode step ripple vref
Bcode code 0 V = floor(v(vcode) + v(step) + 0.5)
Btap tap 0 V = 1.2*(57 + v(code) + bump*(abs(v(code) - 77) < 0.5))/184
Bsettle 0 slow I = 1p*(v(tap) - v(slow))/(v(tap) > v(slow) ? rising : falling)
Cslow slow 0 1p
Bout out 0 V = v(slow) + v(ripple)
+ - i(Vsense)*(18.4k*v(tap)/1.2*(1 - v(tap)/1.2) + tree_base + tree_slope*v(code))
Vsense out vref 0
.ends vref_dac_standin
