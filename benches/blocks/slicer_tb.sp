slicer block bench: decision, trim step and range, capacitance, energy, cal switch

.param vcm=0.6

* SUPPLIES
Vsup vdd 0 {vdd}
Vsd vdds 0 {vdd}

* CLOCK
* ideal edge, 100 ohm, then a slicer clock buffer inverter; Vckm measures the pin
Vck ckin 0 PULSE({vdd} 0 0.2n 30p 30p 595p 1250p)
Rck ckin ckr 100
Xbp ckb0 ckr vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xbn ckb0 ckr 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
Vckm ckb0 clk 0

* INPUTS
* 200 ohm sources; PWL set per run by the control section
Vdp sp 0 DC {vcm} PWL(0 {vcm} 1n {vcm})
Vdn sn 0 DC {vcm} AC 1 PWL(0 {vcm} 1n {vcm})
Rp sp inp 200
Rn sn inn 200

* TRIM CODE
Vt5 t5s 0 {vdd}
Vt4 t4s 0 0
Vt3 t3s 0 0
Vt2 t2s 0 0
Vt1 t1s 0 0
Vt0 t0s 0 0
Rt5 t5s trim5 1k
Rt4 t4s trim4 1k
Rt3 t3s trim3 1k
Rt2 t2s trim2 1k
Rt1 t1s trim1 1k
Rt0 t0s trim0 1k

* DUT
Xdut clk inp inn trim5 trim4 trim3 trim2 trim1 trim0 q qb vdds 0 slicer

* LOAD
* deser8 flip-flop input equivalent, about 4 fF on each output
Xlqp lq q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xlqn lq q 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
Xlbp lb qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xlbn lb qb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
Xwq q 0 cparasitic c=1f
Xwqb qb 0 cparasitic c=1f

* CAL SWITCH, SETTLING
* DQ line with drivers off: about 1.5 pF of pads, ESD and interposer, starting at 0 V;
* vref held by a 50 ohm source, so the figure is the switch's own
Vref vrs 0 {vcm}
Rref vrs vrc 50
Cdq dqc 0 1.5p
Vcal calin 0 PWL(0 0 0.1n 0 0.13n {vdd})
Rcal calin cal 1k
Xcal dqc vrc cal vdd 0 rx_cal_sw
.ic v(dqc)=0

* CAL SWITCH, OFF
Vq2 dq2 0 DC 0 AC 1
Vr2 vr2 0 {vcm}
Xcal2 dq2 vr2 0 vdd 0 rx_cal_sw

.control
set num_threads=1

* CAPACITANCE AT PRECHARGE
op
let vs = v(vdd)
let ileak0 = abs(i(Vq2))
set vss = "$&vs"
set il0 = "$&ileak0"
ac lin 1 100meg 100meg
let cin = abs(imag(i(Vdn)))/(2*pi*100e6)*1e15
let coff = abs(imag(i(Vq2)))/(2*pi*100e6)*1e15
set cins = "$&cin"
set coffs = "$&coff"
setplot const
destroy all
let vs = $vss
let half = vs/2
let ok = 1
alter Vq2 dc = $vss
op
let ileak1 = abs(i(Vq2))
set il1 = "$&ileak1"
setplot const
destroy all
let ileak = $il0
if $il1 > ileak
  let ileak = $il1
end
let ileak = ileak*1e9

* DECISION, 0.4 AND 0.6 V
* cycle 1 at vd = -50 mV sets q = 0, cycle 2 at +5 mV; clk rise 2 at 50 %
* to q rise at 50 %. Energy at 0.6 V over the second period: slicer supply
* plus the clk pin charge on its rising edge, times vdd.
foreach cm 0.4 0.6
  let a = $cm - 0.025
  let b = $cm + 0.025
  let c = $cm + 0.0025
  let d = $cm - 0.0025
  set as = "$&a"
  set bs = "$&b"
  set cs = "$&c"
  set ds = "$&d"
  alter @Vdp[pwl] = [ 0 $as 1.1e-9 $as 1.15e-9 $cs ]
  alter @Vdn[pwl] = [ 0 $bs 1.1e-9 $bs 1.15e-9 $ds ]
  tran 5p 2.75n
  meas tran tck2 when v(clk)=half rise=2
  meas tran qck integ i(Vckm) from=1.35n to=1.75n
  meas tran qsup integ i(Vsd) from=1.4n to=2.65n
  meas tran qkick integ i(Vdn) from=1.4n to=2.0n
  let tt = time
  let yq = v(q)
  let np = length(tt)
  let tq = 0
  let q0 = 0
  let i = 0
  while i < np
    if tt[i] < 1.45n
      let q0 = yq[i]
    end
    if tt[i] > tck2
      if tq = 0
        if yq[i] > half
          let tq = tt[i-1] + (half - yq[i-1])*(tt[i] - tt[i-1])/(yq[i] - yq[i-1])
        end
      end
    end
    let i = i + 1
  end
  let dec = (tq - tck2)*1e12
  let efj = (qck - qsup)*vs*1e15
  let ckf = qck/vs*1e15
  let kfc = abs(qkick)*1e15
  set decs = "$&dec"
  set efs = "$&efj"
  set cks = "$&ckf"
  set kfs = "$&kfc"
  set q0s = "$&q0"
  set tqs = "$&tq"
  setplot const
  destroy all
  let okd = 1
  if $q0s > half
    echo "decision: q not low after cycle 1 at $cm V"
    let okd = 0
  end
  if $tqs = 0
    echo "decision: q did not rise after clk rise 2 at $cm V"
    let okd = 0
  end
  if $cm < 0.5
    let dec04 = $decs
    let okd04 = okd
  else
    let okd06 = okd
    let dec06 = $decs
    let efd = $efs
    let cck = $cks
    let kick = $kfs
  end
