pad_esd small-signal capacitance at vdd/2
* SUPPLY
Vdd vdd 0 {vdd}

* BIAS AND PROBE
Vbias bias 0 dc {vdd/2} ac 1
Rbias bias pad 50

* DUT
Xpad pad vdd 0 pad_esd

.control
set num_threads=1
ac lin 1 100meg 100meg
let ypad = (v(bias) - v(pad)) / 50 / v(pad)
let cap = imag(ypad) / (2 * pi * 100e6) * 1e15
echo "pad_cap_ff = $&cap"
.endc
.end
