* INVERTER
.subckt ser8_inv a y vdd vss wn=0.3u wp=0.6u ngp=1
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
.ends ser8_inv

.subckt ser8_nand2 a b y vdd vss
XMN1 y a x vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMN2 x b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMP1 y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMP2 y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends ser8_nand2

.subckt ser8_nor2 a b y vdd vss
XMN1 y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMN2 y b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP1 x a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMP2 y b x vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
.ends ser8_nor2

* y = !(a1 a2 + b1 b2)
.subckt ser8_aoi22 a1 a2 b1 b2 y vdd vss
XMN1 y a1 xa vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMN2 xa a2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMN3 y b1 xb vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMN4 xb b2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMP1 xp a1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMP2 xp a2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMP3 y b1 xp vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMP4 y b2 xp vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
.ends ser8_aoi22

* static master-slave flop, captures d on the rising edge of ck
.subckt ser8_dff d ck ckb q qb vdd vss
XTMN d ckb m vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XTMP d ck m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XIM m mb vdd vss ser8_inv wn=0.3u wp=0.6u
XFMN1 m mb fmn vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XFMN2 fmn ck vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XFMP1 m mb fmp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XFMP2 fmp ckb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XTSN mb ck s vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XTSP mb ckb s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XIS s q vdd vss ser8_inv wn=0.5u wp=1u
XFSN1 s q fsn vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XFSN2 fsn ckb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XFSP1 s q fsp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XFSP2 fsp ck vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XIQ q qb vdd vss ser8_inv wn=0.3u wp=0.6u
.ends ser8_dff

.subckt ser8 d7 d6 d5 d4 d3 d2 d1 d0 ck800 ck800_b rst_b dout ck200 vdd vss

* CLOCK BUFFERS
* The mux and the flops get separate, equal buffer chains from each bench
* phase, so the mux select edges carry no flop load and stay symmetric.
XCI0 ck800 ckin_b vdd vss ser8_inv wn=1.5u wp=3u
XCI1 ck800_b ckbin_b vdd vss ser8_inv wn=1.5u wp=3u
XCF0 ckin_b ckf vdd vss ser8_inv wn=2u wp=4u
XCF1 ckbin_b ckfb vdd vss ser8_inv wn=2u wp=4u
XCM0 ckin_b ckm vdd vss ser8_inv wn=2u wp=4u
XCM1 ckbin_b ckmb vdd vss ser8_inv wn=2u wp=4u
XWF0 ckf vss cparasitic c=10f
XWF1 ckfb vss cparasitic c=10f
XWM0 ckm vss cparasitic c=3f
XWM1 ckmb vss cparasitic c=3f

* DIVIDER
* b0 is the divide-by-2 (400 MHz), b1 the divide-by-4 (200 MHz). rst_b
* is synchronous, so both bits are 0 on the first rising ck800 edge with
* rst_b low and count up from the first edge after rst_b rises.
XRI rst_b rst vdd vss ser8_inv wn=0.3u wp=0.6u
XN0 rst b0 nd0 vdd vss ser8_nor2
XF0 nd0 ckf ckfb b0 b0_b vdd vss ser8_dff
XX1 b1 b0_b b1_b b0 xnor1 vdd vss ser8_aoi22
XN1 rst xnor1 nd1 vdd vss ser8_nor2
XF1 nd1 ckf ckfb b1 b1_b vdd vss ser8_dff

* WORD CLOCK OUT
XO0 b1 ck200_b vdd vss ser8_inv wn=0.5u wp=1u
XO1 ck200_b ck200 vdd vss ser8_inv wn=1.5u wp=3u
XWO ck200 vss cparasitic c=5f

* LOAD STROBE
* load is high in state b1 b0 = 11, so the word is taken on the second
* rising ck800 edge after ck200 rises.
XLD b1 b0 load_b vdd vss ser8_nand2
XLI load_b load vdd vss ser8_inv wn=1u wp=2u
XWL0 load vss cparasitic c=4f
XWL1 load_b vss cparasitic c=4f

* EVEN SHIFT REGISTER
* Each stage stores the inverted bit (aoi22 in front), so its qb is true.
XAE3 load d6 load_b vss ae3 vdd vss ser8_aoi22
XFE3 ae3 ckf ckfb qe3_b e3 vdd vss ser8_dff
XAE2 load d4 load_b e3 ae2 vdd vss ser8_aoi22
XFE2 ae2 ckf ckfb qe2_b e2 vdd vss ser8_dff
XAE1 load d2 load_b e2 ae1 vdd vss ser8_aoi22
XFE1 ae1 ckf ckfb qe1_b e1 vdd vss ser8_dff
XAE0 load d0 load_b e1 ae0 vdd vss ser8_aoi22
XFE0 ae0 ckf ckfb qe0_b even vdd vss ser8_dff

* ODD SHIFT REGISTER
XAO3 load d7 load_b vss ao3 vdd vss ser8_aoi22
XFO3 ao3 ckf ckfb qo3_b o3 vdd vss ser8_dff
XAO2 load d5 load_b o3 ao2 vdd vss ser8_aoi22
XFO2 ao2 ckf ckfb qo2_b o2 vdd vss ser8_dff
XAO1 load d3 load_b o2 ao1 vdd vss ser8_aoi22
XFO1 ao1 ckf ckfb qo1_b o1 vdd vss ser8_dff
XAO0 load d1 load_b o1 ao0 vdd vss ser8_aoi22
XFO0 ao0 ckf ckfb qo0_b odd vdd vss ser8_dff

* ODD RETIME
* Falling-edge flop, so odd settles a flop delay after the mux stops
* looking at it, the same margin the even bit has on the rising edge.
XFR odd ckfb ckf oddr oddr_b vdd vss ser8_dff

* DDR MUX
* even drives the output while ck800 is low, oddr while it is high. The
* enable devices sit next to the output node so that each select edge
* finds its stack already conducting on the data side.
XMEN1 ed even vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XMEN2 mx ckmb ed vss sg13_lv_nmos w=3u l=0.13u ng=1
XMEP1 ep even vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMEP2 mx ckm ep vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMON1 od oddr vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XMON2 mx ckm od vss sg13_lv_nmos w=3u l=0.13u ng=1
XMOP1 op oddr vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMOP2 mx ckmb op vdd sg13_lv_pmos w=8u l=0.13u ng=2
XOD mx dout vdd vss ser8_inv wn=3.5u wp=8u ngp=2
XWX mx vss cparasitic c=2f
XWD dout vss cparasitic c=5f
.ends ser8
