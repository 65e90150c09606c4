.subckt dll_master_line in out tap3 tap2 tap1 tap0 vctrl vbp vdd vss
* Drawn in layout/dll_lines.py: no wire estimates here, the extracted layout carries the wiring.
* SEGMENT 0
Xc0a in n0a vctrl vbp vdd vss dll_cell
Xc0b n0a n0b vctrl vbp vdd vss dll_cell
Xp0 tap0 n0b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1    ; segment inverter
Xn0 tap0 n0b vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* SEGMENT 1
Xc1a tap0 n1a vctrl vbp vdd vss dll_cell
Xc1b n1a n1b vctrl vbp vdd vss dll_cell
Xp1 tap1 n1b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xn1 tap1 n1b vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* SEGMENT 2
Xc2a tap1 n2a vctrl vbp vdd vss dll_cell
Xc2b n2a n2b vctrl vbp vdd vss dll_cell
Xp2 tap2 n2b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xn2 tap2 n2b vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* SEGMENT 3
Xc3a tap2 n3a vctrl vbp vdd vss dll_cell
Xc3b n3a n3b vctrl vbp vdd vss dll_cell
Xp3 tap3 n3b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xn3 tap3 n3b vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* OUTPUT STAGE
* A fifth segment loads tap3 exactly as a next segment would. dll_master's reference path is the
* same drawn segment (dll_slave_line), so the loop locks in to tap3.
Xcoa tap3 noa vctrl vbp vdd vss dll_cell
Xcob noa nob vctrl vbp vdd vss dll_cell
Xpo out nob vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xno out nob vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends dll_master_line
