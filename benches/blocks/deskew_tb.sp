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
* clk_fanout output edge, through its source resistance
Vin in_s 0 pulse(0 {vdd} 200p {tedge} {tedge} {tper/2-tedge} {tper})
Rin in_s in 100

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
  tran 1p 6.6n
  let vh = const.vsup/2
* every stage starts settled, so the third edge of each net belongs to the third input edge
  meas tran tir when v(in)=$&vh rise=3
  meas tran tif when v(in)=$&vh fall=3
  meas tran tlr when v(xdut.lf)=$&vh rise=3
  meas tran tlf when v(xdut.lf)=$&vh fall=3
  meas tran tcr when v(clk)=$&vh rise=3
  meas tran tcf when v(clk)=$&vh fall=3
  meas tran tcr4 when v(clk)=$&vh rise=4
  meas tran tbf when v(clkb)=$&vh fall=3
  meas tran tbr when v(clkb)=$&vh rise=3
  let dtot = ((tcr - tir) + (tcf - tif))/2*1e12
  let dline = ((tlr - tir) + (tlf - tif))/2*1e12
  let sk = max(abs(tcr - tbf), abs(tcf - tbr))*1e12
  let duty = ((tcf - tcr) - (tcr4 - tcr)/2)*1e12
  set dtot_$code = "$&dtot"
  set dline_$code = "$&dline"
  set sk_$code = "$&sk"
  set duty_$code = "$&duty"
  let rd = (tcr - tir)*1e12
  let fd = (tbr - tif)*1e12
  set rise_$code = "$&rd"
  set fall_$code = "$&fd"
  echo "code $code: line $&dline ps, in to clk $&dtot ps, split skew $&sk ps, duty $&duty ps"
  destroy tran1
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
  tran 1p 6.6n
  let vh = const.vsup/2
  meas tran tir when v(in)=$&vh rise=3
  meas tran tif when v(in)=$&vh fall=3
  meas tran tcr when v(clk)=$&vh rise=3
  meas tran tbr when v(clkb)=$&vh rise=3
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
let skw = 0
let dut = 0
let skw = max(skw, $sk_0)
let dut = max(dut, abs($duty_0))
let skw = max(skw, $sk_1)
let dut = max(dut, abs($duty_1))
let skw = max(skw, $sk_2)
let dut = max(dut, abs($duty_2))
let skw = max(skw, $sk_3)
let dut = max(dut, abs($duty_3))
let skw = max(skw, $sk_4)
let dut = max(dut, abs($duty_4))
let skw = max(skw, $sk_7)
let dut = max(dut, abs($duty_7))
let skw = max(skw, $sk_8)
let dut = max(dut, abs($duty_8))
let skw = max(skw, $sk_15)
let dut = max(dut, abs($duty_15))
let skw = max(skw, $sk_16)
let dut = max(dut, abs($duty_16))
let skw = max(skw, $sk_31)
let dut = max(dut, abs($duty_31))
let skw = max(skw, $sk_32)
let dut = max(dut, abs($duty_32))
let skw = max(skw, $sk_47)
let dut = max(dut, abs($duty_47))
let skw = max(skw, $sk_48)
let dut = max(dut, abs($duty_48))
let skw = max(skw, $sk_63)
let dut = max(dut, abs($duty_63))
let skw = max(skw, $sk_64)
let dut = max(dut, abs($duty_64))
let skw = max(skw, $sk_65)
let dut = max(dut, abs($duty_65))
let skw = max(skw, $sk_79)
let dut = max(dut, abs($duty_79))
let skw = max(skw, $sk_80)
let dut = max(dut, abs($duty_80))
let skw = max(skw, $sk_95)
let dut = max(dut, abs($duty_95))
let skw = max(skw, $sk_96)
let dut = max(dut, abs($duty_96))
let skw = max(skw, $sk_111)
let dut = max(dut, abs($duty_111))
let skw = max(skw, $sk_112)
let dut = max(dut, abs($duty_112))
let skw = max(skw, $sk_126)
let dut = max(dut, abs($duty_126))
let skw = max(skw, $sk_127)
let dut = max(dut, abs($duty_127))
let dmin = $dtot_0
let dmax = $dtot_127
let fmin = $dtot_0 - $dline_0
let fmax = $dtot_127 - $dline_127
let fix = max(fmin, fmax)
echo "deskew_min_ps = $&dmin"
echo "deskew_max_ps = $&dmax"
echo "deskew_lsb_max_ps = $&lsb"
echo "deskew_lsb_min_ps = $&smin"
echo "deskew_split_skew_ps = $&skw"
echo "deskew_duty_error_ps = $&dut"
echo "deskew_restore_split_ps = $&fix"
echo "deskew_coarse_step_min_ps = $&cmin"
echo "deskew_coarse_step_max_ps = $&cmax"
.endc
.end