end

* TRIP POINT AT A CODE, 0.6 V
* the largest step is taken over the carry and end steps only:
* 0-1, 15-16, 31-32, 32-33, 47-48, 62-63
* codes 0 and 63 over +-120 mV in 9 steps; the others over +-8 mV
* around the straight line between them in 6 steps (0.25 mV)
alter @Vdp[pwl] = [ 0 0.6 1e-9 0.6 ]
alter @Vdn[pwl] = [ 0 0.6 1e-9 0.6 ]
let codes = vector(11)
let codes[0] = 0
let codes[1] = 63
let codes[2] = 1
let codes[3] = 15
let codes[4] = 16
let codes[5] = 31
let codes[6] = 32
let codes[7] = 33
let codes[8] = 47
let codes[9] = 48
let codes[10] = 62
let trips = vector(11)
let k = 0
while k < 11
  let code = codes[k]
  let c5 = floor(code/32) - 2*floor(code/64)
  let c4 = floor(code/16) - 2*floor(code/32)
  let c3 = floor(code/8) - 2*floor(code/16)
  let c2 = floor(code/4) - 2*floor(code/8)
  let c1 = floor(code/2) - 2*floor(code/4)
  let c0 = code - 2*floor(code/2)
  alter Vt5 dc = c5*vs
  alter Vt4 dc = c4*vs
  alter Vt3 dc = c3*vs
  alter Vt2 dc = c2*vs
  alter Vt1 dc = c1*vs
  alter Vt0 dc = c0*vs
  if k < 2
    let lo = -0.12
    let hi = 0.12
    let nst = 9
  else
    let est = trips[0] + (trips[1] - trips[0])*code/63
    let lo = est - 0.008
    let hi = est + 0.008
    let nst = 6
  end
  let lo0 = lo
  let hi0 = hi
  let n = 0
  while n < nst
    let mid = (lo + hi)/2
    let pv = 0.6 + mid/2
    let nv = 0.6 - mid/2
    set pvs = "$&pv"
    set nvs = "$&nv"
    alter @Vdp[pwl] = [ 0 $pvs 1e-9 $pvs ]
    alter @Vdn[pwl] = [ 0 $nvs 1e-9 $nvs ]
    tran 10p 1.0n
    let qv = v(q)[length(v(q))-1]
    set qs = "$&qv"
    setplot const
    destroy all
    if $qs > half
      let hi = mid
    else
      let lo = mid
    end
    let n = n + 1
  end
  if lo = lo0
    echo "trim: trip point at code $&code below its search window"
    let ok = 0
  end
  if hi = hi0
    echo "trim: trip point at code $&code above its search window"
    let ok = 0
  end
  let trips[k] = (lo + hi)/2
  let k = k + 1
end
let steps = vector(6)
let steps[0] = trips[2] - trips[0]
let steps[1] = trips[4] - trips[3]
let steps[2] = trips[6] - trips[5]
let steps[3] = trips[7] - trips[6]
let steps[4] = trips[9] - trips[8]
let steps[5] = trips[1] - trips[10]
let lsb = vecmax(steps)*1000
let lsbmin = vecmin(steps)*1000
let rneg = trips[0]*1000
let rpos = trips[1]*1000

* CAL SWITCH SETTLING
tran 10p 8n
let err = abs(v(dqc) - v(vrc))
let tt = time
let np = length(tt)
let ts = 0
let i = 0
while i < np
  if err[i] > 1m
    let ts = tt[i]
  end
  let i = i + 1
end
let tsn = (ts - 0.1n)*1e9
set tss = "$&tsn"
let last = tt[np-1]
set lasts = "$&last"
setplot const
destroy all
if $tss > 7.8
  echo "cal switch: dq still more than 1 mV from vref at the end"
  let ok = 0
end
let tsn = $tss

* REPORT
if okd04 > 0
  echo "slicer_decision_ps = $&dec04"
end
if okd06 > 0
  echo "slicer_decision_cm06_ps = $&dec06"
end
if ok > 0
  echo "slicer_trim_lsb_mv = $&lsb"
  echo "slicer_trim_step_min_mv = $&lsbmin"
  echo "slicer_trim_range_neg_mv = $&rneg"
  echo "slicer_trim_range_pos_mv = $&rpos"
  echo "slicer_clk_cap_ff = $&cck"
  echo "slicer_input_cap_ff = $cins"
  echo "slicer_inn_kick_fc = $&kick"
  echo "slicer_energy_fj_per_decision = $&efd"
  echo "rx_cal_sw_settle_ns = $&tsn"
  echo "rx_cal_sw_off_cap_ff = $coffs"
  echo "rx_cal_sw_off_leak_na = $&ileak"
else
  echo "slicer bench failed: no trim, capacitance or energy figure"
end
.endc
.end
