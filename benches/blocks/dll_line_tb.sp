dll master line, open loop at fixed vctrl
.param vc=0.60

* SUPPLY AND CONTROL
Vdd vdd 0 {vdd}
Vvc vcs 0 {vc}
Rvc vcs vctrl 1k
Cvc vctrl 0 4p
Xbias vctrl vbp vdd 0 dll_bias
Xcbp vbp vdd cap_cmim w=18u l=18u

* BENCH CLOCK
* First edge after 1 ns of rest, so edges are counted from the first one.
Vck ckr 0 pulse(0 {vdd} 1n 30p 30p 595p 1250p)
Rck ckr ck800 50

* REFERENCE BUFFER, AS IN DLL_MASTER
Xp1 c1 ck800 vdd vdd sg13_lv_pmos w=1u l=0.13u
Xn1 c1 ck800 0 0 sg13_lv_nmos w=0.5u l=0.13u
Xcs1 c1 c2a vctrl vbp vdd 0 dll_cell
Xcs2 c1 c2b vctrl vbp vdd 0 dll_cell
Xwa c2a 0 cparasitic c=1f
Xwb c2b 0 cparasitic c=1f
Xp3 lin c2a vdd vdd sg13_lv_pmos w=2u l=0.13u
Xn3 lin c2a 0 0 sg13_lv_nmos w=1u l=0.13u
Xp4 rin c2b vdd vdd sg13_lv_pmos w=2u l=0.13u
Xn4 rin c2b 0 0 sg13_lv_nmos w=1u l=0.13u
Xw4 lin 0 cparasitic c=2f
Xw5 rin 0 cparasitic c=2f
Xref rin refp vctrl vbp vdd 0 dll_slave_line

* LINE UNDER TEST
Xline lin fb tap3 tap2 tap1 tap0 vctrl vbp vdd 0 dll_master_line

* PFD AND LOCK DETECTOR INPUT LOADS
Xp6 l1 fb vdd vdd sg13_lv_pmos w=2u l=0.13u
Xn6 l1 fb 0 0 sg13_lv_nmos w=1u l=0.13u
Xp7 l2 refp vdd vdd sg13_lv_pmos w=2u l=0.13u
Xn7 l2 refp 0 0 sg13_lv_nmos w=1u l=0.13u

* 5 ps max step: within 0.3 ps of a 1 ps step, four times faster
.control
set num_threads=1
tran 1p 12n 0 5p
meas tran lr when v(lin)=0.6 rise=1
meas tran lf when v(lin)=0.6 fall=1
meas tran t3r when v(tap3)=0.6 rise=1
meas tran t3f when v(tap3)=0.6 fall=1
meas tran t0f when v(tap0)=0.6 fall=1
meas tran t0r when v(tap0)=0.6 rise=1
meas tran t1r when v(tap1)=0.6 rise=1
meas tran t1f when v(tap1)=0.6 fall=1
meas tran t2f when v(tap2)=0.6 fall=1
meas tran t2r when v(tap2)=0.6 rise=1
meas tran rr when v(refp)=0.6 rise=1
meas tran fr when v(fb)=0.6 rise=1
let ok = 1
if length(t3f) = 0
  let ok = 0
end
let d_rise = (t3r-lr)*1e12
let d_fall = (t3f-lf)*1e12
let d_line = (d_rise+d_fall)/2
let s0 = ((t0f-lr)+(t0r-lf))*0.5e12
let s1 = ((t1r-t0f)+(t1f-t0r))*0.5e12
let s2 = ((t2f-t1r)+(t2r-t1f))*0.5e12
let s3 = ((t3r-t2f)+(t3f-t2r))*0.5e12
let d_pfd = (fr-rr)*1e12
echo "master_line_delay_ps = $&d_line"
echo "master_line_rise_ps = $&d_rise"
echo "master_line_fall_ps = $&d_fall"
echo "master_segment0_ps = $&s0"
echo "master_segment1_ps = $&s1"
echo "master_segment2_ps = $&s2"
echo "master_segment3_ps = $&s3"
echo "master_pfd_input_delay_ps = $&d_pfd"
.endc
.end
