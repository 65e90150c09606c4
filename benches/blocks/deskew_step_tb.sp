deskew step bench: 8 LSB code steps while the strobe runs, across the 63 to 64 carry both ways
.param vc=0.60
.param tper=1250p
.param tedge=50p
.param tstop=90n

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
.endc
.end
