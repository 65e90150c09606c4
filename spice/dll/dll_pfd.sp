.subckt dll_pfd ref fb start arm up up_b dn dn_b vdd vss

* RESETTABLE FLIP-FLOP, RISING EDGE
.subckt dll_pfd_dff d clk rst q vdd vss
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
.ends dll_pfd_dff


.subckt dll_pfd_inv y a vdd vss
Xp y a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
Xn y a vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
.ends dll_pfd_inv

.subckt dll_pfd_buf y a vdd vss
Xp y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1     ; drives two flop clocks
Xn y a vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends dll_pfd_buf

* INPUTS
* refi and fbi rise on the rising edges, refn and fbn on the falling edges.
Xir refb ref vdd vss dll_pfd_inv
Xir2 refi refb vdd vss dll_pfd_buf
Xif fbb fb vdd vss dll_pfd_inv
Xif2 fbi fbb vdd vss dll_pfd_buf
Xirc refc refb vdd vss dll_pfd_inv
Xirn refn refc vdd vss dll_pfd_buf
Xifc fbc fbb vdd vss dll_pfd_inv
Xifn fbn fbc vdd vss dll_pfd_buf

* START MASK
* en rises on the first ref edge after start falls. The up flop leaves reset
* only after that edge, so the edge itself is masked and the loop can only
* lengthen the line from the start voltage.
Xen vdd refi start en vdd vss dll_pfd_dff
* armed is set by arm and cleared by start. It lifts the mask, so a PFD
* cleared near lock by arm pairs the very next edges.
Xsr1 start armedb armed vdd vss dll_pfd_nor2
Xsr2 arm armed armedb vdd vss dll_pfd_nor2
Xie en armed enb vdd vss dll_pfd_nor2
* The dn flop leaves reset about 40 ps later still, so a feedback edge left
* over from before the mask (line slightly longer than a period) is not paired
* with the next ref edge. The start-up line is never shorter than 350 ps.
Xed1 ed1 enb vdd vss dll_pfd_inv
Xed2 endb ed1 vdd vss dll_pfd_inv

* ARM
* arm holds both flops in reset, and they leave it on the falling ref edge
* after arm falls. Near lock that is half a period from every ref and fb
* edge, so the first pair after arm is a true pair whenever arm falls.
Xar vdd refb arm armq vdd vss dll_pfd_dff
Xiq armqb armq vdd vss dll_pfd_inv
Xax vdd fbb vdd qax vdd vss dll_pfd_dff      ; dummy, matches the arm flop on fbb

* PHASE FLIP-FLOPS
Xfu vdd refi rstu qu vdd vss dll_pfd_dff
Xfd vdd fbi rstd qd vdd vss dll_pfd_dff
Xfx vdd fbi vdd qx vdd vss dll_pfd_dff      ; dummy, matches the en flop on refi

* RESET
Xpa1 bothb qu vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
Xpa2 bothb qd vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
Xna1 bothb qu xa vss sg13_lv_nmos w=1.2u l=0.13u ng=1
Xna2 xa qd vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
Xgu armqb enb gub vdd vss dll_pfd_nor2
Xgd armqb endb gdb vdd vss dll_pfd_nor2
Xru bothb gub rstu vdd vss dll_pfd_nand2
Xrd bothb gdb rstd vdd vss dll_pfd_nand2

