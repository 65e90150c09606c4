deskew bench: delay against code, coarse step, split skew and duty at the slicer clock load
.param vc=0.60
.param tper=1250p
.param tedge=50p

* SUPPLIES
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}

* BIAS
* vctrl at the corner's lock value on the loop filter, vbp from the DLL's replica leg
Vvc vc_s 0 {vc}
Rvc vc_s vctrl 1k
Cvc vctrl 0 3p
Xbias vctrl vbp vddb 0 dll_bias

* CLOCK
* Through the drawn slave segment, as in the lane, so the deskew sees a tap's edge (the lane has
* clk_fanout between the two). The segment inverts, so the source starts high and in rises first.
Vin in_s 0 pulse({vdd} 0 200p {tedge} {tedge} {tper/2-tedge} {tper})
Rin in_s sin 100
Xslave sin in vctrl vbp vdd 0 dll_slave_line

* CODE
* static code levels through a source resistance, as in the lane
Vcs cs_s 0 dc 0
Rcs cs_s cs 1k
Vc6 c6_s 0 dc 0
Rc6 c6_s c6 1k
Vc5 c5_s 0 dc 0
Rc5 c5_s c5 1k
Vc4 c4_s 0 dc 0
Rc4 c4_s c4 1k
Vc3 c3_s 0 dc 0
Rc3 c3_s c3 1k
Vc2 c2_s 0 dc 0
Rc2 c2_s c2 1k
Vc1 c1_s 0 dc 0
Rc1 c1_s c1 1k
Vc0 c0_s 0 dc 0
Rc0 c0_s c0 1k

* DEVICE
Xdut in cs c6 c5 c4 c3 c2 c1 c0 vctrl vbp clk clkb vdd 0 deskew

* LOADS
* two slicer clock pins (about 18 fF each), one deser8 clock (about 5 fF) and wire on each phase
Cclk clk 0 45f
Cclkb clkb 0 45f

.control
set num_threads=1
op
let vsup = v(vdd)
setplot const
let vsup = op1.vsup
set lost = 0
set skw = "0"
set skw_code = -1
set dut = "0"
set dut_code = -1
foreach code 0 1 2 3 4 7 8 15 16 31 32 47 48 63 64 65 79 80 95 96 111 112 126 127
  let cc = $code
  let b0 = (floor(cc/1) - 2*floor(cc/2))*const.vsup
  let b1 = (floor(cc/2) - 2*floor(cc/4))*const.vsup
  let b2 = (floor(cc/4) - 2*floor(cc/8))*const.vsup
  let b3 = (floor(cc/8) - 2*floor(cc/16))*const.vsup
  let b4 = (floor(cc/16) - 2*floor(cc/32))*const.vsup
  let b5 = (floor(cc/32) - 2*floor(cc/64))*const.vsup
  let b6 = (floor(cc/64) - 2*floor(cc/128))*const.vsup
  alter vc0 dc = $&b0
  alter vc1 dc = $&b1
  alter vc2 dc = $&b2
  alter vc3 dc = $&b3
  alter vc4 dc = $&b4
  alter vc5 dc = $&b5
  alter vc6 dc = $&b6
  tran 1p 7n
  let vh = const.vsup/2
  let tir = 0
  let tif = 0
  let tlr = 0
  let tlf = 0
  let tcr = 0
  let tcf = 0
  let tbf = 0
  let tbr = 0
* every stage starts settled, so the third edge of each net belongs to the third input edge
  meas tran tir when v(in)=$&vh rise=3
  meas tran tif when v(in)=$&vh fall=3
  meas tran tlr when v(xdut.lf)=$&vh rise=3
  meas tran tlf when v(xdut.lf)=$&vh fall=3
  meas tran tcr when v(clk)=$&vh rise=3
  meas tran tcf when v(clk)=$&vh fall=3
  meas tran tbf when v(clkb)=$&vh fall=3
  meas tran tbr when v(clkb)=$&vh rise=3
  let found = tir*tif*tlr*tlf*tcr*tcf*tbf*tbr
  if found = 0
    echo "deskew bench: an edge of in, lf, clk or clkb was not found at code $code"
    set lost = 1
  end
  let dtot = ((tcr - tir) + (tcf - tif))/2*1e12
  let dline = ((tlr - tir) + (tlf - tif))/2*1e12
* clkb less clk on each edge, the one larger in size kept with its sign
  let sk = (tbf - tcr)*1e12
  let skf = (tbr - tcf)*1e12
  if abs(skf) > abs(sk)
    let sk = skf
  end
* fall less rise through the deskew, so the slave segment's own duty error is not counted
  let duty = ((tcf - tif) - (tcr - tir))*1e12
  set dtot_$code = "$&dtot"
  set dline_$code = "$&dline"
  set skv = "$&sk"
  set dutyv = "$&duty"
  let rd = (tcr - tir)*1e12
  let fd = (tbr - tif)*1e12
  set rise_$code = "$&rd"
  set fall_$code = "$&fd"
  echo "code $code: line $&dline ps, in to clk $&dtot ps, split skew $&sk ps, duty $&duty ps"
  destroy tran1

* WORST SO FAR
  setplot const
  let st = $skv
  let worst = $skw
  if abs(st) > abs(worst)
    set skw = "$skv"
    set skw_code = $code
  end
  let st = $dutyv
  let worst = $dut
  if abs(st) > abs(worst)
    set dut = "$dutyv"
    set dut_code = $code
  end
