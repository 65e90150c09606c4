dll master, closed loop from the start voltage, with a slave line
.include spice/dll/dll_master.sp

* SUPPLY
Vdd vdd 0 {vdd}

* BENCH CLOCK, 800 MHZ
Vck ckr 0 pulse(0 {vdd} 0.5n 30p 30p 595p 1250p)
Rck ckr ck800 50

* START AND ARM
* start held for 20 ns, arm pulsed 1 ns after release
Vst str 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
Rst str start 1k
Var arr 0 pwl(0 0 21n 0 21.05n {vdd} 23n {vdd} 23.05n 0)
Rar arr arm 1k

* MASTER
Xdll ck800 start arm vctrl vbp lock vdd 0 dll_master
Clk lock 0 5f

* SLAVE
* Driven like the master line, through a cell and the segment inverter, and
* loaded by one cell input as the first clk_fanout stage presents.
Xsp1 s1 ck800 vdd vdd sg13_lv_pmos w=1u l=0.13u
Xsn1 s1 ck800 0 0 sg13_lv_nmos w=0.5u l=0.13u
Xsc s1 s2 vctrl vbp vdd 0 dll_cell
Xsp2 sin s2 vdd vdd sg13_lv_pmos w=2u l=0.13u
Xsn2 sin s2 0 0 sg13_lv_nmos w=1u l=0.13u
Xsw sin 0 cparasitic c=2f
Xslave sin sout vctrl vbp vdd 0 dll_slave_line
Xsl sout sl vctrl vbp vdd 0 dll_cell
Xsp3 sl2 sl vdd vdd sg13_lv_pmos w=2u l=0.13u
Xsn3 sl2 sl 0 0 sg13_lv_nmos w=1u l=0.13u

.control
set num_threads=1
save v(vctrl) v(lock) v(xdll.lin) v(xdll.tap3) v(xdll.refp) v(xdll.fb) v(sin) v(sout)
let tstop = 600e-9
let trel = 20e-9
tran 50p 600n
let tw = tstop - 6e-9
meas tran vcl find v(vctrl) at=593n
* a failed measure leaves no vector, so lock is judged from the peak of lock first
meas tran lkmax max v(lock) from=25n to=600n
if lkmax > 0.6
  meas tran tlock when v(lock)=0.6 rise=1 td=25n
  let tl = (tlock - trel)*1e9
  echo "dll_lock = 1"
  echo "dll_lock_time_ns = $&tl"
else
  echo "dll_lock = 0"
  echo "lock did not rise, so dll_lock_time_ns is not printed"
end
echo "dll_vctrl_lock_v = $&vcl"

* STATIC PHASE ERROR
* signed, tap3 edge minus the line-input edge one period earlier, minus 1250 ps
meas tran la when v(xdll.lin)=0.6 rise=1 td=$&tw
let tb = la + 0.6e-9
meas tran lb when v(xdll.tap3)=0.6 rise=1 td=$&tb
meas tran lc when v(xdll.lin)=0.6 fall=1 td=$&tw
let td2 = lc + 0.6e-9
meas tran ld when v(xdll.tap3)=0.6 fall=1 td=$&td2
let spe = ((lb - la) + (ld - lc))*0.5e12 - 1250
echo "dll_static_phase_error_ps = $&spe"
meas tran ra when v(xdll.refp)=0.6 rise=1 td=$&tw
let tr2 = ra + 0.6e-9
meas tran rb when v(xdll.fb)=0.6 rise=1 td=$&tr2
let pfe = (rb - ra)*1e12 - 1250
echo "dll_pfd_input_error_ps = $&pfe"

* SLAVE
meas tran sa when v(sin)=0.6 rise=1 td=$&tw
meas tran sb when v(sout)=0.6 fall=1 td=$&sa
meas tran sc when v(sin)=0.6 fall=1 td=$&tw
meas tran sd when v(sout)=0.6 rise=1 td=$&sc
let sr = (sb - sa)*1e12
let sf = (sd - sc)*1e12
let sdel = (sr + sf)/2
let er = abs(sr - 312.5)
let ef = abs(sf - 312.5)
let serr = er
if ef > er
  let serr = ef
end
echo "slave_delay_rise_input_ps = $&sr"
echo "slave_delay_fall_input_ps = $&sf"
echo "slave_delay_ps = $&sdel"
echo "slave_error_ps = $&serr"
.endc
.end
