slicer decision time against VREF and overdrive

* mode 1 measures the deserialiser's setup at its d pin, which sets the
* deadline; mode 0 takes that deadline and tabulates the decisions
.param mode=0
.param deadline_ps=0

* SUPPLIES
Vsup vdd 0 {vdd}
Vsd vdds 0 {vdd}
Vmd mdn 0 {mode}
Vdl dln 0 {deadline_ps}

.if (mode == 0)

* CLOCK
* ideal edges, 100 ohm, then a slicer clock buffer inverter; clk rises at
* about 0.07 ns (preset decision) and 0.99 ns (measured decision). The preset
* decision has a short high phase; the precharge before the measured one and
* its high phase are the lane's 625 ps.
Vck ckin 0 PWL(0 {vdd} 35p {vdd} 65p 0 335p 0 365p {vdd} 960p {vdd} 990p 0 1585p 0 1615p {vdd})
Rck ckin ckr 100
Xbp clk ckr vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xbn clk ckr 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

* INPUTS
* DQ on inp, VREF on inn, 200 ohm each; PWL set per point by the control section
Vdp sp 0 DC 0.6 PWL(0 0.6 1n 0.6)
Vdn sn 0 DC 0.6 PWL(0 0.6 1n 0.6)
Rp sp inp 200
Rn sn inn 200

* TRIM CODE 32
Vt5 t5s 0 {vdd}
Rt5 t5s trim5 1k
Rt4 trim4 0 1k
Rt3 trim3 0 1k
Rt2 trim2 0 1k
Rt1 trim1 0 1k
Rt0 trim0 0 1k

* DUT
Xdut clk inp inn trim5 trim4 trim3 trim2 trim1 trim0 q qb vdds 0 slicer

* LOAD
* deser8's d pin (its first input inverter) and wire; qb is open in the lane
Xld q ld vdd 0 deser8_inv wn=0.2u wp=0.4u
Xwq q 0 cparasitic c=1f

.else

* SAMPLING CLOCK
* clkb rises every 1.25 ns from about 0.52 ns; the first 0.5 ns settles the
* power-up of the uic start. At twice the rate the ss flip-flop misses edges.
Vckb ckin 0 PULSE({vdd} 0 0.5n 30p 30p 595p 1250p)
Rck ckin ckr 100
Xbp clkb ckr vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xbn clkb ckr 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

* DATA
* 30 ps ramps through 500 ohm, one edge before every clkb rise
Vd ds 0 DC 0 PWL(0 0 1n 0)
Rd ds d 500
Rrst vdd rst_b 1k

* DESERIALISER
Xds d clkb rst_b w7 w6 w5 w4 w3 w2 w1 w0 rdclk vdd 0 deser8
Cw 0 w0 10f
Crd 0 rdclk 20f

.endif

.control
set num_threads=1
tran 1p 2p uic
let vs = v(vdd)[0]
let md = v(mdn)[0]
let dlps = v(dln)[0]
set vss = "$&vs"
set mds = "$&md"
set dls = "$&dlps"
setplot const
destroy all
let vs = $vss
let half = vs/2
let ok = 1

if $mds > 0.5

* DESERIALISER SETUP
* d toggles once before every clkb rise, rising and falling in turn, with a
* lead that steps from edge to edge; the shift register's first stage just
* before the next edge shows whether the new value was taken. A first edge
* with a 250 ps lead gives that stage's polarity. The operating point of the
* deserialiser costs more than its transient, so each pass is one uic
* transient: leads of -80 to 160 ps in 40 ps steps, then three more inside
* each bracket. Leads are measured from the waveforms, 50 % to 50 %.
* A lead can be missed just above one that was taken, so the setup is the
* least lead taken above every lead missed.
let per = 1250e-12
let t0 = 0.5e-9 + 15e-12
let bd = 20e-12
let lead = vector(40)
let taken = vector(40)
let sides = vector(40)
let nall = 0
let caught = vector(2)
let missed = vector(2)
let pass = 0
while pass < 2
  if pass = 0
    let nlead = 7
  else
    let nlead = 3
  end
  let nedge = 2*nlead + 1
  let plan = vector(nedge)
  let plan[0] = 250e-12
  let j = 1
  while j < nedge
    let side = j - 2*floor(j/2)
    let m = floor((j - 1)/2)
    let plan[j] = -80e-12 + 40e-12*m
    if pass > 0
      if missed[side] > -0.9
        let plan[j] = missed[side] + (caught[side] - missed[side])*(m + 1)/(nlead + 1)
      end
    end
    let j = j + 1
  end
  set pw = "0 0"
  let j = 0
  while j < nedge
    let te = t0 + bd + per*j - plan[j]
    let ta = te - 15e-12
    let tb = te + 15e-12
    let vb = vs*(1 - (j - 2*floor(j/2)))
    let va = vs - vb
    set pw = "$pw $&ta $&va $&tb $&vb"
    let j = j + 1
  end
  alter @Vd[pwl] = [ $pw ]
  let tstop = t0 + per*(nedge + 1)
  set tstops = "$&tstop"
  tran 20p $tstops uic
  set tp = $curplot
  setplot const
  let tt = {$tp}.time
  let yc = {$tp}.v(clkb)
  let yd = {$tp}.v(d)
  let ys = {$tp}.v(xds.sr0)
  destroy $tp
  let np = length(tt)

