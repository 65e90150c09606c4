.subckt deskew_loads in vctrl vbp vdd vss
* INPUTS
* Each other line's deskew input as in deskew.sp: the 2/1.4 um inverter, its 2 fF wire and the first
* starved cell of each reference chain, whose output carries its wire and the next cell's gates.
Xpi1 c1 in vdd vdd sg13_lv_pmos w=2u l=0.13u
Xni1 c1 in vss vss sg13_lv_nmos w=1.4u l=0.13u
Xwc1 c1 vss cparasitic c=2f
Xp1 c1 p1 vctrl vbp vdd vss dll_cell
Xq1 c1 q1 vctrl vbp vdd vss dll_cell
Cp1 p1 vss 3f
Cq1 q1 vss 3f
Xpi2 c2 in vdd vdd sg13_lv_pmos w=2u l=0.13u
Xni2 c2 in vss vss sg13_lv_nmos w=1.4u l=0.13u
Xwc2 c2 vss cparasitic c=2f
Xp2 c2 p2 vctrl vbp vdd vss dll_cell
Xq2 c2 q2 vctrl vbp vdd vss dll_cell
Cp2 p2 vss 3f
Cq2 q2 vss 3f
Xpi3 c3 in vdd vdd sg13_lv_pmos w=2u l=0.13u
Xni3 c3 in vss vss sg13_lv_nmos w=1.4u l=0.13u
Xwc3 c3 vss cparasitic c=2f
Xp3 c3 p3 vctrl vbp vdd vss dll_cell
Xq3 c3 q3 vctrl vbp vdd vss dll_cell
Cp3 p3 vss 3f
Cq3 q3 vss 3f
Xpi4 c4 in vdd vdd sg13_lv_pmos w=2u l=0.13u
Xni4 c4 in vss vss sg13_lv_nmos w=1.4u l=0.13u
Xwc4 c4 vss cparasitic c=2f
Xp4 c4 p4 vctrl vbp vdd vss dll_cell
Xq4 c4 q4 vctrl vbp vdd vss dll_cell
Cp4 p4 vss 3f
Cq4 q4 vss 3f
Xpi5 c5 in vdd vdd sg13_lv_pmos w=2u l=0.13u
Xni5 c5 in vss vss sg13_lv_nmos w=1.4u l=0.13u
Xwc5 c5 vss cparasitic c=2f
Xp5 c5 p5 vctrl vbp vdd vss dll_cell
Xq5 c5 q5 vctrl vbp vdd vss dll_cell
Cp5 p5 vss 3f
Cq5 q5 vss 3f
Xpi6 c6 in vdd vdd sg13_lv_pmos w=2u l=0.13u
Xni6 c6 in vss vss sg13_lv_nmos w=1.4u l=0.13u
Xwc6 c6 vss cparasitic c=2f
Xp6 c6 p6 vctrl vbp vdd vss dll_cell
Xq6 c6 q6 vctrl vbp vdd vss dll_cell
Cp6 p6 vss 3f
Cq6 q6 vss 3f
Xpi7 c7 in vdd vdd sg13_lv_pmos w=2u l=0.13u
Xni7 c7 in vss vss sg13_lv_nmos w=1.4u l=0.13u
Xwc7 c7 vss cparasitic c=2f
Xp7 c7 p7 vctrl vbp vdd vss dll_cell
Xq7 c7 q7 vctrl vbp vdd vss dll_cell
Cp7 p7 vss 3f
Cq7 q7 vss 3f
Xpi8 c8 in vdd vdd sg13_lv_pmos w=2u l=0.13u
Xni8 c8 in vss vss sg13_lv_nmos w=1.4u l=0.13u
Xwc8 c8 vss cparasitic c=2f
Xp8 c8 p8 vctrl vbp vdd vss dll_cell
Xq8 c8 q8 vctrl vbp vdd vss dll_cell
Cp8 p8 vss 3f
Cq8 q8 vss 3f

* STARVING GATES
* the other 64 a side of each deskew's 66, drain at source as an idle starved cell leaves them
Xsn vss vctrl vss vss sg13_lv_nmos w=1.5u l=0.26u m=512
Xsp vdd vbp vdd vdd sg13_lv_pmos w=3.5u l=0.26u m=512
.ends deskew_loads
