.subckt vref_dac code6 code5 code4 code3 code2 code1 code0 vref vdd vss

* CODE COMPLEMENTS
Xi6 code6 c6b vdd vss vref_dac_inv
Xi5 code5 c5b vdd vss vref_dac_inv
Xi4 code4 c4b vdd vss vref_dac_inv
Xi3 code3 c3b vdd vss vref_dac_inv
Xi2 code2 c2b vdd vss vref_dac_inv
Xi1 code1 c1b vdd vss vref_dac_inv
Xi0 code0 c0b vdd vss vref_dac_inv

* ROW PREDECODE, code6:5 and code4:3
Xpa0 code6 code5 pa0 vdd vss vref_dac_nor2
Xpa1 code6 c5b pa1 vdd vss vref_dac_nor2
Xpa2 c6b code5 pa2 vdd vss vref_dac_nor2
Xpa3 c6b c5b pa3 vdd vss vref_dac_nor2
Xpb0 code4 code3 pb0 vdd vss vref_dac_nor2
Xpb1 code4 c3b pb1 vdd vss vref_dac_nor2
Xpb2 c4b code3 pb2 vdd vss vref_dac_nor2
Xpb3 c4b c3b pb3 vdd vss vref_dac_nor2

* ROW SELECTS, row = code6:3
* rows 0 to 6 need row and row_b; rows 7 to 15 switch with PMOS alone and
* take only row_b from a NAND2
Xs0 pa0 pb0 r0 r0b vdd vss vref_dac_and2
Xs1 pa0 pb1 r1 r1b vdd vss vref_dac_and2
Xs2 pa0 pb2 r2 r2b vdd vss vref_dac_and2
Xs3 pa0 pb3 r3 r3b vdd vss vref_dac_and2
Xs4 pa1 pb0 r4 r4b vdd vss vref_dac_and2
Xs5 pa1 pb1 r5 r5b vdd vss vref_dac_and2
Xs6 pa1 pb2 r6 r6b vdd vss vref_dac_and2
Xs7 pa1 pb3 r7b vdd vss vref_dac_nand2
Xs8 pa2 pb0 r8b vdd vss vref_dac_nand2
Xs9 pa2 pb1 r9b vdd vss vref_dac_nand2
Xs10 pa2 pb2 r10b vdd vss vref_dac_nand2
Xs11 pa2 pb3 r11b vdd vss vref_dac_nand2
Xs12 pa3 pb0 r12b vdd vss vref_dac_nand2
Xs13 pa3 pb1 r13b vdd vss vref_dac_nand2
Xs14 pa3 pb2 r14b vdd vss vref_dac_nand2
Xs15 pa3 pb3 r15b vdd vss vref_dac_nand2

* COLUMN SELECTS
* folded string: odd rows run backwards, column = code2:0 xor code3, so a
* one-code step never moves the column bus by more than one tap
Xe2 code2 c2b code3 c3b e2 vdd vss vref_dac_mux2
Xe2b c2b code2 code3 c3b e2b vdd vss vref_dac_mux2
Xe1 code1 c1b code3 c3b e1 vdd vss vref_dac_mux2
Xe1b c1b code1 code3 c3b e1b vdd vss vref_dac_mux2
Xe0 code0 c0b code3 c3b e0 vdd vss vref_dac_mux2
Xe0b c0b code0 code3 c3b e0b vdd vss vref_dac_mux2
Xpc0 e1 e0 pc0 vdd vss vref_dac_nor2
Xpc1 e1 e0b pc1 vdd vss vref_dac_nor2
Xpc2 e1b e0 pc2 vdd vss vref_dac_nor2
Xpc3 e1b e0b pc3 vdd vss vref_dac_nor2
Xk0 e2b pc0 k0 k0b vdd vss vref_dac_and2
Xk1 e2b pc1 k1 k1b vdd vss vref_dac_and2
Xk2 e2b pc2 k2 k2b vdd vss vref_dac_and2
Xk3 e2b pc3 k3 k3b vdd vss vref_dac_and2
Xk4 e2 pc0 k4 k4b vdd vss vref_dac_and2
Xk5 e2 pc1 k5 k5b vdd vss vref_dac_and2
Xk6 e2 pc2 k6 k6b vdd vss vref_dac_and2
Xk7 e2 pc3 k7 k7b vdd vss vref_dac_and2