* crossings of clkb rising and of d either way, after the power-up kick on d
  let tcb = vector(nedge)
  let tdd = vector(nedge)
  let nc = 0
  let ndd = 0
  let i = 1
  while i < np
    if yc[i-1] < half
      if yc[i] >= half
        if nc < nedge
          let tcb[nc] = tt[i-1] + (half - yc[i-1])*(tt[i] - tt[i-1])/(yc[i] - yc[i-1])
        end
        let nc = nc + 1
      end
    end
    if (yd[i-1] - half)*(yd[i] - half) <= 0
      if yd[i] <> yd[i-1]
        if tt[i] > 0.1e-9
          if ndd < nedge
            let tdd[ndd] = tt[i-1] + (half - yd[i-1])*(tt[i] - tt[i-1])/(yd[i] - yd[i-1])
          end
          let ndd = ndd + 1
        end
      end
    end
    let i = i + 1
  end
  if nc < nedge
    echo "slicer_decision_tb error: $&nc clkb edges, $&nedge expected"
    let ok = 0
  end
  if ndd <> nedge
    echo "slicer_decision_tb error: $&ndd d edges, $&nedge expected"
    let ok = 0
  end
  if nc > 1
    let bd = tcb[1] - t0 - per
  end

* taken or missed at each edge
  let pol = 0
  let j = 0
  let i = 0
  while j < nedge*ok
    let tread = tcb[j] + per - 20e-12
    while tt[i] < tread
      let i = i + 1
    end
    let side = j - 2*floor(j/2)
    let high = 0
    if ys[i] > half
      let high = 1
    end
    if j = 0
      let pol = high
    else
      let lead[nall] = tcb[j] - tdd[j]
      let sides[nall] = side
      let taken[nall] = 0
      if high = pol
        if side = 0
          let taken[nall] = 1
        end
      else
        if side = 1
          let taken[nall] = 1
        end
      end
      let nall = nall + 1
    end
    let j = j + 1
  end

* setup so far, each side
  let side = 0
  while side < 2
    let mx = -1
    let k = 0
    while k < nall
      if sides[k] = side
        if taken[k] = 0
          if lead[k] > mx
            let mx = lead[k]
          end
        end
      end
      let k = k + 1
    end
    let cx = 1
    let k = 0
    while k < nall
      if sides[k] = side
        if taken[k] > 0
          if lead[k] > mx
            if lead[k] < cx
              let cx = lead[k]
            end
          end
        end
      end
      let k = k + 1
    end
    let missed[side] = mx
    let caught[side] = cx
    let side = side + 1
  end
  if ok < 1
    let pass = 2
  end
  let pass = pass + 1
end
* A side that took every lead has its setup below the range: its least lead
* is printed as an upper bound, and the other side must then be the later.
let side = 0
let bounded = 0
while side < 2
  if caught[side] > 0.9
    echo "slicer_decision_tb error: no lead up to 160 ps was taken"
    let ok = 0
  end
  if missed[side] < -0.9
    let bounded = bounded + 1
  end
  let side = side + 1
end
if bounded > 1
  echo "slicer_decision_tb error: d taken 80 ps after the clock edge on both sides"
  let ok = 0
end
let sr = caught[0]*1e12
let sf = caught[1]*1e12
let rr = (caught[0] - missed[0])*1e12
let rf = (caught[1] - missed[1])*1e12
if ok > 0
  echo "deser8_setup_rise_ps = $&sr"
  echo "deser8_setup_fall_ps = $&sf"
  if missed[0] > -0.9
    echo "deser8_setup_rise_resolution_ps = $&rr"
  else
    echo "deser8 setup rise: every lead taken, the figure is an upper bound"
  end
  if missed[1] > -0.9
    echo "deser8_setup_fall_resolution_ps = $&rf"
  else
    echo "deser8 setup fall: every lead taken, the figure is an upper bound"
  end
else
  echo "slicer_decision_tb error: no deserialiser setup figure"
end

else

* DECISION TABLE
* per point a first decision at 0.8 V, 50 mV the other way, leaves q
* opposite; the inputs move to DQ = VREF + od at 0.6 ns, in precharge.
* A decision is the time from clk rise 2 to q crossing half supply; one not
* made within the deadline is a miss. DQ outside 0 to vdd is not run.
if $dls < 1
  echo "slicer_decision_tb error: deadline_ps not given"
  quit
