vref_dac_tb

* SUPPLY
Vdd vdd 0 {vdd}

* CODES
* Vcode sweeps the code as a number for the static runs (logic levels from
* Bd, 0 at Vcode = 0); the Vp pwl sources step codes in the transient
Vcode vcode 0 dc 0
Bd6 m6 0 V = {vdd} * (floor((v(vcode) + 0.5)/64) - 2*floor((v(vcode) + 0.5)/128))
Bd5 m5 0 V = {vdd} * (floor((v(vcode) + 0.5)/32) - 2*floor((v(vcode) + 0.5)/64))
Bd4 m4 0 V = {vdd} * (floor((v(vcode) + 0.5)/16) - 2*floor((v(vcode) + 0.5)/32))
Bd3 m3 0 V = {vdd} * (floor((v(vcode) + 0.5)/8) - 2*floor((v(vcode) + 0.5)/16))
Bd2 m2 0 V = {vdd} * (floor((v(vcode) + 0.5)/4) - 2*floor((v(vcode) + 0.5)/8))
Bd1 m1 0 V = {vdd} * (floor((v(vcode) + 0.5)/2) - 2*floor((v(vcode) + 0.5)/4))
Bd0 m0 0 V = {vdd} * (floor((v(vcode) + 0.5)/1) - 2*floor((v(vcode) + 0.5)/2))
* steps 0, 127 (2.5 ns), 0 (100 ns), 64, 63, 64 (400 ns), 100 ps edges
Vp6 s6 m6 dc 0 pwl(0 0 2.5n 0 2.6n {vdd} 100n {vdd} 100.1n 0 200n 0 200.1n {vdd} 300n {vdd} 300.1n 0 400n 0 400.1n {vdd})
Vp5 s5 m5 dc 0 pwl(0 0 2.5n 0 2.6n {vdd} 100n {vdd} 100.1n 0 300n 0 300.1n {vdd} 400n {vdd} 400.1n 0)
Vp4 s4 m4 dc 0 pwl(0 0 2.5n 0 2.6n {vdd} 100n {vdd} 100.1n 0 300n 0 300.1n {vdd} 400n {vdd} 400.1n 0)
Vp3 s3 m3 dc 0 pwl(0 0 2.5n 0 2.6n {vdd} 100n {vdd} 100.1n 0 300n 0 300.1n {vdd} 400n {vdd} 400.1n 0)
Vp2 s2 m2 dc 0 pwl(0 0 2.5n 0 2.6n {vdd} 100n {vdd} 100.1n 0 300n 0 300.1n {vdd} 400n {vdd} 400.1n 0)
Vp1 s1 m1 dc 0 pwl(0 0 2.5n 0 2.6n {vdd} 100n {vdd} 100.1n 0 300n 0 300.1n {vdd} 400n {vdd} 400.1n 0)
Vp0 s0 m0 dc 0 pwl(0 0 2.5n 0 2.6n {vdd} 100n {vdd} 100.1n 0 300n 0 300.1n {vdd} 400n {vdd} 400.1n 0)
* logic output resistance
Rc6 s6 code6 1k
Rc5 s5 code5 1k
Rc4 s4 code4 1k
Rc3 s3 code3 1k
Rc2 s2 code2 1k
Rc1 s1 code1 1k
Rc0 s0 code0 1k

* DAC
Xdac code6 code5 code4 code3 code2 code1 code0 vref vdd 0 vref_dac

* KICKBACK, 18 SLICERS
* equivalent: 10 fF a slicer, its far plate the slicer's internal nodes, which
* fall in 30 ps when the slicer evaluates and recover in 60 ps on reset; nine
* slicers on each sampling clock, edges of clk at 20 ps + k 1.25 ns
Vka ka0 0 pulse({vdd} 0 20p 30p 60p 595p 1250p)
Rka ka0 ka 111
Cka ka vref 90f
Vkb kb0 0 pulse({vdd} 0 645p 30p 60p 595p 1250p)
Rkb kb0 kb 111
Ckb kb vref 90f

