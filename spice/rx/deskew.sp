.subckt deskew in coarse code6 code5 code4 code3 code2 code1 code0 vctrl vbp clk clkb vdd vss
* REFERENCE BUFFER
* as in dll_master: p and q each leave a master segment, so they carry a tap's edge and the cells' rise and
* fall differences pair up as in the slave
Xpr0 c0 in vdd vdd sg13_lv_pmos w=2u l=0.13u
Xnr0 c0 in vss vss sg13_lv_nmos w=1.4u l=0.13u  $ 1.4 evens its rise and fall
Xwc0 c0 vss cparasitic c=2f
Xpsp1 sp1 vbp vdd vdd sg13_lv_pmos w=3.5u l=0.26u
Xpip1 rp1 c0 sp1 vdd sg13_lv_pmos w=1u l=0.13u
Xnip1 rp1 c0 tp1 vss sg13_lv_nmos w=0.5u l=0.13u
Xnsp1 tp1 vctrl vss vss sg13_lv_nmos w=1.5u l=0.26u
Xwp1 rp1 vss cparasitic c=1f
Xpsp2 sp2 vbp vdd vdd sg13_lv_pmos w=3.5u l=0.26u
Xpip2 rp2 rp1 sp2 vdd sg13_lv_pmos w=1u l=0.13u
Xnip2 rp2 rp1 tp2 vss sg13_lv_nmos w=0.5u l=0.13u
Xnsp2 tp2 vctrl vss vss sg13_lv_nmos w=1.5u l=0.26u
Xwp2 rp2 vss cparasitic c=1f
Xpsq1 sq1 vbp vdd vdd sg13_lv_pmos w=3.5u l=0.26u
Xpiq1 rq1 c0 sq1 vdd sg13_lv_pmos w=1u l=0.13u
Xniq1 rq1 c0 tq1 vss sg13_lv_nmos w=0.5u l=0.13u
Xnsq1 tq1 vctrl vss vss sg13_lv_nmos w=1.5u l=0.26u
Xwq1 rq1 vss cparasitic c=1f
Xpsq2 sq2 vbp vdd vdd sg13_lv_pmos w=3.5u l=0.26u
Xpiq2 rq2 rq1 sq2 vdd sg13_lv_pmos w=1u l=0.13u
Xniq2 rq2 rq1 tq2 vss sg13_lv_nmos w=0.5u l=0.13u
Xnsq2 tq2 vctrl vss vss sg13_lv_nmos w=1.5u l=0.26u
Xwq2 rq2 vss cparasitic c=1f

* TAPS
Xpp p rp2 vdd vdd sg13_lv_pmos w=2u l=0.13u
Xnp p rp2 vss vss sg13_lv_nmos w=1u l=0.13u
Xwp p vss cparasitic c=2f
Xpq q rq2 vdd vdd sg13_lv_pmos w=2u l=0.13u
Xnq q rq2 vss vss sg13_lv_nmos w=1u l=0.13u
Xwq q vss cparasitic c=2f

* COARSE SEGMENT
* the drawn master segment (dll_slave_line), T/4 tap to tap at lock
Xseg p s vctrl vbp vdd vss dll_slave_line
Xwgs s vss cparasitic c=2f

* COARSE SELECT
Xpcs coarseb coarse vdd vdd sg13_lv_pmos w=1u l=0.13u
Xncs coarseb coarse vss vss sg13_lv_nmos w=0.5u l=0.13u

* MUX
* transmission gates, so both edges pass alike; the selected tap carries B1 as well, which adds the same
* delay to s and to q and so leaves the step at T/4
Xpms m coarseb s vdd sg13_lv_pmos w=2u l=0.13u
Xnms m coarse s vss sg13_lv_nmos w=1u l=0.13u
Xpmq m coarse q vdd sg13_lv_pmos w=2u l=0.13u
Xnmq m coarseb q vss sg13_lv_nmos w=1u l=0.13u
Xpb f0 m vdd vdd sg13_lv_pmos w=3u l=0.13u  $ drives fine cell A's 6/3 um switches
Xnb f0 m vss vss sg13_lv_nmos w=1.75u l=0.13u  $ 1.75 evens its rise and fall

