.subckt dll_cell in out vctrl vbp vdd vss
* STARVED INVERTER
Xps sp vbp vdd vdd sg13_lv_pmos w=3.5u l=0.26u ng=1   ; pmos starve, 3.5:3 to replica evens rise and fall
Xpi out in sp vdd sg13_lv_pmos w=1u l=0.13u ng=1      ; switch
Xni out in sn vss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; switch
Xns sn vctrl vss vss sg13_lv_nmos w=1.5u l=0.26u ng=1   ; nmos starve, long for rout
.ends dll_cell