* OUTPUT TEST CURRENT
Itest vref 0 dc 0

.control
set num_threads=1
* STATIC: codes 0..127, unloaded, then with 10 uA drawn from vref
* At the default reltol each swept point carries about 1 mV of solver error
* (0.15 LSB of false DNL); the tight tolerance costs no more time here.
option reltol=1e-6 vntol=1e-9
dc Vcode 0 127 1
alter @Itest[dc] = 10e-6
dc Vcode 0 127 1
alter @Itest[dc] = 0
let v0 = dc1.v(vref)
let vl = dc2.v(vref)
let vd = dc1.v(vdd)
let istr = -dc1.vdd#branch
let v0a = v0[0]
let v0b = v0[127]
let lsb = (v0b - v0a)/127
let k = vector(128)
let inl = abs(v0 - v0a - k*lsb)/lsb
let inlmax = vecmax(inl)
let dv = v0[1,127] - v0[0,126]
let dnl = abs(dv/lsb - 1)
let dnlmax = vecmax(dnl)
let rtot = (v0 - vl)/10e-6
* string Thevenin from the unloaded tap voltage and the string current
let rth = v0*(vd - v0)/(vd*istr)
let rtree = rtot - rth
let rtreemax = vecmax(rtree)
let rtotmax = vecmax(rtot)
let imax = vecmax(istr)*1e6
let lsbmv = lsb*1000
let tol = lsb/2
echo "vref_code0_v = $&v0a"
echo "vref_code127_v = $&v0b"
echo "vref_lsb_mv = $&lsbmv"
echo "vref_inl_lsb = $&inlmax"
echo "vref_dnl_lsb = $&dnlmax"
echo "vref_rout_max_ohm = $&rtreemax"
echo "vref_rth_max_ohm = $&rtotmax"
echo "vref_current_ua = $&imax"

* SETTLING with kickback, sampled 20 ps before each clk rising edge
option reltol=1e-3 vntol=1e-6
tran 1.25n 500n
meas tran vref_ripple_pp pp v(vref) from=480n to=499n
let ripmv = vref_ripple_pp*1000
echo "vref_ripple_mv = $&ripmv"
linearize v(vref)
let vs = v(vref)
let worst = 0
let unsettled = 0
compose tsv values 2.5 100 200 300 400
let j = 0
foreach nm vref_settle_0_127_ns vref_settle_127_0_ns vref_settle_0_64_ns vref_settle_64_63_ns vref_settle_63_64_ns
  let ts = tsv[j]
  let i0 = ts/1.25
  let idx = 80*j + 79
  let fin = vs[idx]

* The last sample stands for the final value only if the 16 samples before it
* (20 ns) lie within half the tolerance of it. For a first-order settling this
* keeps it within about a tenth of the tolerance of the final value, and the
* time within about one sample. Otherwise vref is still moving at the end of
* the window, and a time against that sample would be too short.
  let quiet = 1
  let m = idx - 16
  while m < idx
    if abs(vs[m] - fin) > dc2.tol/2
      let quiet = 0
    end
    let m = m + 1
  end
  let last = i0
  while idx > i0
    if abs(vs[idx] - fin) > dc2.tol
      let last = idx
      break
    end
    let idx = idx - 1
  end
  let st = (last - i0 + 1)*1.25
  if quiet > 0
    if st > worst
      let worst = st
    end
    echo "$nm = $&st"
  else
    let unsettled = unsettled + 1
    echo "$nm: vref still moving at the end of its window, so no figure"
  end
  let j = j + 1
end
if unsettled = 0
  echo "vref_settle_ns = $&worst"
else
  echo "vref_settle_ns: no figure, as vref was still moving at the end of $&unsettled step windows"
end
.endc
.end
