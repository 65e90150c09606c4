.subckt dll_slave_line in out vctrl vbp vdd vss
* Drawn in layout/dll_lines.py: no wire estimates here, the extracted layout carries the wiring.
* SEGMENT
Xca in na vctrl vbp vdd vss dll_cell
Xcb na nb vctrl vbp vdd vss dll_cell
Xp out nb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1     ; segment inverter
Xn out nb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends dll_slave_line