* STRING
* vref = vdd * (57 + code) / 184: 57 units below tap 0, 127 between taps, and
* tap 127 is vdd itself, because the read eye's top lies about 14 mV below vdd
* bottom: eight rppd strips of 7.125 units, 1 um long and 1/7.125 of the unit's
* width, so every part of the string has the same share of head resistance
* and the ratio holds at every corner
Xrb0 vss nb1 vss rppd w=0.5984u l=1u b=0
Xrb1 nb1 nb2 vss rppd w=0.5984u l=1u b=0
Xrb2 nb2 nb3 vss rppd w=0.5984u l=1u b=0
Xrb3 nb3 nb4 vss rppd w=0.5984u l=1u b=0
Xrb4 nb4 nb5 vss rppd w=0.5984u l=1u b=0
Xrb5 nb5 nb6 vss rppd w=0.5984u l=1u b=0
Xrb6 nb6 nb7 vss rppd w=0.5984u l=1u b=0
Xrb7 nb7 n0 vss rppd w=0.5984u l=1u b=0
* rows of eight taps, odd rows run backwards (folded string); the switch kind
* follows the tap voltage at ss: NMOS below 0.45 V, both from 0.45 to 0.70 V,
* PMOS above, widest near mid supply (k um NMOS, 2k um PMOS)
Xw0 n0 n8 col7 col6 col5 col4 col3 col2 col1 col0 r0 vdd vss vref_dac_rown k=4
Xw1 n8 n16 col0 col1 col2 col3 col4 col5 col6 col7 r1 vdd vss vref_dac_rown k=5
Xw2 n16 n24 col7 col6 col5 col4 col3 col2 col1 col0 r2 r2b vdd vss vref_dac_row k=7
Xw3 n24 n32 col0 col1 col2 col3 col4 col5 col6 col7 r3 r3b vdd vss vref_dac_row k=10
Xw4 n32 n40 col7 col6 col5 col4 col3 col2 col1 col0 r4 r4b vdd vss vref_dac_row k=10
Xw5 n40 n48 col0 col1 col2 col3 col4 col5 col6 col7 r5 r5b vdd vss vref_dac_row k=10
Xw6 n48 n56 col7 col6 col5 col4 col3 col2 col1 col0 r6 r6b vdd vss vref_dac_row k=10
Xw7 n56 n64 col0 col1 col2 col3 col4 col5 col6 col7 r7b vdd vss vref_dac_rowp k=8
Xw8 n64 n72 col7 col6 col5 col4 col3 col2 col1 col0 r8b vdd vss vref_dac_rowp k=6
Xw9 n72 n80 col0 col1 col2 col3 col4 col5 col6 col7 r9b vdd vss vref_dac_rowp k=4
Xw10 n80 n88 col7 col6 col5 col4 col3 col2 col1 col0 r10b vdd vss vref_dac_rowp k=4
Xw11 n88 n96 col0 col1 col2 col3 col4 col5 col6 col7 r11b vdd vss vref_dac_rowp k=3
Xw12 n96 n104 col7 col6 col5 col4 col3 col2 col1 col0 r12b vdd vss vref_dac_rowp k=3
Xw13 n104 n112 col0 col1 col2 col3 col4 col5 col6 col7 r13b vdd vss vref_dac_rowp k=3
Xw14 n112 n120 col7 col6 col5 col4 col3 col2 col1 col0 r14b vdd vss vref_dac_rowp k=3
* last row: seven units, its eighth tap is vdd
Xw15 n120 vdd col0 col1 col2 col3 col4 col5 col6 col7 r15b vdd vss vref_dac_rowt k=3

* COLUMN SWITCHES
Xt0 col0 vref k0 k0b vdd vss vref_dac_tgc
Xt1 col1 vref k1 k1b vdd vss vref_dac_tgc
Xt2 col2 vref k2 k2b vdd vss vref_dac_tgc
Xt3 col3 vref k3 k3b vdd vss vref_dac_tgc
Xt4 col4 vref k4 k4b vdd vss vref_dac_tgc
Xt5 col5 vref k5 k5b vdd vss vref_dac_tgc
Xt6 col6 vref k6 k6b vdd vss vref_dac_tgc
Xt7 col7 vref k7 k7b vdd vss vref_dac_tgc
* column bus wiring, 16 taps each
Xwc0 col0 vss cparasitic c=5f
Xwc1 col1 vss cparasitic c=5f
Xwc2 col2 vss cparasitic c=5f
Xwc3 col3 vss cparasitic c=5f
Xwc4 col4 vss cparasitic c=5f
Xwc5 col5 vss cparasitic c=5f
Xwc6 col6 vss cparasitic c=5f
Xwc7 col7 vss cparasitic c=5f

* HOLD CAP
* 2 x 1.0 pF, absorbs 18 slicers' kickback
Xc0 vref vss cap_cmim w=25.9u l=25.9u
Xc1 vref vss cap_cmim w=25.9u l=25.9u
* vref route to 18 slicers
Xwv vref vss cparasitic c=30f
.ends vref_dac

