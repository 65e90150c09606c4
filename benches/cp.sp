cp: dll_cp up/down current mismatch after correction, 0.35 to 0.85 V
* I_up: current into vctrl with up on and dn off; I_dn: current out of vctrl
* with dn on and up off. vctrl is held by vc. mismatch_pct is the worst over
* eleven points of |I_up - I_dn| / 20 uA * 100. The pumps' currents are DC
* once steered, so two .dc sweeps of vc measure them; the correction loop
* settles in the operating point.

* SUPPLY
vsup vdd 0 {vdd}
vhi hi 0 {vdd}

* CONTROL INPUTS, PFD OUTPUT IMPEDANCE
vup upi 0 0
vupb upbi 0 0
vdn dni 0 0
vdnb dnbi 0 0
rup upi up 200
rupb upbi up_b 200
rdn dni dn 200
rdnb dnbi dn_b 200

* VCTRL HELD BY THE BENCH (LOOP FILTER IN DLL_MASTER)
vc vc 0 0.6
xdut up up_b dn dn_b 0 vc hold vdd 0 dll_cp

.control
set num_threads=1
op
let vh = v(hi)
set vhs = "$&vh"
* UP ON, DN OFF
alter vup dc = $vhs
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $vhs
dc vc 0.35 0.85 0.05
let iup = i(vc)
* DN ON, UP OFF
alter vup dc = 0
alter vupb dc = $vhs
alter vdn dc = $vhs
alter vdnb dc = 0
dc vc 0.35 0.85 0.05
let idn = -i(vc)
let iup = dc1.iup
let inom = 20e-6
let npts = length(idn)
let mm = abs(iup - idn) / inom * 100
let worst = vecmax(mm)
let lowup = vecmin(iup)
let lowdn = vecmin(idn)
* GUARDS: eleven points, each current within half to twice nominal and of
* the right sign, or no figure is printed and the run fails
if npts = 11 & length(iup) = 11 & lowup > 10e-6 & lowdn > 10e-6 & vecmax(iup) < 40e-6 & vecmax(idn) < 40e-6
  echo "mismatch_pct = $&worst"
else
  echo "cp bench: pump currents out of range or sweep incomplete, no figure"
  print iup idn
end
.endc
.end
