strobe path from the host pads to the sampling clocks
.include spice/dll/dll_master.sp
.include spice/rx/deskew_loads.sp
.param vc=0.60
.param code=64
.param coarse=0
.param tedge=2n
.param cycle=73                     ; 90 ns after the first strobe edge
.param tau=18.2048p                  ; tanh edges of 40 ps from 10 to 90 %, as the lane's bench sources
.param wrap={1250p/(6.283185307*tau)}
.csparam half={vdd/2}
.csparam cycle={cycle}
.csparam tedge={tedge}

* SUPPLY
Vdd vdd 0 {vdd}
Ren vdd en 1k

* MASTER DLL
* Started at vc and armed as the read lane starts it, with the lane's clock phase against the strobe.
* Clock and strobe are tanh of a sine, whose edges match the lane's tanh edges and leave no breakpoints.
Bck ckr 0 V = time < 0.1875e-9 ? 0 : {vdd/2}*(1 + tanh({wrap}*sin(6.283185307/1.25e-9*(time - 0.5e-9))))
Rck ckr ck800 50
Rstart start 0 1k
Varm arr 0 PWL(0 0 0.2n 0 0.25n {vdd} 1.2n {vdd} 1.25n 0)
Rarm arr arm 1k
Xdll ck800 start arm vctrl vbp lock vdd 0 dll_master
.ic v(vctrl)={vc}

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

* MEMORY STROBE FROM REST
Bt st 0 V = time < {tedge-312.5p} ? 0 : {vdd/2}*(1 + tanh({wrap}*sin(6.283185307/1.25e-9*(time - {tedge}))))
Bc sc 0 V = {vdd} - v(st)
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
* the host's strobe drivers, off, on the pads as in the read lane
Roff off 0 1k
Xprt off off put pdt vdd 0 tx_predrv
Xdrt put pdt dqst vdd 0 tx_drv
Xprc off off puc pdc vdd 0 tx_predrv
Xdrc puc pdc dqsc vdd 0 tx_drv

* PATH
Xrx dqst dqsc en clk_s vdd 0 dqs_rx
Xsl clk_s sl_o vctrl vbp vdd 0 dll_slave_line
Xfo sl_o fo vdd 0 clk_fanout
Xdk fo ks k6 k5 k4 k3 k2 k1 k0 vctrl vbp clk clkb vdd 0 deskew
Xbyte fo vctrl vbp vdd 0 deskew_loads

* SAMPLING CLOCK LOADS
* two slicers, and each deser8 clock pin as its gate estimate of 5 fF
Rin vdd hin 1k
Rref vdd half 10k
Rref2 half 0 10k
XsR clk hin half vdd 0 0 0 0 0 qr qrb vdd 0 slicer
XsF clkb hin half vdd 0 0 0 0 0 qf qfb vdd 0 slicer
Cdr clkb 0 5f
Cdf clk 0 5f

* MEASUREMENT
* The strobe's start kicks vctrl and vbp, and the master recovers with a time constant of 15 to 18 ns, so
* the measured cycle lies 90 ns after the first strobe edge, where the read lane compares its first bit.
* The master's PFD inputs are written out so that the recovery is measured cycle by cycle.
* The maximum step is the read lane's (lanedecks.MAX_STEP).
.control
set num_threads=1
let tstop = tedge + (cycle + 3)*1250e-12
tran 1p $&tstop 0 10p
let vdqs = v(dqst) - v(dqsc)
let clkn = v(clk)/half
let clkbn = v(clkb)/half
meas tran tdqs1 when vdqs=0 rise=1
meas tran tclk1 when clkn=1 rise=1
meas tran tdqs when vdqs=0 rise=$&cycle
meas tran tdqsf when vdqs=0 fall=$&cycle
meas tran tclk when clkn=1 rise=$&cycle
meas tran tclkf when clkn=1 fall=$&cycle
meas tran tclkb when clkbn=1 rise=$&cycle
let trest = tedge - 0.1e-9
meas tran vrest find clkn at=$&trest
meas tran vcm avg v(vctrl) from=$&tdqs to=$&tclkb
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
echo "strobe_path_vctrl_v = $&vcm"
set wr_singlescale
set wr_vecnames
wrdata strobe_master.txt v(xdll.refp) v(xdll.fb) v(dqst) v(dqsc)
.endc
.end
