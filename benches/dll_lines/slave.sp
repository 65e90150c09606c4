dll slave line against a quarter of the master line, master set open-loop to one period of 800 MHz

* SUPPLY AND CONTROL
Vdd vdd 0 {vdd}
Vvc vcs 0 0.6
Rvc vcs vctrl 1k
Cvc vctrl 0 4p
Xbias vctrl vbp vdd 0 dll_bias
Xcbp vbp vdd cap_cmim w=18u l=18u

* BENCH CLOCK
* First edge after 1 ns of rest; 50 ohm source, 30 ps edges
Vck ckr 0 pulse(0 {vdd} 1n 30p 30p 595p 1250p)
Rck ckr ck800 50

* LINE DRIVERS, AS DLL_MASTER'S REFERENCE BUFFER
* Both lines see the edges of a tap: a cell and a segment inverter ahead of each.
Xp1 c1 ck800 vdd vdd sg13_lv_pmos w=1u l=0.13u
Xn1 c1 ck800 0 0 sg13_lv_nmos w=0.5u l=0.13u
Xcs1 c1 c2a vctrl vbp vdd 0 dll_cell
Xcs2 c1 c2b vctrl vbp vdd 0 dll_cell
Xwa c2a 0 cparasitic c=1f
Xwb c2b 0 cparasitic c=1f
Xp3 lin c2a vdd vdd sg13_lv_pmos w=2u l=0.13u
Xn3 lin c2a 0 0 sg13_lv_nmos w=1u l=0.13u
Xp4 sin c2b vdd vdd sg13_lv_pmos w=2u l=0.13u
Xn4 sin c2b 0 0 sg13_lv_nmos w=1u l=0.13u

* LINES UNDER TEST
Xm lin fb tap3 tap2 tap1 tap0 vctrl vbp vdd 0 dll_master_line
Xs sin sout vctrl vbp vdd 0 dll_slave_line

* LOADS
* master out: PFD and lock detector inputs; slave out: clk_fanout's input, the gates of a dll_cell
Xp6 l1 fb vdd vdd sg13_lv_pmos w=2u l=0.13u
Xn6 l1 fb 0 0 sg13_lv_nmos w=1u l=0.13u
Xp7 l2 fb vdd vdd sg13_lv_pmos w=2u l=0.13u
Xn7 l2 fb 0 0 sg13_lv_nmos w=1u l=0.13u
Xsl sout sl vctrl vbp vdd 0 dll_cell

.control
set num_threads=1
op
let vs = v(vdd)
set vss = "$&vs"
setplot const
destroy all
let vs = $vss
let th = vs/2
let period = 1250

* VCTRL BISECTION
* master line (in to tap3) to one period; the line is slower at lower vctrl.
* First edges only: each output edge is then the answer to the first input edge of its sense,
* however long the line. An edge not found means slower than the run: a step down is too slow.
let lo = 0.30
let hi = vs
let vc = 0
let dm = 0
let ds = 0
let n = 0
while n < 14
  let vc = (lo + hi)/2
  alter Vvc dc = vc
  tran 1p 10n 0 5p
  let t3r = 0
  let t3f = 0
  let orr = 0
  let of = 0
  meas tran lr when v(lin)=th rise=1
  meas tran lf when v(lin)=th fall=1
  meas tran t3r when v(tap3)=th rise=1
  meas tran t3f when v(tap3)=th fall=1
  meas tran sr when v(sin)=th rise=1
  meas tran sf when v(sin)=th fall=1
  meas tran orr when v(sout)=th fall=1
  meas tran of when v(sout)=th rise=1
  let found = t3r*t3f*orr*of
  let dmv = ((t3r-lr)+(t3f-lf))*0.5e12
  let dsv = ((orr-sr)+(of-sf))*0.5e12
  if found = 0
    let dmv = 1e6
    let dsv = 1e6
  end
  set dms = "$&dmv"
  set dss = "$&dsv"
  setplot const
  destroy all
  let dm = $dms
  let ds = $dss
  if dm > period
    let lo = vc
  else
    let hi = vc
  end
  let n = n + 1
end
let err = abs(ds - dm/4)
let lockerr = dm - period
let vcmv = vc*1000
if dm < 1e6
  echo "master_line_delay_ps = $&dm"
  echo "master_lock_error_ps = $&lockerr"
  echo "slave_delay_ps = $&ds"
  echo "slave_error_ps = $&err"
  echo "vctrl_lock_mv = $&vcmv"
else
  echo "slave bench: a master or slave edge was not found at vctrl = $&vc"
  quit 1
end
.endc
.end
