.subckt dll_master_line in out tap3 tap2 tap1 tap0 vctrl vbp vdd vss
* SEGMENT 0
Xc0a in n0a vctrl vbp vdd vss dll_cell
Xc0b n0a n0b vctrl vbp vdd vss dll_cell
Xp0 tap0 n0b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1    ; segment inverter
Xn0 tap0 n0b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xw0 tap0 vss cparasitic c=2f

* SEGMENT 1
Xc1a tap0 n1a vctrl vbp vdd vss dll_cell
Xc1b n1a n1b vctrl vbp vdd vss dll_cell
Xp1 tap1 n1b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xn1 tap1 n1b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xw1 tap1 vss cparasitic c=2f

* SEGMENT 2
Xc2a tap1 n2a vctrl vbp vdd vss dll_cell
Xc2b n2a n2b vctrl vbp vdd vss dll_cell
Xp2 tap2 n2b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xn2 tap2 n2b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xw2 tap2 vss cparasitic c=2f

* SEGMENT 3
Xc3a tap2 n3a vctrl vbp vdd vss dll_cell
Xc3b n3a n3b vctrl vbp vdd vss dll_cell
Xp3 tap3 n3b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xn3 tap3 n3b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xw3 tap3 vss cparasitic c=2f

* OUTPUT STAGE
* One cell and a segment inverter load tap3 exactly as a next segment would.
* dll_master puts the same stage in its reference path, so the loop locks in to tap3.
Xco tap3 no vctrl vbp vdd vss dll_cell
Xpo out no vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xno out no vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends dll_master_line
