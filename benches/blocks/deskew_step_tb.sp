deskew step bench: 8 LSB code steps while the strobe runs, across the 63 to 64 carry both ways; with carries=1, the delay at both codes of every major carry
.param vc=0.60
.param tper=1250p
.param tedge=50p
.param tstop=90n
* carries=1 runs both codes of every major carry in place of the code steps, and prints delays
.param carries=0
.csparam carries={carries}
.csparam supply={vdd}

* SUPPLIES
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}

* BIAS
Vvc vc_s 0 {vc}
Rvc vc_s vctrl 1k
Cvc vctrl 0 3p
Xbias vctrl vbp vddb 0 dll_bias

* CLOCK
* 800 MHz for 72 cycles, then held low so every edge in flight can leave; through the drawn slave
* segment, as in the lane, so the deskew sees a tap's edge
Vin in_s 0 pulse(0 {vdd} 200p {tedge} {tedge} {tper/2-tedge} {tper} 72)
Rin in_s sin 100
Xslave sin in vctrl vbp vdd 0 dll_slave_line

* CODE
* steps of 8 LSB every 8 cycles, each at a different phase of the clock (137 ps later each time)
Vc6 c6_s 0 pwl(0 {0*vdd} 30.411n {0*vdd} 30.511n {1*vdd} 60.822n {1*vdd} 60.922n {0*vdd})
Rc6 c6_s c6 1k
Vc5 c5_s 0 pwl(0 {1*vdd} 30.411n {1*vdd} 30.511n {0*vdd} 60.822n {0*vdd} 60.922n {1*vdd})
Rc5 c5_s c5 1k
Vc4 c4_s 0 pwl(0 {0*vdd} 10.137n {0*vdd} 10.237n {1*vdd} 30.411n {1*vdd} 30.511n {0*vdd} 60.822n {0*vdd} 60.922n {1*vdd} 81.096n {1*vdd} 81.196n {0*vdd})
Rc4 c4_s c4 1k
Vc3 c3_s 0 pwl(0 {1*vdd} 10.137n {1*vdd} 10.237n {0*vdd} 20.274n {0*vdd} 20.374n {1*vdd} 30.411n {1*vdd} 30.511n {0*vdd} 40.548n {0*vdd} 40.648n {1*vdd} 50.685n {1*vdd} 50.785n {0*vdd} 60.822n {0*vdd} 60.922n {1*vdd} 70.959n {1*vdd} 71.059n {0*vdd} 81.096n {0*vdd} 81.196n {1*vdd})
Rc3 c3_s c3 1k
Vc2 c2_s 0 pwl(0 {0*vdd})
Rc2 c2_s c2 1k
Vc1 c1_s 0 pwl(0 {0*vdd})
Rc1 c1_s c1 1k
Vc0 c0_s 0 pwl(0 {0*vdd})
Rc0 c0_s c0 1k
* coarse segment bypassed
Vcs cs_s 0 dc 0
Rcs cs_s cs 1k

* DEVICE
Xdut in cs c6 c5 c4 c3 c2 c1 c0 vctrl vbp clk clkb vdd 0 deskew

* LOADS
* two slicer clock pins (about 18 fF each), one deser8 clock (about 5 fF) and wire
Cclk clk 0 45f
Cclkb clkb 0 45f

.control
set num_threads=1
if carries > 0.5

* CARRIES
* Each code starts from its own operating point. The delays take about 20 cycles to settle from there,
* but both codes of a carry drift alike, so their difference on the fifth cycle is at most 0.25 ps below
* the settled step at tt (doc/notes/deskew-carry-settling.md).
  set fr = "0"
  set ff = "0"
  foreach code 15 16 31 32 47 48 63 64 79 80 95 96 111 112
    let cc = $code
    let b0 = (floor(cc/1) - 2*floor(cc/2))*supply
    let b1 = (floor(cc/2) - 2*floor(cc/4))*supply
    let b2 = (floor(cc/4) - 2*floor(cc/8))*supply
    let b3 = (floor(cc/8) - 2*floor(cc/16))*supply
    let b4 = (floor(cc/16) - 2*floor(cc/32))*supply
    let b5 = (floor(cc/32) - 2*floor(cc/64))*supply
    let b6 = (floor(cc/64) - 2*floor(cc/128))*supply
    alter @vc0[pwl] = [ 0 $&b0 1 $&b0 ]
    alter @vc1[pwl] = [ 0 $&b1 1 $&b1 ]
    alter @vc2[pwl] = [ 0 $&b2 1 $&b2 ]
    alter @vc3[pwl] = [ 0 $&b3 1 $&b3 ]
    alter @vc4[pwl] = [ 0 $&b4 1 $&b4 ]
    alter @vc5[pwl] = [ 0 $&b5 1 $&b5 ]
    alter @vc6[pwl] = [ 0 $&b6 1 $&b6 ]
    tran 2p 9.2n 0 5p
    let vh = supply/2
    let tif = 0
    let tir = 0
    meas tran tif when v(in)=$&vh fall=1 td=5.1n
    meas tran tir when v(in)=$&vh rise=1 td=$&tif