* one row: eight unit rppd and eight tap transmission gates
* unit: rppd 4.3 um by 1 um, 76 ohm at tt (body and two heads), so the
* string draws about 97 uA at ff
.subckt vref_dac_row lo hi c7 c6 c5 c4 c3 c2 c1 c0 sel selb vdd vss k=10
Xr0 lo t1 vss rppd w=4.3u l=1u b=0
Xr1 t1 t2 vss rppd w=4.3u l=1u b=0
Xr2 t2 t3 vss rppd w=4.3u l=1u b=0
Xr3 t3 t4 vss rppd w=4.3u l=1u b=0
Xr4 t4 t5 vss rppd w=4.3u l=1u b=0
Xr5 t5 t6 vss rppd w=4.3u l=1u b=0
Xr6 t6 t7 vss rppd w=4.3u l=1u b=0
Xr7 t7 hi vss rppd w=4.3u l=1u b=0
Xg0 lo c0 sel selb vdd vss vref_dac_tgr k={k}
Xg1 t1 c1 sel selb vdd vss vref_dac_tgr k={k}
Xg2 t2 c2 sel selb vdd vss vref_dac_tgr k={k}
Xg3 t3 c3 sel selb vdd vss vref_dac_tgr k={k}
Xg4 t4 c4 sel selb vdd vss vref_dac_tgr k={k}
Xg5 t5 c5 sel selb vdd vss vref_dac_tgr k={k}
Xg6 t6 c6 sel selb vdd vss vref_dac_tgr k={k}
Xg7 t7 c7 sel selb vdd vss vref_dac_tgr k={k}
.ends vref_dac_row

* one row with NMOS tap switches
.subckt vref_dac_rown lo hi c7 c6 c5 c4 c3 c2 c1 c0 sel vdd vss k=4
Xr0 lo t1 vss rppd w=4.3u l=1u b=0
Xr1 t1 t2 vss rppd w=4.3u l=1u b=0
Xr2 t2 t3 vss rppd w=4.3u l=1u b=0
Xr3 t3 t4 vss rppd w=4.3u l=1u b=0
Xr4 t4 t5 vss rppd w=4.3u l=1u b=0
Xr5 t5 t6 vss rppd w=4.3u l=1u b=0
Xr6 t6 t7 vss rppd w=4.3u l=1u b=0
Xr7 t7 hi vss rppd w=4.3u l=1u b=0
Xg0 lo sel c0 vss sg13_lv_nmos w={k*1u} l=0.13u ng=4
Xg1 t1 sel c1 vss sg13_lv_nmos w={k*1u} l=0.13u ng=4
Xg2 t2 sel c2 vss sg13_lv_nmos w={k*1u} l=0.13u ng=4
Xg3 t3 sel c3 vss sg13_lv_nmos w={k*1u} l=0.13u ng=4
Xg4 t4 sel c4 vss sg13_lv_nmos w={k*1u} l=0.13u ng=4
Xg5 t5 sel c5 vss sg13_lv_nmos w={k*1u} l=0.13u ng=4
Xg6 t6 sel c6 vss sg13_lv_nmos w={k*1u} l=0.13u ng=4
Xg7 t7 sel c7 vss sg13_lv_nmos w={k*1u} l=0.13u ng=4
.ends vref_dac_rown

* one row with PMOS tap switches
.subckt vref_dac_rowp lo hi c7 c6 c5 c4 c3 c2 c1 c0 selb vdd vss k=3
Xr0 lo t1 vss rppd w=4.3u l=1u b=0
Xr1 t1 t2 vss rppd w=4.3u l=1u b=0
Xr2 t2 t3 vss rppd w=4.3u l=1u b=0
Xr3 t3 t4 vss rppd w=4.3u l=1u b=0
Xr4 t4 t5 vss rppd w=4.3u l=1u b=0
Xr5 t5 t6 vss rppd w=4.3u l=1u b=0
Xr6 t6 t7 vss rppd w=4.3u l=1u b=0
Xr7 t7 hi vss rppd w=4.3u l=1u b=0
Xg0 lo selb c0 vdd sg13_lv_pmos w={k*2u} l=0.13u ng=4
Xg1 t1 selb c1 vdd sg13_lv_pmos w={k*2u} l=0.13u ng=4
Xg2 t2 selb c2 vdd sg13_lv_pmos w={k*2u} l=0.13u ng=4
Xg3 t3 selb c3 vdd sg13_lv_pmos w={k*2u} l=0.13u ng=4
Xg4 t4 selb c4 vdd sg13_lv_pmos w={k*2u} l=0.13u ng=4
Xg5 t5 selb c5 vdd sg13_lv_pmos w={k*2u} l=0.13u ng=4
Xg6 t6 selb c6 vdd sg13_lv_pmos w={k*2u} l=0.13u ng=4
Xg7 t7 selb c7 vdd sg13_lv_pmos w={k*2u} l=0.13u ng=4
.ends vref_dac_rowp

