.subckt tx_predrv din oe pu_b pd vdd vss

XOEN oe_b oe vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XOEP oe_b oe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* Each stage is sized so that the edge turning a driver device off is fast
* and the edge turning it on is slow. Both chains see the same din edge,
* which gives break-before-make at each corner without an interlock.

* PULL-UP CHAIN
* pu_b = nand2(din, oe) through two inverters
XUN1 pu1 din un1 vss sg13_lv_nmos w=2u l=0.13u ng=1
XUN2 un1 oe vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XUP1 pu1 din vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XUP2 pu1 oe vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XU2N pu2 pu1 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XU2P pu2 pu1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XU3N pu_b pu2 vss vss sg13_lv_nmos w=12u l=0.13u ng=3
XU3P pu_b pu2 vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8

* PULL-DOWN CHAIN
* pd = nor2(din, oe_b) through two inverters
XDP1 dp1 din vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XDP2 pd1 oe_b dp1 vdd sg13_lv_pmos w=3u l=0.13u ng=1
XDN1 pd1 din vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XDN2 pd1 oe_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XD2N pd2 pd1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XD2P pd2 pd1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XD3N pd pd2 vss vss sg13_lv_nmos w=10u l=0.13u ng=2
XD3P pd pd2 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2

* WIRE LOADS
XW1 pu1 vss cparasitic c=2f
XW2 pu2 vss cparasitic c=3f
XW3 pd1 vss cparasitic c=2f
XW4 pd2 vss cparasitic c=3f
.ends tx_predrv