* FINE CELL A
* Starving devices are ten replica copies. The 6/3 um switches keep the starving devices, not the switches,
* in charge of the current at ss, so the range follows the DLL (doc/notes/deskew-fine-tracking.md).
* cmim units of 1.14 um square, each with its own 0.15 um bottom-plate switch
Xpsa spa vbp vdd vdd sg13_lv_pmos w=3.5u l=0.26u m=10
Xpia la f0 spa vdd sg13_lv_pmos w=6u l=0.13u ng=2
Xnia la f0 sna vss sg13_lv_nmos w=3u l=0.13u
Xnsa sna vctrl vss vss sg13_lv_nmos w=1.5u l=0.26u m=10
Xca0 la ba0 cap_cmim w=1.14u l=1.14u m=1
Xsa0 ba0 code0 vss vss sg13_lv_nmos w=0.15u l=0.13u m=1
Xca1 la ba1 cap_cmim w=1.14u l=1.14u m=1
Xsa1 ba1 code1 vss vss sg13_lv_nmos w=0.15u l=0.13u m=1
Xca2 la ba2 cap_cmim w=1.14u l=1.14u m=1
Xsa2 ba2 code2 vss vss sg13_lv_nmos w=0.15u l=0.13u m=1
Xca3 la ba3 cap_cmim w=1.14u l=1.14u m=2
Xsa3 ba3 code3 vss vss sg13_lv_nmos w=0.15u l=0.13u m=2
Xca4 la ba4 cap_cmim w=1.14u l=1.14u m=3
Xsa4 ba4 code4 vss vss sg13_lv_nmos w=0.15u l=0.13u m=3
Xca5 la ba5 cap_cmim w=1.14u l=1.14u m=6
Xsa5 ba5 code5 vss vss sg13_lv_nmos w=0.15u l=0.13u m=6
Xca6 la ba6 cap_cmim w=1.14u l=1.14u m=12
Xsa6 ba6 code6 vss vss sg13_lv_nmos w=0.15u l=0.13u m=12

* FINE CELL B
Xpsb spb vbp vdd vdd sg13_lv_pmos w=3.5u l=0.26u m=10
Xpib lb la spb vdd sg13_lv_pmos w=6u l=0.13u ng=2
Xnib lb la snb vss sg13_lv_nmos w=3u l=0.13u
Xnsb snb vctrl vss vss sg13_lv_nmos w=1.5u l=0.26u m=10
Xcb1 lb bb1 cap_cmim w=1.14u l=1.14u m=1
Xsb1 bb1 code1 vss vss sg13_lv_nmos w=0.15u l=0.13u m=1
Xcb2 lb bb2 cap_cmim w=1.14u l=1.14u m=1
Xsb2 bb2 code2 vss vss sg13_lv_nmos w=0.15u l=0.13u m=1
Xcb3 lb bb3 cap_cmim w=1.14u l=1.14u m=2
Xsb3 bb3 code3 vss vss sg13_lv_nmos w=0.15u l=0.13u m=2
Xcb4 lb bb4 cap_cmim w=1.14u l=1.14u m=3
Xsb4 bb4 code4 vss vss sg13_lv_nmos w=0.15u l=0.13u m=3
Xcb5 lb bb5 cap_cmim w=1.14u l=1.14u m=6
Xsb5 bb5 code5 vss vss sg13_lv_nmos w=0.15u l=0.13u m=6
Xcb6 lb bb6 cap_cmim w=1.14u l=1.14u m=12
Xsb6 bb6 code6 vss vss sg13_lv_nmos w=0.15u l=0.13u m=12