end
let dl = $dls*1e-12
let stop = 1.05e-9 + dl
set stops = "$&stop"
let nv = floor((vs - 0.1 - 0.3)/0.1 + 1e-6) + 2
let vrefs = vector(nv)
let k = 0
while k < nv - 1
  let vrefs[k] = 0.3 + 0.1*k
  let k = k + 1
end
let vrefs[nv-1] = vs - 0.05
let nod = 8
let ods = vector(nod)
let ods[0] = -0.3
let ods[1] = -0.1
let ods[2] = -0.02
let ods[3] = -0.005
let ods[4] = 0.005
let ods[5] = 0.02
let ods[6] = 0.1
let ods[7] = 0.3
let ready5 = vector(nv)
echo "slicer_decision_deadline_ps = $dls"
echo "slicer_decision vref_mv od_mv decision_ps"

* GRID, THEN FLOOR BISECTION
* after the grid the 5 mV decisions (both signs) are bisected in VREF, five
* steps (3 mV) below the lowest grid VREF from which every 5 mV point up is ready
let phase = 0
let k = 0
let nb = 0
let bstep = 0
let side = 1
let blo = 0
let bhi = 0
while phase < 2
  if phase = 0
    let iv = floor(k/nod)
    let io = k - nod*iv
    let vr = vrefs[iv]
    let od = ods[io]
  else
    let vr = (blo + bhi)/2
    let od = 0.005*side
  end
  let dq = vr + od
  let run = 1
  if dq < -1e-6
    let run = 0
  end
  if dq > vs + 1e-6
    let run = 0
  end
  let res = -1
  if run > 0
    if od > 0
      let pp = 0.75
      let pn = 0.85
    else
      let pp = 0.85
      let pn = 0.75
    end
    set pps = "$&pp"
    set pns = "$&pn"
    set dqs = "$&dq"
    set vrs = "$&vr"
    alter @Vdp[pwl] = [ 0 $pps 0.6e-9 $pps 0.65e-9 $dqs ]
    alter @Vdn[pwl] = [ 0 $pns 0.6e-9 $pns 0.65e-9 $vrs ]
    tran 20p $stops
    meas tran tck2 when v(clk)=half rise=2
    let tt = time
    let yq = v(q)
    let np = length(tt)
    let q0 = yq[0]
    let tq = 0
    let i = 0
    while i < np
      if tt[i] < tck2
        let q0 = yq[i]
      else
        if tq = 0
          if (yq[i] - half)*od > 0
            let tq = tt[i-1] + (half - yq[i-1])*(tt[i] - tt[i-1])/(yq[i] - yq[i-1])
          end
        end
      end
      let i = i + 1
    end
    set q0s = "$&q0"
    set tqs = "$&tq"
    set tcks = "$&tck2"
    setplot const
    destroy all
    if (($q0s - half)*od) > 0
      echo "slicer_decision_tb error: preset decision failed at vref $vrs od $&od"
      let ok = 0
    end
    let tq = $tqs
    let tck2 = $tcks
    if tq > 0
      if tq - tck2 <= dl
        let res = (tq - tck2)*1e12
      end
    end
    let vrmv = floor(vr*1e4 + 0.5)/10
    let odmv = od/abs(od)*floor(abs(od)*1e4 + 0.5)/10
    if res < 0
      echo "slicer_decision $&vrmv $&odmv miss"
    else
      echo "slicer_decision $&vrmv $&odmv $&res"
    end
  else
    let vrmv = floor(vr*1e4 + 0.5)/10
    let odmv = od/abs(od)*floor(abs(od)*1e4 + 0.5)/10
    echo "slicer_decision $&vrmv $&odmv rail"
  end

  if phase = 0
    if abs(od) < 0.006
      let got = 0
      if res > 0
        let got = 1
      end
      if od < 0
        let ready5[iv] = got
      else
        let ready5[iv] = ready5[iv]*got
      end
    end
    let k = k + 1
    if k >= nv*nod
      let phase = 1
      let j = nv - 1
      while j >= 0
        if ready5[j] > 0
          let j = j - 1
        else
          break
        end
      end
      if j = nv - 1
        echo "slicer_decision: no ready 5 mV decision at the top of the grid"
        let phase = 2
      else
        let bhi = vrefs[j + 1]
        if j >= 0
          let blo = vrefs[j]
        else
          let blo = vrefs[0] - 0.1
        end
        let side = 1
      end
    end
  else
    if side > 0
      if res > 0
        let side = -1
      else
        let blo = vr
        let bstep = bstep + 1
      end
    else
      if res > 0
        let bhi = vr
      else
        let blo = vr
      end
      let side = 1
      let bstep = bstep + 1
    end
    if bstep >= 5
      let phase = 2
    end
  end
end
if ok < 1
  echo "slicer_decision_tb error: the table is not valid"
end
end
.endc
.end