* top row: seven units up to vdd, which is its eighth tap
.subckt vref_dac_rowt lo top c7 c6 c5 c4 c3 c2 c1 c0 selb vdd vss k=3
Xr0 lo t1 vss rppd w=4.3u l=1u b=0
Xr1 t1 t2 vss rppd w=4.3u l=1u b=0
Xr2 t2 t3 vss rppd w=4.3u l=1u b=0
Xr3 t3 t4 vss rppd w=4.3u l=1u b=0
Xr4 t4 t5 vss rppd w=4.3u l=1u b=0
Xr5 t5 t6 vss rppd w=4.3u l=1u b=0
Xr6 t6 top vss rppd w=4.3u l=1u b=0
Xg0 lo selb c0 vdd sg13_lv_pmos w={k*2u} l=0.13u ng=4
Xg1 t1 selb c1 vdd sg13_lv_pmos w={k*2u} l=0.13u ng=4
Xg2 t2 selb c2 vdd sg13_lv_pmos w={k*2u} l=0.13u ng=4
Xg3 t3 selb c3 vdd sg13_lv_pmos w={k*2u} l=0.13u ng=4
Xg4 t4 selb c4 vdd sg13_lv_pmos w={k*2u} l=0.13u ng=4
Xg5 t5 selb c5 vdd sg13_lv_pmos w={k*2u} l=0.13u ng=4
Xg6 t6 selb c6 vdd sg13_lv_pmos w={k*2u} l=0.13u ng=4
Xg7 top selb c7 vdd sg13_lv_pmos w={k*2u} l=0.13u ng=4
.ends vref_dac_rowt

* tap transmission gate
* k = 10 at mid supply: both devices near threshold, 0.9 kohm at ss
.subckt vref_dac_tgr a b en enb vdd vss k=10
Xn a en b vss sg13_lv_nmos w={k*1u} l=0.13u ng=4
Xp a enb b vdd sg13_lv_pmos w={k*2u} l=0.13u ng=4
.ends vref_dac_tgr

* column switch, 8 of them
* 3.2 x the widest tap switch: least total width for the tree's 1.3 kohm
.subckt vref_dac_tgc a b en enb vdd vss
Xn a en b vss sg13_lv_nmos w=32u l=0.13u ng=8
Xp a enb b vdd sg13_lv_pmos w=64u l=0.13u ng=8
.ends vref_dac_tgc

* y = s ? b : a, sb the complement of s
.subckt vref_dac_mux2 a b s sb y vdd vss
Xn1 a sb y vss sg13_lv_nmos w=0.3u l=0.13u
Xp1 a s y vdd sg13_lv_pmos w=0.3u l=0.13u
Xn2 b s y vss sg13_lv_nmos w=0.3u l=0.13u
Xp2 b sb y vdd sg13_lv_pmos w=0.3u l=0.13u
.ends vref_dac_mux2

.subckt vref_dac_inv a y vdd vss
Xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u
Xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends vref_dac_inv

.subckt vref_dac_nor2 a b y vdd vss
Xn1 y a vss vss sg13_lv_nmos w=0.3u l=0.13u
Xn2 y b vss vss sg13_lv_nmos w=0.3u l=0.13u
Xp1 m a vdd vdd sg13_lv_pmos w=1u l=0.13u
Xp2 y b m vdd sg13_lv_pmos w=1u l=0.13u
.ends vref_dac_nor2

* y = a and b, yb its complement
.subckt vref_dac_and2 a b y yb vdd vss
Xn1 yb a m vss sg13_lv_nmos w=1u l=0.13u
Xn2 m b vss vss sg13_lv_nmos w=1u l=0.13u
Xp1 yb a vdd vdd sg13_lv_pmos w=1u l=0.13u
Xp2 yb b vdd vdd sg13_lv_pmos w=1u l=0.13u
* drives the switch gates, up to 0.3 pF
Xn3 y yb vss vss sg13_lv_nmos w=1u l=0.13u
Xp3 y yb vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends vref_dac_and2

* drives the PMOS tap gates of one row directly
.subckt vref_dac_nand2 a b yb vdd vss
Xn1 yb a m vss sg13_lv_nmos w=1u l=0.13u
Xn2 m b vss vss sg13_lv_nmos w=1u l=0.13u
Xp1 yb a vdd vdd sg13_lv_pmos w=1u l=0.13u
Xp2 yb b vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends vref_dac_nand2
