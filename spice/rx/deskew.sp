.subckt deskew in code6 code5 code4 code3 code2 code1 code0 vctrl vbp clk clkb vdd vss
* STARVED CELL A
* starving devices are copies of dll_cell's, 3.5:3 on the PMOS side to even rise and fall
Xpsa spa vbp vdd vdd sg13_lv_pmos w=3.5u l=0.26u m=14
Xpia la in spa vdd sg13_lv_pmos w=4u l=0.13u
Xnia la in sna vss sg13_lv_nmos w=2u l=0.13u
Xnsa sna vctrl vss vss sg13_lv_nmos w=1.5u l=0.26u m=14

* LOADS A
* one 0.15u bottom-plate switch per cmim unit, so a unit's off load is about 7 % of its on load
* every unit is the same 1.14 um square, repeated by m, so perimeter scales with weight too
* the last pair (E, F) takes exactly an eighth of bits 3 to 6, so the restore sees a slope that follows the code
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

* STARVED CELL B
Xpsb spb vbp vdd vdd sg13_lv_pmos w=3.5u l=0.26u m=14
Xpib lb la spb vdd sg13_lv_pmos w=4u l=0.13u
Xnib lb la snb vss sg13_lv_nmos w=2u l=0.13u
Xnsb snb vctrl vss vss sg13_lv_nmos w=1.5u l=0.26u m=14

* LOADS B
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

* STARVED CELL C
Xpsc spc vbp vdd vdd sg13_lv_pmos w=3.5u l=0.26u m=14
Xpic lc lb spc vdd sg13_lv_pmos w=4u l=0.13u
Xnic lc lb snc vss sg13_lv_nmos w=2u l=0.13u
Xnsc snc vctrl vss vss sg13_lv_nmos w=1.5u l=0.26u m=14

* LOADS C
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

* STARVED CELL D
Xpsd spd vbp vdd vdd sg13_lv_pmos w=3.5u l=0.26u m=14
Xpid ld lc spd vdd sg13_lv_pmos w=4u l=0.13u
Xnid ld lc snd vss sg13_lv_nmos w=2u l=0.13u
Xnsd snd vctrl vss vss sg13_lv_nmos w=1.5u l=0.26u m=14

* LOADS D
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

* STARVED CELL E
Xpse spe vbp vdd vdd sg13_lv_pmos w=3.5u l=0.26u m=14
Xpie le ld spe vdd sg13_lv_pmos w=4u l=0.13u
Xnie le ld sne vss sg13_lv_nmos w=2u l=0.13u
Xnse sne vctrl vss vss sg13_lv_nmos w=1.5u l=0.26u m=14

* LOADS E
Xce3 le be3 cap_cmim w=1.14u l=1.14u m=1
Xse3 be3 code3 vss vss sg13_lv_nmos w=0.15u l=0.13u m=1
Xce4 le be4 cap_cmim w=1.14u l=1.14u m=2
Xse4 be4 code4 vss vss sg13_lv_nmos w=0.15u l=0.13u m=2
Xce5 le be5 cap_cmim w=1.14u l=1.14u m=4
Xse5 be5 code5 vss vss sg13_lv_nmos w=0.15u l=0.13u m=4
Xce6 le be6 cap_cmim w=1.14u l=1.14u m=8
Xse6 be6 code6 vss vss sg13_lv_nmos w=0.15u l=0.13u m=8

* STARVED CELL F
Xpsf spf vbp vdd vdd sg13_lv_pmos w=3.5u l=0.26u m=14
Xpif lf le spf vdd sg13_lv_pmos w=4u l=0.13u
Xnif lf le snf vss sg13_lv_nmos w=2u l=0.13u
Xnsf snf vctrl vss vss sg13_lv_nmos w=1.5u l=0.26u m=14

* LOADS F
Xcf3 lf bf3 cap_cmim w=1.14u l=1.14u m=1
Xsf3 bf3 code3 vss vss sg13_lv_nmos w=0.15u l=0.13u m=1
Xcf4 lf bf4 cap_cmim w=1.14u l=1.14u m=2
Xsf4 bf4 code4 vss vss sg13_lv_nmos w=0.15u l=0.13u m=2
Xcf5 lf bf5 cap_cmim w=1.14u l=1.14u m=4
Xsf5 bf5 code5 vss vss sg13_lv_nmos w=0.15u l=0.13u m=4
Xcf6 lf bf6 cap_cmim w=1.14u l=1.14u m=8
Xsf6 bf6 code6 vss vss sg13_lv_nmos w=0.15u l=0.13u m=8

* RESTORE
Xpr rb lf vdd vdd sg13_lv_pmos w=2u l=0.13u
Xnr rb lf vss vss sg13_lv_nmos w=1u l=0.13u

* SPLIT
* the TG matches the inverter of the other phase, the weak cross-coupled pair aligns both crossings
Xp1 n1 rb vdd vdd sg13_lv_pmos w=2u l=0.13u
Xn1 n1 rb vss vss sg13_lv_nmos w=1u l=0.13u
Xpt n2 vss rb vdd sg13_lv_pmos w=2u l=0.13u
Xnt n2 vdd rb vss sg13_lv_nmos w=1u l=0.13u
Xpx1 n2 n1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
Xnx1 n2 n1 vss vss sg13_lv_nmos w=0.25u l=0.13u
Xpx2 n1 n2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
Xnx2 n1 n2 vss vss sg13_lv_nmos w=0.25u l=0.13u

* SLICER CLOCK BUFFERS
Xpc clk n2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
Xnc clk n2 vss vss sg13_lv_nmos w=3u l=0.13u
Xpcb clkb n1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
Xncb clkb n1 vss vss sg13_lv_nmos w=3u l=0.13u
.ends deskew
