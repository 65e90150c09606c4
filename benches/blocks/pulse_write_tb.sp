write pulse responses at the memory pad
.param tlaunch=3n
.param tui=625p
.param tedge=50p
.param tlag=300p
.csparam launch={tlaunch}

* SUPPLIES
Vdd vdd 0 {vdd}
Vmem vdd_mem 0 {vdd}

* ONE WRITE CHANNEL
* tx_predrv and tx_drv on the victim, the write lane's 40 ohm bench sources on
* the neighbours, host pads, the three coupled lines and the memory pads.
.subckt write_channel v_src a_src b_src m_a m_v m_b vdd vdd_mem
Rdin v_src din 200
Roe vdd oe 1k
Xpre din oe pu pd vdd 0 tx_predrv
Xdrv pu pd dq vdd 0 tx_drv
Xphv dq vdd 0 pad_esd
Rna a_src na 40
Rnb b_src nb 40
Xpha na vdd 0 pad_esd
Xphb nb vdd 0 pad_esd
Xch na dq nb m_a m_v m_b 0 interposer_3mm
Xpma m_a vdd_mem 0 pad_esd
Xpmv m_v vdd_mem 0 pad_esd
Xpmb m_b vdd_mem 0 pad_esd
.ends write_channel

* ONE UI OF A ONE ON EACH LINE IN TURN
* The neighbours' pulses start tlag later, as in the write lane, to line up with
* the victim's bit at the host pad after the pre-driver and driver.
Vpulse one 0 PWL(0 0 {tlaunch-tedge/2} 0 {tlaunch+tedge/2} {vdd} {tlaunch+tui-tedge/2} {vdd} {tlaunch+tui+tedge/2} 0)
Vlate late 0 PWL(0 0 {tlaunch+tlag-tedge/2} 0 {tlaunch+tlag+tedge/2} {vdd} {tlaunch+tlag+tui-tedge/2} {vdd} {tlaunch+tlag+tui+tedge/2} 0)
Xvictim one 0 0 ma_v mv_v mb_v vdd vdd_mem write_channel
Xfroma 0 late 0 ma_a mv_a mb_a vdd vdd_mem write_channel
Xfromb 0 0 late ma_b mv_b mb_b vdd vdd_mem write_channel

.control
set num_threads=1
tran 2.5p 6.5n 0 2.5p
let tz = launch - 100e-12
meas tran zero_v find v(mv_v) at=$&tz
echo "pulse_write_zero_v = $&zero_v"
linearize v(mv_v) v(mv_a) v(mv_b)
set wr_singlescale
set wr_vecnames
wrdata pulse_write.txt v(mv_v) v(mv_a) v(mv_b)
.endc
.end
