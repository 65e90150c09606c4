.subckt clk_fanout in out vdd vss
* SLAVE LINE LOAD MATCH
* same gates as a dll_cell input, so the slave's last segment sees the master's load
Xp1 n1 in vdd vdd sg13_lv_pmos w=1u l=0.13u
Xn1 n1 in vss vss sg13_lv_nmos w=0.5u l=0.13u

* TAPER
Xp2 n2 n1 vdd vdd sg13_lv_pmos w=3u l=0.13u
Xn2 n2 n1 vss vss sg13_lv_nmos w=1.5u l=0.13u

* DRIVER
* nine deskew inputs, one live and eight loads, plus the clock wire across the byte
Xp3 out n2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3
Xn3 out n2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2  $ 8 evens rise and fall
Xw out vss cparasitic c=20f
.ends clk_fanout
