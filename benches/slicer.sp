slicer offset, untrimmed and after the six-step trim bisection

.param vcm=0.6

* SUPPLY
Vsup vdd 0 {vdd}

* CLOCK
* ideal edge, 100 ohm, then a slicer clock buffer inverter
Vck ckin 0 PULSE({vdd} 0 0.2n 30p 30p 595p 1250p)
Rck ckin ckr 100
Xbp clk ckr vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xbn clk ckr 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

* INPUTS
* equal 200 ohm sources, so the figure is the slicer's own offset
Vdp sp 0 {vcm}
Vdn sn 0 {vcm}
Rp sp inp 200
Rn sn inn 200
Cpp inp 0 20f
Cpn inn 0 20f

* CAL SWITCH
Vcal calin 0 0
Rcal calin cal 1k
Xcal inp inn cal vdd 0 rx_cal_sw

* TRIM CODE
Vt5 t5s 0 0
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
Xdut clk inp inn trim5 trim4 trim3 trim2 trim1 trim0 q qb vdd 0 slicer

* LOAD
* deser8 flip-flop input equivalent, about 4 fF on each output
Xlqp lq q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xlqn lq q 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
Xlbp lb qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xlbn lb qb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
Xwq q 0 cparasitic c=1f
Xwqb qb 0 cparasitic c=1f

.control
set num_threads=1
op
let vs = v(vdd)
let vc = v(sn)
set vss = "$&vs"
set vcs = "$&vc"
setplot const
destroy all
let vs = $vss
let vc = $vcs
let half = vs/2

* one decision per transient: clk rises at about 0.25 ns, falls at 0.85 ns;
* q is read at 1.0 ns, while the SR latch holds it through precharge
let code = 32
let lo = -0.1
let hi = 0.1
let ok = 1

* CODE 32, ENDPOINTS OF THE SEARCH
alter Vt5 dc = vs
alter Vdp dc = vc + lo/2
alter Vdn dc = vc - lo/2
tran 10p 1.0n
let qv = v(q)[length(v(q))-1]
set qs = "$&qv"
setplot const
destroy all
let qv = $qs
if qv > half
  echo "search: q = 1 at the low end"
  let ok = 0
end
alter Vdp dc = vc + hi/2
alter Vdn dc = vc - hi/2
tran 10p 1.0n
let qv = v(q)[length(v(q))-1]
set qs = "$&qv"
setplot const
destroy all
let qv = $qs
if qv < half
  echo "search: q = 0 at the high end"
  let ok = 0
end

* UNTRIMMED TRIP POINT
* bisection on vd = inp - inn at code 32, 0.39 mV
let n = 0
while n < 9
  let mid = (lo + hi)/2
  alter Vdp dc = vc + mid/2
  alter Vdn dc = vc - mid/2
  tran 10p 1.0n
  let qv = v(q)[length(v(q))-1]
  set qs = "$&qv"
  setplot const
  destroy all
  let qv = $qs
  if qv > half
    let hi = mid
  else
    let lo = mid
  end
  let n = n + 1
end
let trip0 = (lo + hi)/2
let off_u = abs(trip0)*1000

* TRIM BISECTION, CAL ON
* as the calibration logic: six steps MSB first, dq shorted to vref;
* a bit is kept when the slicer still decides 1 (trip point below zero)
alter Vdp dc = vc
alter Vdn dc = vc
alter Vcal dc = vs
let code = 0
let b = 5
while b >= 0
  let w = 2^b
  let code = code + w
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
  tran 10p 1.0n
  let qv = v(q)[length(v(q))-1]
  set qs = "$&qv"
  setplot const
  destroy all
  let qv = $qs
  if qv < half
    let code = code - w
  end
  let b = b - 1
end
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
alter Vcal dc = 0

* RESIDUAL TRIP POINT
* bisection on vd at the found code, 0.31 mV
let lo = -0.04
let hi = 0.04
alter Vdp dc = vc + lo/2
alter Vdn dc = vc - lo/2
tran 10p 1.0n
let qv = v(q)[length(v(q))-1]
set qs = "$&qv"
setplot const
destroy all
let qv = $qs
if qv > half
  echo "search: residual q = 1 at the low end"
  let ok = 0
end
alter Vdp dc = vc + hi/2
alter Vdn dc = vc - hi/2
tran 10p 1.0n
let qv = v(q)[length(v(q))-1]
set qs = "$&qv"
setplot const
destroy all
let qv = $qs
if qv < half
  echo "search: residual q = 0 at the high end"
  let ok = 0
end
let n = 0
while n < 8
  let mid = (lo + hi)/2
  alter Vdp dc = vc + mid/2
  alter Vdn dc = vc - mid/2
  tran 10p 1.0n
  let qv = v(q)[length(v(q))-1]
  set qs = "$&qv"
  setplot const
  destroy all
  let qv = $qs
  if qv > half
    let hi = mid
  else
    let lo = mid
  end
  let n = n + 1
end
let trip1 = (lo + hi)/2
let off_t = abs(trip1)*1000
let tripu = trip0*1000
let tript = trip1*1000

* REPORT
if ok > 0
  echo "offset_untrimmed_mv = $&off_u"
  echo "offset_trimmed_mv = $&off_t"
  echo "trip_untrimmed_mv = $&tripu"
  echo "trip_trimmed_mv = $&tript"
  echo "trim_code = $&code"
else
  echo "search failed: no figure"
end
.endc
.end
