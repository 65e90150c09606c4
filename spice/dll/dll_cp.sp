.subckt dll_cp up up_b dn dn_b start vctrl hold vdd vss
* BIAS REFERENCE
Xrref vdd nb vss rppd w=1u l=139u b=0                        ; 20 uA at tt, tracks rppd
Xnref nb nb vss vss sg13_lv_nmos w=18u l=16u ng=4            ; ref diode, sink unit over 0.89
Xnleg pb nb vss vss sg13_lv_nmos w=18u l=16u ng=4            ; 20 uA into pmos diode
Xpref pb pb vdd vdd sg13_lv_pmos w=25u l=3.2u ng=5           ; source unit diode

* MAIN PUMP, ALWAYS ON
Xpm ps pb vdd vdd sg13_lv_pmos w=25u l=3.2u ng=5             ; source 20 uA, 80 um2 for match
Xnm ns nb vss vss sg13_lv_nmos w=16u l=16u ng=4              ; sink 0.84-0.89 of source, 256 um2
Xcm ns ncor vss vss sg13_lv_nmos w=1.6u l=12.5u ng=1         ; correction 1.7-4.0 uA, 20 um2
Xsu vctrl up_b ps vdd sg13_lv_pmos w=2.5u l=0.13u ng=1       ; up steer to vctrl, 2.5:0.8 nulls reset charge
Xsud dump up ps vdd sg13_lv_pmos w=2.5u l=0.13u ng=1         ; up steer to dump
Xsd vctrl dn ns vss sg13_lv_nmos w=0.8u l=0.13u ng=1         ; dn steer to vctrl
Xsdd dump dn_b ns vss sg13_lv_nmos w=0.8u l=0.13u ng=1       ; dn steer to dump

* REPLICA PUMP, BOTH ON
Xpr rps pb vdd vdd sg13_lv_pmos w=25u l=3.2u ng=5            ; replica source
Xnr rns nb vss vss sg13_lv_nmos w=16u l=16u ng=4             ; replica sink
Xcr rns ncor vss vss sg13_lv_nmos w=1.6u l=12.5u ng=1        ; correction, replica
Xsrp sense vss rps vdd sg13_lv_pmos w=2.5u l=0.13u ng=1      ; on switch, match drop
Xsrn sense vdd rns vss sg13_lv_nmos w=0.8u l=0.13u ng=1      ; on switch, match drop
Xcs sense vctrl cap_cmim w=10u l=10u                         ; 150 fF, carries vctrl ramps to sense

* ERROR AMP, FOLDED CASCODE, COMPLEMENTARY INPUT
Xeta et nb ets vss sg13_lv_nmos w=1u l=16u ng=1              ; tail 1 uA, low gm for phase
Xets ets holdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1        ; tails off while hold
Xe1 f1 sense et vss sg13_lv_nmos w=12u l=4u ng=2             ; pair, 48 um2, offset vs vctrl load
Xe2 f2 vctrl et vss sg13_lv_nmos w=12u l=4u ng=2
Xetp etp pb etps vdd sg13_lv_pmos w=0.9u l=3.2u ng=1         ; tail 0.8 uA
Xetps etps hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xe3 g1 sense etp vdd sg13_lv_pmos w=8u l=4u ng=2             ; pair, 32 um2
Xe4 g2 vctrl etp vdd sg13_lv_pmos w=8u l=4u ng=2
Xt1 f1 pb vdd vdd sg13_lv_pmos w=10u l=10u ng=1              ; fold 2.5 uA, cascode gm
Xt2 f2 pb vdd vdd sg13_lv_pmos w=10u l=10u ng=1
Xtc1 o1 vcp f1 vdd sg13_lv_pmos w=4u l=1u ng=1               ; cascode
Xtc2 ncor vcp f2 vdd sg13_lv_pmos w=4u l=1u ng=1
Xbc1 o1 vcn g1 vss sg13_lv_nmos w=4u l=1u ng=1               ; cascode
Xbc2 ncor vcn g2 vss sg13_lv_nmos w=4u l=1u ng=1
Xeb1 g1 o1 vss vss sg13_lv_nmos w=3u l=20u ng=1              ; wide-swing mirror, offset
Xeb2 g2 o1 vss vss sg13_lv_nmos w=3u l=20u ng=1
Xcc ncor vss cap_cmim w=20u l=20u                            ; dominant pole at the output, 0.6 pF
* CASCODE BIAS
Xvni vcn pb vdd vdd sg13_lv_pmos w=2u l=3.2u ng=1            ; 1.7 uA
Xvn vcn vcn vss vss sg13_lv_nmos w=1u l=20u ng=1             ; vcn near 0.6 V
Xvpi vcp nb vss vss sg13_lv_nmos w=2.6u l=16u ng=1           ; 2.6 uA
Xvp vcp vcp vdd vdd sg13_lv_pmos w=1u l=4u ng=1              ; vcp near vdd-0.8 V

* SENSE RETURN
* sense is tied to vctrl through 25 kohm, so it follows vctrl while the line slews and the loop
* settles on ncor alone. At balance the path carries only the amplifier's offset over 25 kohm.
Xrs sense sr vss rppd w=0.5u l=48u b=0                       ; 25 kohm
Xrtn sr startb vctrl vss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; open while start
Xrtp sr start vctrl vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* PRESET
* While start is high, vctrl sits at the clamp, above the amplifier's input range. The correction
* device of the replica is then diode-connected, so ncor holds near its working current.
Xpsn sense start ncor vss sg13_lv_nmos w=1u l=0.13u ng=1
Xpsp sense startb ncor vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xstp startb start vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xstn startb start vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* HOLD AFTER START
* hold keeps the amplifier's tails off while the line slews from the start voltage, so ncor stays near
* its preset, and dll_master keeps its lock detector cleared. The ramp on tmr follows the pump current,
* so hold ends later at ss, as the slew does.
Xtmc tmr startb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       ; charges tmr while start
Xtmd tmr nb vss vss sg13_lv_nmos w=1u l=16u ng=1             ; 1 uA
Xtmk tmr vss cap_cmim w=22u l=22u                            ; 0.73 pF
Xth1 holdb tmr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xth2 holdb tmr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xth3 hold holdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xth4 hold holdb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* DUMP BUFFER, NMOS HALF
Xbta bt nb vss vss sg13_lv_nmos w=22.5u l=16u ng=4         ; tail 25 uA
Xb1 bl vctrl bt vss sg13_lv_nmos w=4u l=0.5u ng=1
Xb2 dump dump bt vss sg13_lv_nmos w=4u l=0.5u ng=1
Xbl1 bl bl vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
Xbl2 dump bl vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
* DUMP BUFFER, PMOS HALF
Xbtp btp pb vdd vdd sg13_lv_pmos w=31u l=3.2u ng=5           ; tail 25 uA, less above 0.5 V
Xb3 blp vctrl btp vdd sg13_lv_pmos w=8u l=0.5u ng=2
Xb4 dump dump btp vdd sg13_lv_pmos w=8u l=0.5u ng=2
Xbl3 blp blp vss vss sg13_lv_nmos w=2u l=0.5u ng=1
Xbl4 dump blp vss vss sg13_lv_nmos w=2u l=0.5u ng=1
Xcd dump vss cap_cmim w=15u l=15u                            ; holds dump in pulses

* WIRE
Xw1 ps vss cparasitic c=5f
Xw2 ns vss cparasitic c=5f
Xw3 dump vss cparasitic c=5f
.ends dll_cp