end

* COARSE STEP
setplot const
let vv = const.vsup
alter vcs dc = $&vv
foreach code 0 64 127
  let cc = $code
  let b0 = (floor(cc/1) - 2*floor(cc/2))*const.vsup
  let b1 = (floor(cc/2) - 2*floor(cc/4))*const.vsup
  let b2 = (floor(cc/4) - 2*floor(cc/8))*const.vsup
  let b3 = (floor(cc/8) - 2*floor(cc/16))*const.vsup
  let b4 = (floor(cc/16) - 2*floor(cc/32))*const.vsup
  let b5 = (floor(cc/32) - 2*floor(cc/64))*const.vsup
  let b6 = (floor(cc/64) - 2*floor(cc/128))*const.vsup
  alter vc0 dc = $&b0
  alter vc1 dc = $&b1
  alter vc2 dc = $&b2
  alter vc3 dc = $&b3
  alter vc4 dc = $&b4
  alter vc5 dc = $&b5
  alter vc6 dc = $&b6
  tran 1p 7n
  let vh = const.vsup/2
  let tir = 0
  let tif = 0
  let tcr = 0
  let tbr = 0
  meas tran tir when v(in)=$&vh rise=3
  meas tran tif when v(in)=$&vh fall=3
  meas tran tcr when v(clk)=$&vh rise=3
  meas tran tbr when v(clkb)=$&vh rise=3
  let found = tir*tif*tcr*tbr
  if found = 0
    echo "deskew bench: an edge of in, clk or clkb was not found at coarse 1, code $code"
    set lost = 1
  end
  let rd = (tcr - tir)*1e12
  let fd = (tbr - tif)*1e12
  set crise_$code = "$&rd"
  set cfall_$code = "$&fd"
  destroy tran1
end
setplot const
let cmin = 1e9
let cmax = -1e9
let st = $crise_0 - $rise_0
let cmin = min(cmin, st)
let cmax = max(cmax, st)
let st = $cfall_0 - $fall_0
let cmin = min(cmin, st)
let cmax = max(cmax, st)
let st = $crise_64 - $rise_64
let cmin = min(cmin, st)
let cmax = max(cmax, st)
let st = $cfall_64 - $fall_64
let cmin = min(cmin, st)
let cmax = max(cmax, st)
let st = $crise_127 - $rise_127
let cmin = min(cmin, st)
let cmax = max(cmax, st)
let st = $cfall_127 - $fall_127
let cmin = min(cmin, st)
let cmax = max(cmax, st)

* FIGURES
* a missing edge leaves its code's figures at nonsense, so none is printed
if $lost = 1
  echo "deskew bench: no figures, an edge was not found"
  quit 1
end
let lsb = -1e9
let smin = 1e9
let st = $dtot_1 - $dtot_0
let lsb = max(lsb, st)
let smin = min(smin, st)
let st = $dtot_2 - $dtot_1
let lsb = max(lsb, st)
let smin = min(smin, st)
let st = $dtot_3 - $dtot_2
let lsb = max(lsb, st)
let smin = min(smin, st)
let st = $dtot_4 - $dtot_3
let lsb = max(lsb, st)
let smin = min(smin, st)
let st = $dtot_8 - $dtot_7
let lsb = max(lsb, st)
let smin = min(smin, st)
let st = $dtot_16 - $dtot_15
let lsb = max(lsb, st)
let smin = min(smin, st)
let st = $dtot_32 - $dtot_31
let lsb = max(lsb, st)
let smin = min(smin, st)
let st = $dtot_48 - $dtot_47
let lsb = max(lsb, st)
let smin = min(smin, st)
let st = $dtot_64 - $dtot_63
let lsb = max(lsb, st)
let smin = min(smin, st)
let st = $dtot_65 - $dtot_64
let lsb = max(lsb, st)
let smin = min(smin, st)
let st = $dtot_80 - $dtot_79
let lsb = max(lsb, st)
let smin = min(smin, st)
let st = $dtot_96 - $dtot_95
let lsb = max(lsb, st)
let smin = min(smin, st)
let st = $dtot_112 - $dtot_111
let lsb = max(lsb, st)
let smin = min(smin, st)
let st = $dtot_127 - $dtot_126
let lsb = max(lsb, st)
let smin = min(smin, st)
let dmin = $dtot_0
let dmax = $dtot_127
let fmin = $dtot_0 - $dline_0
let fmax = $dtot_127 - $dline_127
let fix = max(fmin, fmax)
echo "deskew_min_ps = $&dmin"
echo "deskew_max_ps = $&dmax"
echo "deskew_lsb_max_ps = $&lsb"
echo "deskew_lsb_min_ps = $&smin"
let skew = $skw
let skew_size = abs(skew)
let duty = $dut
let duty_size = abs(duty)
echo "deskew_split_skew_ps = $&skew_size"
echo "deskew_split_skew_signed_ps = $&skew"
echo "deskew_split_skew_code = $skw_code"
echo "deskew_duty_error_ps = $&duty_size"
echo "deskew_duty_error_signed_ps = $&duty"
echo "deskew_duty_error_code = $dut_code"
echo "deskew_restore_split_ps = $&fix"
echo "deskew_coarse_step_min_ps = $&cmin"
echo "deskew_coarse_step_max_ps = $&cmax"
.endc
.end
