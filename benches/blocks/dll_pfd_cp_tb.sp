dll_pfd_cp_tb: PFD and pump at held vctrl, net charge per cycle against phase offset
* ref and fb at 800 MHz through 100 ohm with 40 ps edges; fb offset by off
* (positive = fb late). vctrl is held at the corner's lock voltage, so the
* pump's correction loop starts settled from the operating point.
* Figures:
*   pfd_cp_charge_ac_m10, _0, _p10   net charge into vctrl per cycle (aC)
*   pfd_cp_zero_offset_ps            offset at which the charge is zero; the
*                                    loop settles there, so it is the PFD and
*                                    pump share of the static phase error
*   pfd_cp_gain_ac_per_ps            slope of charge against offset

.param off=0
.param vch={vdd<1.17 ? 0.607 : (vdd>1.23 ? 0.485 : 0.54)}

* SUPPLY
Vdd vdd 0 {vdd}

* INPUTS
Vr rr 0 pulse(0 {vdd} 2n 40p 40p 585p 1250p)
Rr rr ref 100
Vf fr 0 pulse(0 {vdd} {2n+off} 40p 40p 585p 1250p)
Rf fr fb 100
Va ar 0 pwl(0 {vdd} 3.0n {vdd} 3.05n 0)
Ra ar arm 100
Rs start 0 100

* PFD AND PUMP
Xpfd ref fb start arm up up_b dn dn_b vdd 0 dll_pfd
Xcp up up_b dn dn_b start vp hold vdd 0 dll_cp
Vm vp vh 0
Vh vh 0 {vch}

.control
set num_threads=1
let qs = vector(3)
let k = 0
let bad = 0
foreach o -10p 0 10p
alterparam off=$o
reset
tran 5p 32n
meas tran q1 integ i(vm) from=12n to=32n
if length(q1) = 0
  let bad = 1
else
  let qs[k] = q1/16*1e18
end
let k = k + 1
end
let slope = (qs[2] - qs[0])/20
if bad = 0 & slope > 5 & slope < 500
  let zc = -qs[1]/slope
  let q0 = qs[0]
  let q1v = qs[1]
  let q2 = qs[2]
  echo "pfd_cp_charge_ac_m10 = $&q0"
  echo "pfd_cp_charge_ac_0 = $&q1v"
  echo "pfd_cp_charge_ac_p10 = $&q2"
  echo "pfd_cp_zero_offset_ps = $&zc"
  echo "pfd_cp_gain_ac_per_ps = $&slope"
else
  echo "dll_pfd_cp_tb: charge measure failed or slope out of range, no figure"
end
.endc
.end
