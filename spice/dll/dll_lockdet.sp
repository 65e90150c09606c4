.subckt dll_lockdet ref fb arm lock vdd vss

* RESETTABLE FLIP-FLOP, RISING EDGE
.subckt dll_lockdet_dff d clk rst q vdd vss
Xpc ckb clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
Xnc ckb clk vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
Xpr rstb rst vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
Xnr rstb rst vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
* master, open while clk low
Xnk n1 rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1      ; fast master reset
Xna1 n1 ckb d vss sg13_lv_nmos w=0.6u l=0.13u ng=1
Xpa1 n1 clk d vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
Xp21 n2 n1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1     ; n2 = nand(n1, rstb)
Xp22 n2 rstb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
Xn21 n2 n1 x2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1
Xn22 x2 rstb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
Xp3 n3 n2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Xn3 n3 n2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xnb1 n1 clk n3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xpb1 n1 ckb n3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
* slave, open while clk high
Xnc1 n4 clk n2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
Xpc1 n4 ckb n2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
Xp51 x5 n4 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1     ; q = nor(n4, rst)
Xp52 q rst x5 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
Xn51 q n4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
Xn52 q rst vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
Xp6 n6 q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Xn6 n6 q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xnd1 n4 ckb n6 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xpd1 n4 clk n6 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends dll_lockdet_dff

.subckt dll_lockdet_inv y a vdd vss
Xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends dll_lockdet_inv

.subckt dll_lockdet_nor2 a b y vdd vss
Xp1 x a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
Xp2 y b x vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
Xn1 y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xn2 y b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends dll_lockdet_nor2

* WINDOW DELAY
.subckt dll_lockdet_win y a vdd vss
Xp1 m a vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1
Xn1 m a vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1
Xp2 y m vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1
Xn2 y m vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1
.ends dll_lockdet_win

* INPUTS
Xir1 refb ref vdd vss dll_lockdet_inv
Xir2 refi refb vdd vss dll_lockdet_inv
Xif1 fbb fb vdd vss dll_lockdet_inv
Xif2 fbi fbb vdd vss dll_lockdet_inv
Xwr refd refi vdd vss dll_lockdet_win
Xwf fbd fbi vdd vss dll_lockdet_win
Xfx fbi vss fbx vdd vss dll_lockdet_nor2      ; dummy, matches the counter gate on refi

* WINDOW CHECK
* late: fb still low one window after ref. early: ref still low one window
* after fb. Each flop takes a plain data input and a delayed clock, so its
* setup time narrows both sides of the window alike.
Xlate fbi refd arm ontime vdd vss dll_lockdet_dff
Xearly refi fbd arm intime vdd vss dll_lockdet_dff
Xclr1 ontimeb ontime vdd vss dll_lockdet_inv
Xclr1e intimeb intime vdd vss dll_lockdet_inv
Xclr2 ontimeb intimeb ok vdd vss dll_lockdet_nor2
Xclr3 okb ok vdd vss dll_lockdet_inv
Xclr4 okb arm clrb vdd vss dll_lockdet_nor2
Xclr5 clr clrb vdd vss dll_lockdet_inv

* COUNTER
* Counts falling ref edges, half a period after the check settles, and stops at 128.
Xck refi lock7 cnt0 vdd vss dll_lockdet_nor2
Xb0 qb0 cnt0 clr q0 vdd vss dll_lockdet_dff
Xi0 qb0 q0 vdd vss dll_lockdet_inv
Xb1 qb1 qb0 clr q1 vdd vss dll_lockdet_dff
Xi1 qb1 q1 vdd vss dll_lockdet_inv
Xb2 qb2 qb1 clr q2 vdd vss dll_lockdet_dff
Xi2 qb2 q2 vdd vss dll_lockdet_inv
Xb3 qb3 qb2 clr q3 vdd vss dll_lockdet_dff
Xi3 qb3 q3 vdd vss dll_lockdet_inv
Xb4 qb4 qb3 clr q4 vdd vss dll_lockdet_dff
Xi4 qb4 q4 vdd vss dll_lockdet_inv
Xb5 qb5 qb4 clr q5 vdd vss dll_lockdet_dff
Xi5 qb5 q5 vdd vss dll_lockdet_inv
Xb6 qb6 qb5 clr q6 vdd vss dll_lockdet_dff
Xi6 qb6 q6 vdd vss dll_lockdet_inv
Xb7 qb7 qb6 clr lock7 vdd vss dll_lockdet_dff
Xi7 qb7 lock7 vdd vss dll_lockdet_inv

* OUTPUT
Xo1 lockb lock7 vdd vss dll_lockdet_inv
Xo2 lock lockb vdd vss dll_lockdet_inv
.ends dll_lockdet