* Each hop takes the first edge of its sense after the one before, which holds while the hop is shorter
* than a period. The fine cells can take most of one at the top codes, so their hop starts from their
* delay at the code before less 150 ps.
    let tcf = 0
    let tqf = 0
    let tff = 0
    let tlf = 0
    let tcr = 0
    meas tran tcf when v(xdut.c0)=$&vh fall=1 td=$&tir
    meas tran tqf when v(xdut.rq2)=$&vh fall=1 td=$&tcf
    meas tran tff when v(xdut.f0)=$&vh fall=1 td=$&tqf
    let tl = tff + $fr - 150e-12
    meas tran tlf when v(xdut.lf)=$&vh fall=1 td=$&tl
    meas tran tcr when v(clk)=$&vh rise=1 td=$&tlf
    let tcs = 0
    let tqs = 0
    let tfs = 0
    let tls = 0
    let tbr = 0
    meas tran tcs when v(xdut.c0)=$&vh rise=1 td=$&tif
    meas tran tqs when v(xdut.rq2)=$&vh rise=1 td=$&tcs
    meas tran tfs when v(xdut.f0)=$&vh rise=1 td=$&tqs
    let tl = tfs + $ff - 150e-12
    meas tran tls when v(xdut.lf)=$&vh rise=1 td=$&tl
    meas tran tbr when v(clkb)=$&vh rise=1 td=$&tls

* rise is in rising to clk rising, fall is in falling to clkb rising; fine is lf against f0 and
* reference rq2 against c0, the starved cells behind and ahead of the mux
    if tif*tir*tcf*tqf*tff*tlf*tcr*tcs*tqs*tfs*tls*tbr = 0
      echo "deskew_step_tb error: an edge of in, c0, rq2, f0, lf, clk or clkb was not found at code $code, so no figure"
      set fr = "0"
      set ff = "0"
    else
      let fine_r = tlf - tff
      let fine_f = tls - tfs
      set fr = "$&fine_r"
      set ff = "$&fine_f"
      let rd = (tcr - tir)*1e12
      let fd = (tbr - tif)*1e12
      let fined = (fine_r + fine_f)/2*1e12
      echo "deskew_carry_rise_ps_c$code = $&rd"
      echo "deskew_carry_fall_ps_c$code = $&fd"
      echo "deskew_carry_fine_ps_c$code = $&fined"
      if $code = 15
        let refd = ((tqf - tcf) + (tqs - tcs))/2*1e12
        echo "deskew_carry_reference_ps = $&refd"
      end
    end
    destroy all
  end
else
tran 2p 94n
let vh = v(vdd)[0]/2

* EDGE COUNTS
* rising edges counted on the sampled waveform, so a runt pulse that crosses mid-supply counts too
let bin = v(in) gt vh
let bclk = v(clk) gt vh
let n = length(bin)
let din = bin[1,n-1] - bin[0,n-2]
let dclk = bclk[1,n-1] - bclk[0,n-2]
let nin = floor(mean(din gt 0.5)*(n-1) + 0.5)
let nclk = floor(mean(dclk gt 0.5)*(n-1) + 0.5)
let ncross = floor(mean(abs(dclk) gt 0.5)*(n-1) + 0.5)

* NARROWEST PULSE
let pmin = 1
let tprev = 0
let i = 1
while i <= ncross
  meas tran t when v(clk)=$&vh cross=$&i
  if i > 1
    let pmin = min(pmin, t - tprev)
  end
  let tprev = t
  let i = i + 1
end
let lost = abs(nclk - nin)
let pminps = pmin*1e12

* REPORT
* Every figure needs the 72 edges the source sends and a clk that switches, because with neither
* the count of lost edges would be 0.
if nin <> 72 | ncross < 2
  echo "deskew_step_tb error: $&nin input rising edges, 72 sent, and $&ncross clk crossings, so no figure"
else
  echo "deskew_step_in_edges = $&nin"
  echo "deskew_step_clk_edges = $&nclk"
  echo "deskew_step_lost_edges = $&lost"
  echo "deskew_step_min_pulse_ps = $&pminps"
end
end
.endc
.end
