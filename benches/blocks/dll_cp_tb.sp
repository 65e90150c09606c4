dll_cp_tb: steering charge pump into a 4 pF loop filter, PFD-like pulses
* Events (50 % points, 30 ps edges, 100 ohm PFD output impedance):
*   5.0 ns   reset pulse, up and dn both on for 80 ps
*   8.0 ns   up on, dn on at 8.2 ns, both off at 8.28 ns (200 ps up only)
*   12.0 ns  dn on, up on at 12.2 ns, both off at 12.28 ns (200 ps dn only)
* Figures:
*   cp_step_up_mv, cp_step_dn_mv   vctrl change over each event (signed)
*   cp_reset_pulse_offset_uv       vctrl change over the reset pulse less the
*                                  change over an equal quiet window before it
*   cp_current_ua, cp_current_dn_ua  charge into (out of) the filter over the
*                                  up (dn) event over 200 ps, cap-independent
*   cp_supply_ua                   mean supply current, quiet window

* SUPPLY
vsup vdd 0 {vdd}

* PFD OUTPUTS
vup upi 0 pwl(0n 0 4.985n 0 5.015n {vdd} 5.065n {vdd} 5.095n 0 7.985n 0 8.015n {vdd} 8.265n {vdd} 8.295n 0 12.185n 0 12.215n {vdd} 12.265n {vdd} 12.295n 0)
vupb upbi 0 pwl(0n {vdd} 4.985n {vdd} 5.015n 0 5.065n 0 5.095n {vdd} 7.985n {vdd} 8.015n 0 8.265n 0 8.295n {vdd} 12.185n {vdd} 12.215n 0 12.265n 0 12.295n {vdd})
vdn dni 0 pwl(0n 0 4.985n 0 5.015n {vdd} 5.065n {vdd} 5.095n 0 8.185n 0 8.215n {vdd} 8.265n {vdd} 8.295n 0 11.985n 0 12.015n {vdd} 12.265n {vdd} 12.295n 0)
vdnb dnbi 0 pwl(0n {vdd} 4.985n {vdd} 5.015n 0 5.065n 0 5.095n {vdd} 8.185n {vdd} 8.215n 0 8.265n 0 8.295n {vdd} 11.985n {vdd} 12.015n 0 12.265n 0 12.295n {vdd})
rup upi up 100
rupb upbi up_b 100
rdn dni dn 100
rdnb dnbi dn_b 100

* LOOP FILTER, 4 PF CAP_CMIM; 0.6 V PRESET THROUGH 100 MOHM (TAU 400 US)
xdut up up_b dn dn_b 0 vpin hold vdd 0 dll_cp
vm vpin vctrl 0
xcf vctrl 0 cap_cmim w=51.6u l=51.6u
vpre pre 0 0.6
rpre pre vctrl 100meg

.control
set num_threads=1
tran 1p 15n 0 2p
meas tran v_q0 find v(vctrl) at=2.5n
meas tran v_q1 find v(vctrl) at=4.5n
meas tran v_r1 find v(vctrl) at=6.5n
meas tran v_u0 find v(vctrl) at=7.5n
meas tran v_u1 find v(vctrl) at=10.5n
meas tran v_d0 find v(vctrl) at=11.5n
meas tran v_d1 find v(vctrl) at=14.5n
meas tran q_up integ i(vm) from=7.5n to=10.5n
meas tran q_dn integ i(vm) from=11.5n to=14.5n
meas tran i_sup avg i(vsup) from=2.5n to=4.5n
let step_up = (v_u1 - v_u0) * 1e3
let step_dn = (v_d1 - v_d0) * 1e3
let reset_off = ((v_r1 - v_q1) - (v_q1 - v_q0)) * 1e6
let quiet = (v_q1 - v_q0) * 1e6
let iup = q_up / 200e-12 * 1e6
let idn = -q_dn / 200e-12 * 1e6
let isup = -i_sup * 1e6
echo "cp_step_up_mv = $&step_up"
echo "cp_step_dn_mv = $&step_dn"
echo "cp_reset_pulse_offset_uv = $&reset_off"
echo "cp_quiet_drift_uv = $&quiet"
echo "cp_current_ua = $&iup"
echo "cp_current_dn_ua = $&idn"
echo "cp_supply_ua = $&isup"
.endc
.end