* FINE CELL C
Xpsc spc vbp vdd vdd sg13_lv_pmos w=3.5u l=0.26u m=10
Xpic lc lb spc vdd sg13_lv_pmos w=6u l=0.13u ng=2
Xnic lc lb snc vss sg13_lv_nmos w=3u l=0.13u
Xnsc snc vctrl vss vss sg13_lv_nmos w=1.5u l=0.26u m=10
Xcc2 lc bc2 cap_cmim w=1.14u l=1.14u m=1
Xsc2 bc2 code2 vss vss sg13_lv_nmos w=0.15u l=0.13u m=1
Xcc3 lc bc3 cap_cmim w=1.14u l=1.14u m=1
Xsc3 bc3 code3 vss vss sg13_lv_nmos w=0.15u l=0.13u m=1
Xcc4 lc bc4 cap_cmim w=1.14u l=1.14u m=3
Xsc4 bc4 code4 vss vss sg13_lv_nmos w=0.15u l=0.13u m=3
Xcc5 lc bc5 cap_cmim w=1.14u l=1.14u m=6
Xsc5 bc5 code5 vss vss sg13_lv_nmos w=0.15u l=0.13u m=6
Xcc6 lc bc6 cap_cmim w=1.14u l=1.14u m=12
Xsc6 bc6 code6 vss vss sg13_lv_nmos w=0.15u l=0.13u m=12

* FINE CELL D
Xpsd spd vbp vdd vdd sg13_lv_pmos w=3.5u l=0.26u m=10
Xpid ld lc spd vdd sg13_lv_pmos w=6u l=0.13u ng=2
Xnid ld lc snd vss sg13_lv_nmos w=3u l=0.13u
Xnsd snd vctrl vss vss sg13_lv_nmos w=1.5u l=0.26u m=10
Xcd2 ld bd2 cap_cmim w=1.14u l=1.14u m=1
Xsd2 bd2 code2 vss vss sg13_lv_nmos w=0.15u l=0.13u m=1
Xcd3 ld bd3 cap_cmim w=1.14u l=1.14u m=1
Xsd3 bd3 code3 vss vss sg13_lv_nmos w=0.15u l=0.13u m=1
Xcd4 ld bd4 cap_cmim w=1.14u l=1.14u m=3
Xsd4 bd4 code4 vss vss sg13_lv_nmos w=0.15u l=0.13u m=3
Xcd5 ld bd5 cap_cmim w=1.14u l=1.14u m=6
Xsd5 bd5 code5 vss vss sg13_lv_nmos w=0.15u l=0.13u m=6
Xcd6 ld bd6 cap_cmim w=1.14u l=1.14u m=12
Xsd6 bd6 code6 vss vss sg13_lv_nmos w=0.15u l=0.13u m=12

* FINE CELL E
Xpse spe vbp vdd vdd sg13_lv_pmos w=3.5u l=0.26u m=10
Xpie le ld spe vdd sg13_lv_pmos w=6u l=0.13u ng=2
Xnie le ld sne vss sg13_lv_nmos w=3u l=0.13u
Xnse sne vctrl vss vss sg13_lv_nmos w=1.5u l=0.26u m=10
Xce3 le be3 cap_cmim w=1.14u l=1.14u m=1
Xse3 be3 code3 vss vss sg13_lv_nmos w=0.15u l=0.13u m=1
Xce4 le be4 cap_cmim w=1.14u l=1.14u m=2
Xse4 be4 code4 vss vss sg13_lv_nmos w=0.15u l=0.13u m=2
Xce5 le be5 cap_cmim w=1.14u l=1.14u m=4
Xse5 be5 code5 vss vss sg13_lv_nmos w=0.15u l=0.13u m=4
Xce6 le be6 cap_cmim w=1.14u l=1.14u m=8
Xse6 be6 code6 vss vss sg13_lv_nmos w=0.15u l=0.13u m=8

