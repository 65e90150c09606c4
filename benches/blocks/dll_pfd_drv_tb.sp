dll_pfd_drv_tb: PFD output drivers into the pump at held vctrl, steering gate crossings
* Each figure is the voltage at which the two gates of a pair cross, read at
* the start (on) and end (off) of one pulse. The worst up crossing is the
* higher one, the worst dn crossing the lower one.

.param vch={vdd<1.17 ? 0.607 : (vdd>1.23 ? 0.485 : 0.54)}
.csparam supply={vdd}

* SUPPLY
Vdd vdd 0 {vdd}

* INPUTS
Vr rr 0 pulse(0 {vdd} 2n 40p 40p 585p 1250p)
Rr rr ref 100
Vf fr 0 pulse(0 {vdd} 2n 40p 40p 585p 1250p)
Rf fr fb 100
Va ar 0 pwl(0 {vdd} 3.0n {vdd} 3.05n 0)
Ra ar arm 100
Rs start 0 100

* PFD AND PUMP
Xpfd ref fb start arm up up_b dn dn_b vdd 0 dll_pfd
Xcp up up_b dn dn_b start vh hold vdd 0 dll_cp
Vh vh 0 {vch}

.control
set num_threads=1
save v(up) v(up_b) v(dn) v(dn_b)
tran 2p 8.5n 0 5p

* SWING
* a pair that does not switch rail to rail in the cycle read gives no figure
meas tran upmax max v(up) from=7n to=8.25n
meas tran upmin min v(up) from=7n to=8.25n
meas tran ubmax max v(up_b) from=7n to=8.25n
meas tran ubmin min v(up_b) from=7n to=8.25n
meas tran dnmax max v(dn) from=7n to=8.25n
meas tran dnmin min v(dn) from=7n to=8.25n
meas tran dbmax max v(dn_b) from=7n to=8.25n
meas tran dbmin min v(dn_b) from=7n to=8.25n
let half = supply/2
let swing = upmax - upmin
if ubmax - ubmin < swing
  let swing = ubmax - ubmin
end
if dnmax - dnmin < swing
  let swing = dnmax - dnmin
end
if dbmax - dbmin < swing
  let swing = dbmax - dbmin
end

if swing > half
* CROSSINGS, FIRST PULSE AFTER 7 NS
  meas tran tuon when v(up)=v(up_b) rise=1 from=7n
  meas tran tuoff when v(up)=v(up_b) fall=1 td=$&tuon
  meas tran tdon when v(dn)=v(dn_b) rise=1 from=7n
  meas tran tdoff when v(dn)=v(dn_b) fall=1 td=$&tdon
  meas tran uon find v(up) at=tuon
  meas tran uoff find v(up) at=tuoff
  meas tran don find v(dn) at=tdon
  meas tran doff find v(dn) at=tdoff
  let uworst = uon
  if uoff > uon
    let uworst = uoff
  end
  let dworst = don
  if doff < don
    let dworst = doff
  end
  echo "pfd_drv_up_on_v = $&uon"
  echo "pfd_drv_up_off_v = $&uoff"
  echo "pfd_drv_dn_on_v = $&don"
  echo "pfd_drv_dn_off_v = $&doff"
  echo "pfd_drv_up_worst_v = $&uworst"
  echo "pfd_drv_dn_worst_v = $&dworst"
else
  echo "dll_pfd_drv_tb: a steering gate swings $&swing V, less than half the supply, no figure"
end
.endc
.end
