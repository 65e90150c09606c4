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
Rrst vdd rst_b 1k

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
Xdd1 fo k6 k5 k4 k3 k2 k1 k0 vctrl vbp d1 d1b vdd 0 deskew
Xdd2 fo k6 k5 k4 k3 k2 k1 k0 vctrl vbp d2 d2b vdd 0 deskew
Xdd3 fo k6 k5 k4 k3 k2 k1 k0 vctrl vbp d3 d3b vdd 0 deskew
Xdd4 fo k6 k5 k4 k3 k2 k1 k0 vctrl vbp d4 d4b vdd 0 deskew
Xdd5 fo k6 k5 k4 k3 k2 k1 k0 vctrl vbp d5 d5b vdd 0 deskew
Xdd6 fo k6 k5 k4 k3 k2 k1 k0 vctrl vbp d6 d6b vdd 0 deskew
Xdd7 fo k6 k5 k4 k3 k2 k1 k0 vctrl vbp d7 d7b vdd 0 deskew
Xdd8 fo k6 k5 k4 k3 k2 k1 k0 vctrl vbp d8 d8b vdd 0 deskew

* SAMPLING CLOCK LOADS
Rin vdd hin 1k
Rref vdd half 10k
Rref2 half 0 10k
XsR clk hin half vdd 0 0 0 0 0 qr qrb vdd 0 slicer
XsF clkb hin half vdd 0 0 0 0 0 qf qfb vdd 0 slicer
XdR qr clkb rst_b r7 r6 r5 r4 r3 r2 r1 r0 rdr vdd 0 deser8
XdF qf clk rst_b f7 f6 f5 f4 f3 f2 f1 f0 rdf vdd 0 deser8

.control
set num_threads=1
tran 1p 8n
let vdqs = v(dqst) - v(dqsc)
meas tran tdqs when vdqs=0 rise=1
meas tran tclk when v(clk)=$&half cross=1 td=5n
meas tran tclkb when v(clkb)=$&half cross=1 td=5n
meas tran tdqsf when vdqs=0 fall=1
meas tran tclkf when v(clk)=$&half cross=2 td=5n
meas tran vafter find v(clk) at=6.4n
let rise_ps = (tclk - tdqs)*1e12
let fall_ps = (tclkf - tdqsf)*1e12
let skew_ps = (tclkb - tclk)*1e12
let clk_first_rises = vafter > half
echo "strobe_path_rise_ps = $&rise_ps"
echo "strobe_path_fall_ps = $&fall_ps"
echo "strobe_split_skew_ps = $&skew_ps"
echo "strobe_clk_rises_on_dqs_rise = $&clk_first_rises"
.endc
.end
