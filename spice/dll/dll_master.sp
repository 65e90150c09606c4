.subckt dll_master ck800 start arm vctrl vbp lock vdd vss

* REFERENCE BUFFER
* Each segment inverter is driven by a cell, as inside the line, so the line
* input and the reference path see the edges of a tap.
Xp1 c1 ck800 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xn1 c1 ck800 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xcs1 c1 c2a vctrl vbp vdd vss dll_cell
Xcs2 c1 c2b vctrl vbp vdd vss dll_cell
Xwa c2a vss cparasitic c=1f                             ; cell output wire
Xwb c2b vss cparasitic c=1f
Xp2 lin c2a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1     ; segment inverter
Xn2 lin c2a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xw2 lin vss cparasitic c=2f
Xp3 rin c2b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1     ; segment inverter
Xn3 rin c2b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* rin is loaded 0.75 fF below lin to trim the reference path. With equal loads the
* line ran 4.6 ps long at tt (4.2 ss, 14 ff) with the PFD inputs centred, and each
* fF on rin moves that by about 6 ps (held vctrl, extracted lines).
Xw3 rin vss cparasitic c=1.25f

* REFERENCE PATH
* The drawn segment, as the line's output stage, so the PFD compares tap3 with lin. A schematic copy
* here was 57 ps slower than the extracted stage at lock (doc/notes/dll-lines-extracted.md).
Xref rin refp vctrl vbp vdd vss dll_slave_line

* LINE AND BIAS
Xline lin fb tap3 tap2 tap1 tap0 vctrl vbp vdd vss dll_master_line
Xbias vctrl vbp vdd vss dll_bias m=5                    ; vbp pole near 4 ns under nine deskews
Xcbp vbp vdd cap_cmim w=18u l=18u                       ; 0.49 pF, cell kickback

* START AND ARM
Xps startb start vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xns startb start vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* armx = arm or start or hold, clears lock. hold keeps the lock count from starting until the pump's
* correction is let go after the slew from the start voltage.
Xpo0 ao0 hold vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
Xpo1 ao1 start ao0 vdd sg13_lv_pmos w=3u l=0.13u ng=1
Xpo2 armxb arm ao1 vdd sg13_lv_pmos w=3u l=0.13u ng=1
Xno0 armxb hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xno1 armxb start vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xno2 armxb arm vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xpo3 armx armxb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xno3 armx armxb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* PFD, PUMP AND LOOP FILTER
Xpfd refp fb start arm up up_b dn dn_b vdd vss dll_pfd
Xcp up up_b dn dn_b start vctrl hold vdd vss dll_cp
Xcf vctrl vss cap_cmim w=44u l=50u                      ; 3.3 pF, gain per cycle below 0.1 at ff

* START CLAMP
* 6/7 of vdd: line 0.74 T at ss, 0.37 T at ff. The divider draws 60 uA only while start is high.
Xh dtop startb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
Xr1 dtop vdiv vss rppd w=0.5u l=5u b=0
Xr2 vdiv d2 vss rppd w=0.5u l=5u b=0
Xr3 d2 d3 vss rppd w=0.5u l=5u b=0
Xr4 d3 d4 vss rppd w=0.5u l=5u b=0
Xr5 d4 d5 vss rppd w=0.5u l=5u b=0
Xr6 d5 d6 vss rppd w=0.5u l=5u b=0
Xr7 d6 vss vss rppd w=0.5u l=5u b=0
Xtn vctrl start vdiv vss sg13_lv_nmos w=1u l=0.13u ng=1
Xtp vctrl startb vdiv vdd sg13_lv_pmos w=4u l=0.13u ng=1

* LOCK DETECTOR
Xld refp fb armx lock vdd vss dll_lockdet
.ends dll_master