* FINE CELL F
Xpsf spf vbp vdd vdd sg13_lv_pmos w=3.5u l=0.26u m=10
Xpif lf le spf vdd sg13_lv_pmos w=6u l=0.13u ng=2
Xnif lf le snf vss sg13_lv_nmos w=3u l=0.13u
Xnsf snf vctrl vss vss sg13_lv_nmos w=1.5u l=0.26u m=10
Xcf3 lf bf3 cap_cmim w=1.14u l=1.14u m=1
Xsf3 bf3 code3 vss vss sg13_lv_nmos w=0.15u l=0.13u m=1
Xcf4 lf bf4 cap_cmim w=1.14u l=1.14u m=2
Xsf4 bf4 code4 vss vss sg13_lv_nmos w=0.15u l=0.13u m=2
Xcf5 lf bf5 cap_cmim w=1.14u l=1.14u m=4
Xsf5 bf5 code5 vss vss sg13_lv_nmos w=0.15u l=0.13u m=4
Xcf6 lf bf6 cap_cmim w=1.14u l=1.14u m=8
Xsf6 bf6 code6 vss vss sg13_lv_nmos w=0.15u l=0.13u m=8

* RESTORE
* sized for the 4/2 um split
Xpr rb lf vdd vdd sg13_lv_pmos w=3u l=0.13u
Xnr rb lf vss vss sg13_lv_nmos w=1.5u l=0.13u

* SPLIT
* the TG matches the inverter of the other phase, the weak cross-coupled pair aligns both crossings
Xp1 n1 rb vdd vdd sg13_lv_pmos w=4u l=0.13u
Xn1 n1 rb vss vss sg13_lv_nmos w=2u l=0.13u
Xpt n2 vss rb vdd sg13_lv_pmos w=4u l=0.13u
Xnt n2 vdd rb vss sg13_lv_nmos w=2u l=0.13u
Xpx1 n2 n1 vdd vdd sg13_lv_pmos w=1u l=0.13u
Xnx1 n2 n1 vss vss sg13_lv_nmos w=0.5u l=0.13u
Xpx2 n1 n2 vdd vdd sg13_lv_pmos w=1u l=0.13u
Xnx2 n1 n2 vss vss sg13_lv_nmos w=0.5u l=0.13u

* SLICER CLOCK DRIVERS
* The coarse segment inverts, so the phases swap with coarse and clk keeps rising on a rising input edge.
Xpclki0 clkp0 n1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
Xpclko0 clk coarse clkp0 vdd sg13_lv_pmos w=12u l=0.13u ng=3
Xnclko0 clk coarseb clkn0 vss sg13_lv_nmos w=6u l=0.13u ng=2
Xnclki0 clkn0 n1 vss vss sg13_lv_nmos w=3u l=0.13u
Xpclki1 clkp1 n2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
Xpclko1 clk coarseb clkp1 vdd sg13_lv_pmos w=12u l=0.13u ng=3
Xnclko1 clk coarse clkn1 vss sg13_lv_nmos w=6u l=0.13u ng=2
Xnclki1 clkn1 n2 vss vss sg13_lv_nmos w=3u l=0.13u
Xpclkbi0 clkbp0 n2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
Xpclkbo0 clkb coarse clkbp0 vdd sg13_lv_pmos w=12u l=0.13u ng=3
Xnclkbo0 clkb coarseb clkbn0 vss sg13_lv_nmos w=6u l=0.13u ng=2
Xnclkbi0 clkbn0 n2 vss vss sg13_lv_nmos w=3u l=0.13u
Xpclkbi1 clkbp1 n1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
Xpclkbo1 clkb coarseb clkbp1 vdd sg13_lv_pmos w=12u l=0.13u ng=3
Xnclkbo1 clkb coarse clkbn1 vss sg13_lv_nmos w=6u l=0.13u ng=2
Xnclkbi1 clkbn1 n1 vss vss sg13_lv_nmos w=3u l=0.13u
.ends deskew
