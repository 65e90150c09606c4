strobe path from the host pads to the sampling clocks
.param vc=0.60
.param code=64
.param coarse=0
.param tedge=3n
.csparam half={vdd/2}

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vvc vc_src 0 {vc}
Rvc vc_src vctrl 2k
Cvc vctrl 0 4p
Xbias vctrl vbp vdd 0 dll_bias
Ren vdd en 1k
* the other eight deskews' starving gates, 66 PMOS 3.5/0.26 um and 66 NMOS 1.5/0.26 um each, at 9.2 fF/um2
Cbvc vctrl 0 1.88p
Cbvb vbp vdd 4.40p

* DESKEW CODE
Vcs cs 0 {vdd*coarse}
Rcs cs ks 1k
Vc6 c6 0 {vdd*(floor(code/64)-2*floor(code/128))}
Vc5 c5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Vc4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc0 c0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Rc6 c6 k6 1k
Rc5 c5 k5 1k
Rc4 c4 k4 1k
Rc3 c3 k3 1k
Rc2 c2 k2 1k
Rc1 c1 k1 1k
Rc0 c0 k0 1k

* MEMORY STROBE, FIVE CYCLES FROM REST
Vt st 0 PULSE(0 {vdd} {tedge-25p} 50p 50p 575p 1250p 5)
Vc sc 0 PULSE({vdd} 0 {tedge-25p} 50p 50p 575p 1250p 5)
Rt st mt 40
Rc sc mc 40
Xpmt mt vdd 0 pad_esd
Xpmc mc vdd 0 pad_esd
Rq mq 0 40
Xpmq mq vdd 0 pad_esd
Xch dqst dqsc hq mt mc mq 0 interposer_3mm
Xpht dqst vdd 0 pad_esd
Xphc dqsc vdd 0 pad_esd
Xphq hq vdd 0 pad_esd

* PATH
Xrx dqst dqsc en clk_s vdd 0 dqs_rx
Xsl clk_s sl_o vctrl vbp vdd 0 dll_slave_line
Xfo sl_o fo vdd 0 clk_fanout
Xdk fo ks k6 k5 k4 k3 k2 k1 k0 vctrl vbp clk clkb vdd 0 deskew
* other lines' deskew inputs: the deskew's 2/1 um input inverter, each into two dll_cell inputs
Xdp1 di1 fo vdd vdd sg13_lv_pmos w=2u l=0.13u
Xdn1 di1 fo 0 0 sg13_lv_nmos w=1u l=0.13u
Cdi1 di1 0 8f
Xdp2 di2 fo vdd vdd sg13_lv_pmos w=2u l=0.13u
Xdn2 di2 fo 0 0 sg13_lv_nmos w=1u l=0.13u
Cdi2 di2 0 8f
Xdp3 di3 fo vdd vdd sg13_lv_pmos w=2u l=0.13u
Xdn3 di3 fo 0 0 sg13_lv_nmos w=1u l=0.13u
Cdi3 di3 0 8f
Xdp4 di4 fo vdd vdd sg13_lv_pmos w=2u l=0.13u
Xdn4 di4 fo 0 0 sg13_lv_nmos w=1u l=0.13u
Cdi4 di4 0 8f
Xdp5 di5 fo vdd vdd sg13_lv_pmos w=2u l=0.13u
Xdn5 di5 fo 0 0 sg13_lv_nmos w=1u l=0.13u
Cdi5 di5 0 8f
Xdp6 di6 fo vdd vdd sg13_lv_pmos w=2u l=0.13u
Xdn6 di6 fo 0 0 sg13_lv_nmos w=1u l=0.13u
Cdi6 di6 0 8f
Xdp7 di7 fo vdd vdd sg13_lv_pmos w=2u l=0.13u
Xdn7 di7 fo 0 0 sg13_lv_nmos w=1u l=0.13u
Cdi7 di7 0 8f
Xdp8 di8 fo vdd vdd sg13_lv_pmos w=2u l=0.13u
Xdn8 di8 fo 0 0 sg13_lv_nmos w=1u l=0.13u
Cdi8 di8 0 8f

* SAMPLING CLOCK LOADS
* two slicers, and each deser8 clock pin as its gate estimate of 5 fF
Rin vdd hin 1k
Rref vdd half 10k
Rref2 half 0 10k
XsR clk hin half vdd 0 0 0 0 0 qr qrb vdd 0 slicer
XsF clkb hin half vdd 0 0 0 0 0 qf qfb vdd 0 slicer
Cdr clkb 0 5f
Cdf clk 0 5f

* 5 ps max step: within 0.3 ps of a 1 ps step, four times faster
* The first edge after rest runs slow through the deskew's off units (doc/notes/strobe-path-duty.md),
* so the third cycle is measured, as the read preamble leaves it.
.control
set num_threads=1
tran 1p 10.6n 0 5p
let vdqs = v(dqst) - v(dqsc)
let clkn = v(clk)/half
let clkbn = v(clkb)/half
meas tran tdqs1 when vdqs=0 rise=1
meas tran tclk1 when clkn=1 rise=1
meas tran tdqs when vdqs=0 rise=3
meas tran tdqsf when vdqs=0 fall=3
meas tran tclk when clkn=1 rise=3
meas tran tclkf when clkn=1 fall=3
meas tran tclkb when clkbn=1 rise=3
meas tran vrest find clkn at=2.9n
let rise_ps = (tclk - tdqs)*1e12
let fall_ps = (tclkb - tdqsf)*1e12
let first_ps = (tclk1 - tdqs1)*1e12
let skew_ps = abs(tclkb - tclkf)*1e12
let clk_first_rises = 0
if vrest < 0.5
  let clk_first_rises = 1
end
echo "strobe_path_rise_ps = $&rise_ps"
echo "strobe_path_fall_ps = $&fall_ps"
echo "strobe_path_first_rise_ps = $&first_ps"
echo "strobe_split_skew_ps = $&skew_ps"
echo "strobe_clk_rises_on_dqs_rise = $&clk_first_rises"
.endc
.end
