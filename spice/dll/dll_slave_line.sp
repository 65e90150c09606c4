.subckt dll_slave_line in out vctrl vbp vdd vss
* SEGMENT
Xca in na vctrl vbp vdd vss dll_cell
Xcb na nb vctrl vbp vdd vss dll_cell
Xp out nb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1     ; segment inverter
Xn out nb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xw out vss cparasitic c=2f                           ; as master segment output
.ends dll_slave_line
