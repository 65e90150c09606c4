deskew coarse pair: mux output at both coarse settings, vctrl set open-loop so that the master line holds one period
.param tper=1250p
.param tedge=50p
.param code=64
.csparam supply={vdd}
.csparam code={code}

* SUPPLIES
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}

* BIAS
Vvc vc_s 0 0.6
Rvc vc_s vctrl 1k
Cvc vctrl 0 3p
Xbias vctrl vbp vddb 0 dll_bias
Xcbp vbp vddb cap_cmim w=18u l=18u

* CLOCK
Vck ckr 0 pulse(0 {vdd} 1n 30p 30p 595p {tper})
Rck ckr ck800 50

* MASTER LINE
* driven as in dll_master, a cell and a segment inverter ahead of it, so that it sees a tap's edge
Xp1 c1 ck800 vdd vdd sg13_lv_pmos w=1u l=0.13u
Xn1 c1 ck800 0 0 sg13_lv_nmos w=0.5u l=0.13u
Xcs1 c1 c2 vctrl vbp vdd 0 dll_cell
Xw1 c2 0 cparasitic c=1f
Xp2 lin c2 vdd vdd sg13_lv_pmos w=2u l=0.13u
Xn2 lin c2 0 0 sg13_lv_nmos w=1u l=0.13u
Xm lin fb tap3 tap2 tap1 tap0 vctrl vbp vdd 0 dll_master_line
Xp3 l1 fb vdd vdd sg13_lv_pmos w=2u l=0.13u      ; PFD and lock detector inputs
Xn3 l1 fb 0 0 sg13_lv_nmos w=1u l=0.13u
Xp4 l2 fb vdd vdd sg13_lv_pmos w=2u l=0.13u
Xn4 l2 fb 0 0 sg13_lv_nmos w=1u l=0.13u

* DESKEW INPUT
* a strobe edge through the drawn slave segment, as in the lane
Vin in_s 0 pulse(0 {vdd} 1n {tedge} {tedge} {tper/2-tedge} {tper})
Rin in_s sin 100
Xslave sin in vctrl vbp vdd 0 dll_slave_line

* CODE
Vcs cs_s 0 0
Rcs cs_s cs 1k
Vc6 c6 0 {vdd*(floor(code/64)-2*floor(code/128))}
Vc5 c5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Vc4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vc2 c2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vc1 c1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc0 c0s 0 {vdd*(floor(code/1)-2*floor(code/2))}
Rc6 c6 k6 1k
Rc5 c5 k5 1k
Rc4 c4 k4 1k
Rc3 c3 k3 1k
Rc2 c2s k2 1k
Rc1 c1s k1 1k
Rc0 c0s k0 1k

* DEVICE
Xdut in cs k6 k5 k4 k3 k2 k1 k0 vctrl vbp clk clkb vdd 0 deskew
Cclk clk 0 45f                                   ; two slicer clock pins, one deser8 clock, wire
Cclkb clkb 0 45f

.control
set num_threads=1
let th = supply/2
let period = 1250

* VCTRL BISECTION
* master line, lin to tap3, to one period; the line is slower at lower vctrl. First edges only, so each
* output edge answers the first input edge of its sense however long the line. An edge not found means
* slower than the run.
let lo = 0.30
let hi = supply
let vc = 0
let dm = 0
let n = 0
while n < 14
  let vc = (lo + hi)/2
  alter Vvc dc = vc
  tran 2p 10n 0 5p
* tap3's edges are counted on the samples first, as a measure that finds no edge is an error
  let b3 = v(tap3) gt th
  let ns = length(b3)
  let d3 = b3[1,ns-1] - b3[0,ns-2]
  let n3r = floor(mean(d3 gt 0.5)*(ns-1) + 0.5)
  let n3f = floor(mean(d3 lt -0.5)*(ns-1) + 0.5)
  let dmv = 1e6
  if n3r*n3f > 0
    meas tran lr when v(lin)=th rise=1
    meas tran lf when v(lin)=th fall=1
    meas tran t3r when v(tap3)=th rise=1
    meas tran t3f when v(tap3)=th fall=1
    let dmv = ((t3r-lr)+(t3f-lf))*0.5e12
  end
  set dms = "$&dmv"
  setplot const
  destroy all
  let dm = $dms
  if dm > period
    let lo = vc
  else
    let hi = vc
  end
  let n = n + 1
end
if dm > 1e5
  echo "coarse_pair_tb error: no master edge at vctrl = $&vc"
  quit 1
end
let vcmv = vc*1000
echo "coarse_vctrl_mv = $&vcmv"

* COARSE PAIR
* the mux output f0 against the fifth input edge of each sense, with the coarse segment bypassed and in.
* Each hop takes the first crossing of either sense after the one before (c0, the tap, the segment, f0),
* so no hop is near half a period and the two paths' different inversion counts do not matter.
let dr0 = 0
let df0 = 0
foreach coarse 0 1
  let cv = $coarse*supply
  alter Vcs dc = cv
  tran 2p 8n 0 5p
  meas tran tir when v(in)=th rise=5
  meas tran tif when v(in)=th fall=5
  let tcr = 0
  let tcf = 0
  let tpr = 0
  let tpf = 0
  let tsr = 0
  let tsf = 0
  let tmr = 0
  let tmf = 0
  meas tran tcr when v(xdut.c0)=th cross=1 td=$&tir
  meas tran tcf when v(xdut.c0)=th cross=1 td=$&tif
  if $coarse = 0
    meas tran tpr when v(xdut.q)=th cross=1 td=$&tcr
    meas tran tpf when v(xdut.q)=th cross=1 td=$&tcf
    let tsr = tpr
    let tsf = tpf
  else
    meas tran tpr when v(xdut.p)=th cross=1 td=$&tcr
    meas tran tpf when v(xdut.p)=th cross=1 td=$&tcf
    meas tran tsr when v(xdut.s)=th cross=1 td=$&tpr
    meas tran tsf when v(xdut.s)=th cross=1 td=$&tpf
  end
  meas tran tmr when v(xdut.f0)=th cross=1 td=$&tsr
  meas tran tmf when v(xdut.f0)=th cross=1 td=$&tsf
  if tcr*tcf*tpr*tpf*tsr*tsf*tmr*tmf = 0
    echo "coarse_pair_tb error: an edge of c0, the tap, the segment or f0 was not found at coarse $coarse"
    quit 1
  end
  let dr = (tmr - tir)*1e12
  let df = (tmf - tif)*1e12
  echo "coarse_mux_rise_ps_c$coarse = $&dr"
  echo "coarse_mux_fall_ps_c$coarse = $&df"
  set drs = "$&dr"
  set dfs = "$&df"
  setplot const
  destroy all
  if $coarse = 0
    let dr0 = $drs
    let df0 = $dfs
  else
    let sr = $drs - dr0
    let sf = $dfs - df0
    echo "coarse_step_rise_ps = $&sr"
    echo "coarse_step_fall_ps = $&sf"
  end
end
.endc
.end
