slicer trim bisection against a known input offset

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
Rp sp dq 200
Rn sn inn 200
Cpp dq 0 20f
Cpn inn 0 20f
* known offset: +40 mV, then -40 mV, behind the calibrated node dq,
* so it stands for an offset inside the slicer
Vko inp dq 0.04

* CAL SWITCH
Vcal calin 0 0
Rcal calin cal 1k
Xcal dq inn cal vdd 0 rx_cal_sw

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
let ok = 1

* one decision per transient: clk rises at about 0.25 ns, falls at 0.85 ns;
* q is read at 1.0 ns, while the SR latch holds it through precharge
foreach run 1 -1
  if $run > 0
    alter Vko dc = 0.04
  else
    alter Vko dc = -0.04
  end

* TRIM BISECTION, CAL ON
* six steps MSB first, dq shorted to vref; a bit is kept when q = 1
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

* RESIDUAL TRIP POINT, dq - vref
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
    echo "search: residual q = 1 at the low end, run $run"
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
    echo "search: residual q = 0 at the high end, run $run"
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
  let res = abs((lo + hi)/2)*1000
  if $run > 0
    let res_pos = res
    let code_pos = code
  else
    let res_neg = res
    let code_neg = code
  end
end

* REPORT
if ok > 0
  echo "slicer_trim_residual_pos_mv = $&res_pos"
  echo "slicer_trim_residual_neg_mv = $&res_neg"
  echo "slicer_trim_code_pos = $&code_pos"
  echo "slicer_trim_code_neg = $&code_neg"
else
  echo "search failed: no figure"
end
.endc
.end
