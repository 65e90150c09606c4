read pulse responses at the slicer input and the strobe's channel delay
.param tlaunch=3n
.param tui=625p
.param tedge=50p
.csparam launch={tlaunch}
.csparam unit={tui}

* SUPPLIES
Vdd vdd 0 {vdd}
Vmem vdd_mem 0 {vdd}

* ONE READ CHANNEL
* Memory drivers through 40 ohm and the memory pads, the three coupled lines,
* the host pads; the victim carries the lane's receiver load: write driver
* off, rx_cal_sw open, two slicers held in precharge on a mid-rail VREF.
.subckt read_channel a_src v_src b_src na dq nb vdd vdd_mem
Rma a_src m_a 40
Rmv v_src m_v 40
Rmb b_src m_b 40
Xpma m_a vdd_mem 0 pad_esd
Xpmv m_v vdd_mem 0 pad_esd
Xpmb m_b vdd_mem 0 pad_esd
Xch na dq nb m_a m_v m_b 0 interposer_3mm
Xpha na vdd 0 pad_esd
Xphv dq vdd 0 pad_esd
Xphb nb vdd 0 pad_esd
Roff off 0 1k
Xpre off off pu pd vdd 0 tx_predrv
Xdrv pu pd dq vdd 0 tx_drv
Xcal dq vref off vdd 0 rx_cal_sw
Rvh vdd vref 2k
Rvl vref 0 2k
Cvr vref 0 2p
Rck ck 0 1k
Rt5 vdd t5 1k
Rt4 t4 0 1k
Rt3 t3 0 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k
XslR ck dq vref t5 t4 t3 t2 t1 t0 qr qrb vdd 0 slicer
XslF ck dq vref t5 t4 t3 t2 t1 t0 qf qfb vdd 0 slicer
.ends read_channel

* ONE UI OF A ONE ON EACH LINE IN TURN
Vpulse one 0 PWL(0 0 {tlaunch-tedge/2} 0 {tlaunch+tedge/2} {vdd} {tlaunch+tui-tedge/2} {vdd} {tlaunch+tui+tedge/2} 0)
Xvictim 0 one 0 na_v dq_v nb_v vdd vdd_mem read_channel
Xfroma one 0 0 na_a dq_a nb_a vdd vdd_mem read_channel
Xfromb 0 0 one na_b dq_b nb_b vdd vdd_mem read_channel

* STROBE
* a running clock, two periods before a rising source edge at tlaunch and a falling one a UI later
Vst st 0 PULSE(0 {vdd} {tlaunch-4*tui-tedge/2} {tedge} {tedge} {tui-tedge} {2*tui})
Vsc sc 0 PULSE({vdd} 0 {tlaunch-4*tui-tedge/2} {tedge} {tedge} {tui-tedge} {2*tui})
Rst st m_st 40
Rsc sc m_sc 40
Rsq m_sq 0 40
Xpmst m_st vdd_mem 0 pad_esd
Xpmsc m_sc vdd_mem 0 pad_esd
Xpmsq m_sq vdd_mem 0 pad_esd
Xchs dqst dqsc sq m_st m_sc m_sq 0 interposer_3mm
Xphst dqst vdd 0 pad_esd
Xphsc dqsc vdd 0 pad_esd
Xphsq sq vdd 0 pad_esd
Rsoff soff 0 1k
Xprest soff soff pust pdst vdd 0 tx_predrv
Xdrvst pust pdst dqst vdd 0 tx_drv
Xpresc soff soff pusc pdsc vdd 0 tx_predrv
Xdrvsc pusc pdsc dqsc vdd 0 tx_drv
Ren vdd en 1k
Xrx dqst dqsc en clk_s vdd 0 dqs_rx

* 2.5 ps max step, the sample step written out
.control
set num_threads=1
tran 2.5p 6.5n 0 2.5p
let vs = v(dqst) - v(dqsc)
let t0 = launch
let t1 = launch + unit
let tz = launch - 100e-12
meas tran t_rise when vs=0 rise=1 td=$&t0
meas tran t_fall when vs=0 fall=1 td=$&t1
meas tran zero_v find v(dq_v) at=$&tz
let rise_ps = (t_rise - launch)*1e12
let fall_ps = (t_fall - launch - unit)*1e12
echo "pulse_strobe_delay_rise_ps = $&rise_ps"
echo "pulse_strobe_delay_fall_ps = $&fall_ps"
echo "pulse_read_zero_v = $&zero_v"
linearize v(dq_v) v(dq_a) v(dq_b)
set wr_singlescale
set wr_vecnames
wrdata pulse_read.txt v(dq_v) v(dq_a) v(dq_b)
.endc
.end
