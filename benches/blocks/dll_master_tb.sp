dll master, closed loop from the start voltage, with a slave line and the lane's bias loads
.include spice/dll/dll_master.sp
.include spice/rx/deskew_loads.sp
* vstart = 0 locks from the start voltage. vstart > 0 starts at that vctrl
* with start low and pulses arm, as the lane does.
.param vstart=0
* settle = 0 reads the slave 24 periods after lock (at 1 us without lock)
* in place of waiting for the pump's correction to settle.
.param settle=1
.param starving=66                   ; starving devices a side in one deskew
* At 20 ps the phase figures are within 1.3 ps, and the lock time within one
* period, of a 10 ps step at tt and ff. A 50 ps step moves the static phase
* error by 9 ps at tt (doc/notes/dll-master-bench-time.md).
.param maxstep=20p
.param stlevel={vstart > 0 ? 0 : vdd}
.param armlevel={vstart > 0 ? vdd : 0}
.param armrise=0.2n
.param armfall=1.2n
.param trel=3n                       ; start begins to fall
.csparam vstart={vstart}
.csparam settle={settle}
.csparam maxstep={maxstep}
.csparam trelease={trel+50p}
.csparam tmid={trel+25p}

* SUPPLY
Vdd vdd 0 {vdd}

* BENCH CLOCK, 800 MHZ
Vck ckr 0 pulse(0 {vdd} 0.5n 30p 30p 595p 1250p)
Rck ckr ck800 50

* START AND ARM
* The operating point holds vctrl at the clamp, so start is released after
* 3 ns. In the open-loop start the lane's arm pulse is used.
Vst str 0 pwl(0 {stlevel} {trel} {stlevel} {trel+50p} 0)
Rst str start 1k
Var arr 0 pwl(0 0 {armrise} 0 {armrise+50p} {armlevel} {armfall} {armlevel} {armfall+50p} 0)
Rar arr arm 1k

* MASTER
Xdll ck800 start arm vctrl vbp lock vdd 0 dll_master
Clk lock 0 5f
* The preset node is vctrl itself in the open-loop start and cut off from it
* otherwise, so the operating point then finds the clamp's own voltage.
Rpre vctrl preset {vstart > 0 ? 1 : 1e12}
.ic v(preset)={vstart}

* LANE BIAS LOADS
* The other eight lines' deskews as in the lane, inputs idle as no strobe runs while the master locks,
* and the starving gates of the lane's own deskew with drain at source.
Xbyte 0 vctrl vbp vdd 0 deskew_loads
Xlvc 0 vctrl 0 0 sg13_lv_nmos w=1.5u l=0.26u m={starving}
Xlvb vdd vbp vdd vdd sg13_lv_pmos w=3.5u l=0.26u m={starving}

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
save v(vctrl) v(lock) v(xdll.lin) v(xdll.tap3) v(xdll.refp) v(xdll.fb) v(xdll.xcp.ncor) v(sin) v(sout)
let trel = trelease
let period = 1250e-12

if vstart > 0

* OPEN-LOOP START
* fb minus ref at the PFD inputs, rising edges, at the first ref edge after
* each instant, as the lane reads it at the start of data
  tran 50p 40n 0 $&maxstep
  foreach at 5 10 15 20 25 30 35
    let tat = $at*1e-9
    meas tran pr when v(xdll.refp)=0.6 rise=1 td=$&tat
    let tf = pr - 0.6e-9
    meas tran pf when v(xdll.fb)=0.6 rise=1 td=$&tf
    let pe = (pf - pr)*1e12
    echo "dll_arm_phase_error_ps_t$at = $&pe"
  end

else

* CLOSED LOOP FROM THE START VOLTAGE
* The run stops 24 periods after lock rises, or at 1 us without lock.
  stop when v(lock) > 0.6
  stop when time > 1u
  tran 50p 1.5u 0 $&maxstep
  let tl = time[length(time) - 1]
  if tl < 0.99e-6
    let tend = tl + 24*period
    delete all
    stop when time > $&tend
    resume
  end

* RELEASE PHASE
* 1 if the first reference edge at the PFD after start crosses mid-supply rises
  meas tran nextr when v(xdll.refp)=0.6 rise=1 td=$&tmid
  meas tran nextf when v(xdll.refp)=0.6 fall=1 td=$&tmid
  let nextrise = nextr lt nextf
  echo "dll_next_ref_edge_rising = $&nextrise"

* CORRECTION SETTLING
* The pump's correction (ncor) has settled once it stays within 0.5 mV of its mean over the last three
* periods for 64 periods before the end. Until then the run goes on 24 periods at a time, up to 1.5 us,
* so the phase figures below are always read with the correction settled. The 64 periods catch a slow
* tail that moves less than the band in the periods read.
  let band = 0.5e-3
  let settled = 0
  let tries = 0
  if settle > 0
    while tries < 60
      let tw = time[length(time) - 1] - 3*period
      let tquiet = time[length(time) - 1] - 64*period
      meas tran nfin avg v(xdll.xcp.ncor) from=$&tw
      let outside = (abs(v(xdll.xcp.ncor) - nfin) gt band) * (time gt trel)
      let klast = vecmax(outside * vector(length(time)))
      if time[klast] < tquiet
        let settled = 1
        break
      end
      if tl > 0.99e-6
        break
      end
      let tend = time[length(time) - 1] + 24*period
      if tend > 1.5e-6
        break
      end
      delete all
      stop when time > $&tend
      resume
      let tries = tries + 1
    end
    if settled > 0
      let tset = trel
      if klast > 0
        let d0 = abs(v(xdll.xcp.ncor)[klast] - nfin) - band
        let d1 = band - abs(v(xdll.xcp.ncor)[klast + 1] - nfin)
        let tset = time[klast] + (time[klast + 1] - time[klast])*d0/(d0 + d1)
      end
      let tsn = (tset - trel)*1e9
      echo "dll_settle_time_ns = $&tsn"
    else
      echo "the correction had not settled by the end of the run, so no phase figure is printed"
    end
    let slaveread = settled
  else
    let tw = time[length(time) - 1] - 3*period
    let slaveread = 1
  end

* LOCK
  meas tran lkmax max v(lock) from=5n
  if lkmax > 0.6
    meas tran tlock when v(lock)=0.6 rise=1 td=5n
    let tln = (tlock - trel)*1e9
    echo "dll_lock = 1"
    echo "dll_lock_time_ns = $&tln"
  else
    echo "dll_lock = 0"
    echo "lock did not rise, so dll_lock_time_ns is not printed"
  end
  if settled > 0
    meas tran vcl avg v(vctrl) from=$&tw
    echo "dll_vctrl_lock_v = $&vcl"
  end

* STATIC PHASE ERROR
* signed, tap3 edge minus the line-input edge one period earlier, minus 1250 ps
  if settled > 0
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

* SETTLING AFTER LOCK
* spread of the PFD input error over the periods from lock to the end
    if lkmax > 0.6
      let emax = pfe
      let emin = pfe
      let tk = tlock
      while tk < tw
        meas tran rk when v(xdll.refp)=0.6 rise=1 td=$&tk
        let tf = rk + 0.6e-9
        meas tran fk when v(xdll.fb)=0.6 rise=1 td=$&tf
        let ek = (fk - rk)*1e12 - 1250
        if ek > emax
          let emax = ek
        end
        if ek < emin
          let emin = ek
        end
        let tk = rk + 0.1e-9
      end
      let ring = emax - emin
      echo "dll_error_spread_after_lock_ps = $&ring"
    end
  end

* SLAVE
  if slaveread > 0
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
  end

end
.endc
.end
