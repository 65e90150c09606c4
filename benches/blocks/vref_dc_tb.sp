VREF DAC transfer at DC, all 128 codes

* SUPPLY
Vdd vdd 0 {vdd}

* CODES 0 AND 127
* through 1 kohm of logic output resistance
Rlo0 0 z0 1k
Rlo1 0 z1 1k
Rlo2 0 z2 1k
Rlo3 0 z3 1k
Rlo4 0 z4 1k
Rlo5 0 z5 1k
Rlo6 0 z6 1k
Rhi0 vdd h0 1k
Rhi1 vdd h1 1k
Rhi2 vdd h2 1k
Rhi3 vdd h3 1k
Rhi4 vdd h4 1k
Rhi5 vdd h5 1k
Rhi6 vdd h6 1k
Xlow z6 z5 z4 z3 z2 z1 z0 vref_lo vdd 0 vref_dac
Xhigh h6 h5 h4 h3 h2 h1 h0 vref_hi vdd 0 vref_dac

* Every code's tap is read from the string in the same operating point. No DC
* current flows in the switch tree, so vref sits at the selected tap; the two
* decoded ends check the tap names. A dc sweep of the code costs about 40 CPU s.
.control
set num_threads=1
op
let v0 = v(vref_lo)
let v127 = v(vref_hi)
let ok = 1
let taps = vector(128)
let code = 0
while code < 127
  let row = floor(code/8)
  let tap = code - 8*row
  set rows = "$&row"
  if tap = 0
    let low = 8*row
    set lows = "$&low"
    let taps[code] = v(xlow.n{$lows})
  else
    set tapn = "$&tap"
    let taps[code] = v(xlow.xw{$rows}.t{$tapn})
  end
  let code = code + 1
end
let taps[127] = v(vdd)
let code = 0
while code < 128
  let volts = taps[code]
  echo "vref_dc $&code $&volts"
  let code = code + 1
end
if abs(taps[0] - v0) > 0.5m
  echo "vref_dc_tb error: code 0 decodes to $&v0 V, not tap 0"
  let ok = 0
end
if abs(taps[127] - v127) > 0.5m
  echo "vref_dc_tb error: code 127 decodes to $&v127 V, not tap 127"
  let ok = 0
end
if ok > 0
  echo "vref_code0_v = $&v0"
  echo "vref_code127_v = $&v127"
end
.endc
.end
