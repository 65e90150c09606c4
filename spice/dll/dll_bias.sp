.subckt dll_bias vctrl vbp vdd vss
* REPLICA LEG
Xpd vbp vbp vdd vdd sg13_lv_pmos w=3u l=0.26u ng=1    ; as cell pmos starve
Xni vbp vdd sn vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; switch replica, on
Xns sn vctrl vss vss sg13_lv_nmos w=1.5u l=0.26u ng=1   ; as cell nmos starve
.ends dll_bias