* FALLING-EDGE DETECTOR
* A copy of the above on refn and fbn, into the same pump. Alone, the rising-edge detector held the
* line's falling edge and left the rising edge 16 ps long at ff, because the line's input runs at 47 %
* duty. Its start mask is its own first falling ref edge, and it leaves arm on the rising ref edge.
Xenf vdd refn start enf vdd vss dll_pfd_dff
Xief enf armed enfb vdd vss dll_pfd_nor2
Xedf1 edf1 enfb vdd vss dll_pfd_inv
Xedf2 endfb edf1 vdd vss dll_pfd_inv
Xarf vdd refc arm armqf vdd vss dll_pfd_dff
Xiqf armqfb armqf vdd vss dll_pfd_inv
Xaxf vdd fbc vdd qaxf vdd vss dll_pfd_dff    ; dummy, matches the arm flop on fbc
Xfuf vdd refn rstuf quf vdd vss dll_pfd_dff
Xfdf vdd fbn rstdf qdf vdd vss dll_pfd_dff
Xfxf vdd fbn vdd qxf vdd vss dll_pfd_dff    ; dummy, matches the en flop on refn
Xpf1 bothfb quf vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
Xpf2 bothfb qdf vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
Xnf1 bothfb quf xf vss sg13_lv_nmos w=1.2u l=0.13u ng=1
Xnf2 xf qdf vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
Xguf armqfb enfb gufb vdd vss dll_pfd_nor2
Xgdf armqfb endfb gdfb vdd vss dll_pfd_nor2
Xruf bothfb gufb rstuf vdd vss dll_pfd_nand2
Xrdf bothfb gdfb rstdf vdd vss dll_pfd_nand2

* MERGE
Xmu qu quf qub vdd vss dll_pfd_nor2
Xmui qup qub vdd vss dll_pfd_inv
Xmd qd qdf qdb vdd vss dll_pfd_nor2
Xmdi qdn qdb vdd vss dll_pfd_inv

.subckt dll_pfd_nand2 a b y vdd vss
Xp1 y a vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
Xp2 y b vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
Xn1 y a x vss sg13_lv_nmos w=1.2u l=0.13u ng=1
Xn2 x b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
.ends dll_pfd_nand2

.subckt dll_pfd_nor2 a b y vdd vss
Xp1 x a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
Xp2 y b x vdd sg13_lv_pmos w=3u l=0.13u ng=1
Xn1 y a vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
Xn2 y b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
.ends dll_pfd_nor2

* OUTPUT DRIVERS
* The split gives a (not q) and b (q) with aligned crossings. Each pair's
* outputs are then skewed so that its switches make before they break. Gates
* that crossed at mid-supply turned both switches of a pair off at every edge,
* and the pump then balanced its charge only with fb 7.4 ps late at tt.
.subckt dll_pfd_split q a b vdd vss
Xpx x q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1          ; light load on the flop
Xnx x q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xpy y x vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
Xny y x vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xpa a y vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
Xna a y vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
Xtn b vdd y vss sg13_lv_nmos w=1u l=0.13u ng=1          ; pass gate, one inverter delay
Xtp b vss y vdd sg13_lv_pmos w=3u l=0.13u ng=1
Xkp1 b a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1       ; weak cross-coupled pair
Xkn1 b a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xkp2 a b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Xkn2 a b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends dll_pfd_split

* up pair: fast falls and slow rises, crossings below 0.3 V
.subckt dll_pfd_drv_up q o ob vdd vss
Xs q a b vdd vss dll_pfd_split
Xpo o a vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
Xno o a vss vss sg13_lv_nmos w=4u l=0.13u ng=1
Xpb ob b vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
Xnb ob b vss vss sg13_lv_nmos w=4u l=0.13u ng=1
Xk1 ob o vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1       ; each rises once the other is low
Xk2 o ob vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
.ends dll_pfd_drv_up

* dn pair: fast rises and slow falls, crossings above 0.85 V
.subckt dll_pfd_drv_dn q o ob vdd vss
Xs q a b vdd vss dll_pfd_split
Xpo o a vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1
Xno o a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xpb ob b vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1
Xnb ob b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xk1 ob o vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1         ; each falls once the other is high
Xk2 o ob vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends dll_pfd_drv_dn

Xdu qup up up_b vdd vss dll_pfd_drv_up
Xdd qdn dn dn_b vdd vss dll_pfd_drv_dn
* each output carries both switch gates, the pump's and a dummy
Xlu1 vss up vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
Xlu2 vss up_b vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
Xld1 vdd dn vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
Xld2 vdd dn_b vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
.ends dll_pfd
