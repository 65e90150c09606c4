strobe path from the host pads to the sampling clocks
.param vc=0.60
.param code=64
.param tedge=5n
.csparam half={vdd/2}

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vvc vc_src 0 {vc}
Rvc vc_src vctrl 2k
Cvc vctrl 0 4p
Xbias vctrl vbp vdd 0 dll_bias
Ren vdd en 1k

* DESKEW CODE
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

* MEMORY STROBE, PREAMBLE THEN FOUR CYCLES
Vt st 0 PULSE(0 {vdd} {tedge-25p} 50p 50p 575p 1250p 4)
Vc sc 0 PULSE({vdd} 0 {tedge-25p} 50p 50p 575p 1250p 4)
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
Xdk fo k6 k5 k4 k3 k2 k1 k0 vctrl vbp clk clkb vdd 0 deskew
* other lines' deskew inputs: the deskew's 4/2 um input inverter, each into 10 fF
Xdp1 di1 fo vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
Xdn1 di1 fo 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
Cdi1 di1 0 10f
Xdp2 di2 fo vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
Xdn2 di2 fo 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
Cdi2 di2 0 10f
Xdp3 di3 fo vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
Xdn3 di3 fo 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
Cdi3 di3 0 10f
Xdp4 di4 fo vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
Xdn4 di4 fo 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
Cdi4 di4 0 10f
Xdp5 di5 fo vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
Xdn5 di5 fo 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
Cdi5 di5 0 10f
Xdp6 di6 fo vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
Xdn6 di6 fo 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
Cdi6 di6 0 10f
Xdp7 di7 fo vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
Xdn7 di7 fo 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
Cdi7 di7 0 10f
Xdp8 di8 fo vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
Xdn8 di8 fo 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
Cdi8 di8 0 10f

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
.control
set num_threads=1
tran 1p 8n 0 5p
let vdqs = v(dqst) - v(dqsc)
let clkn = v(clk)/half
let clkbn = v(clkb)/half
meas tran tdqs when vdqs=0 rise=1
meas tran tclk when clkn=1 cross=1 td=5n
meas tran tclkb when clkbn=1 cross=1 td=5n
meas tran tdqsf when vdqs=0 fall=1
meas tran tclkf when clkn=1 cross=2 td=5n
meas tran tclkr when clkn=1 rise=1 td=5n
let rise_ps = (tclk - tdqs)*1e12
let fall_ps = (tclkf - tdqsf)*1e12
let skew_ps = (tclkb - tclk)*1e12
let clk_first_rises = 0
if abs(tclkr - tclk) < 1e-12
  let clk_first_rises = 1
end
echo "strobe_path_rise_ps = $&rise_ps"
echo "strobe_path_fall_ps = $&fall_ps"
echo "strobe_split_skew_ps = $&skew_ps"
echo "strobe_clk_rises_on_dqs_rise = $&clk_first_rises"
.endc
.end
