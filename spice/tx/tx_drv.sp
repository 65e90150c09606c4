.subckt tx_drv pu_b pd pad vdd vss

* Each rppd leg is about 31 ohm of the 39 ohm at tt. The transistors vary
* twice as much as rppd from ss to ff, so their share is kept small.

* PULL-UP LEG
XMP pleg pu_b vdd vdd sg13_lv_pmos w=300u l=0.13u ng=60
XRP pleg pad vss rppd w=24u l=2.6u b=0 m=1

* PULL-DOWN LEG
XMN nleg pd vss vss sg13_lv_nmos w=110u l=0.13u ng=22
XRN nleg pad vss rppd w=24u l=2.6u b=0 m=1

* WIRE LOADS
XWP pleg vss cparasitic c=10f
XWN nleg vss cparasitic c=10f
XWG0 pu_b vss cparasitic c=15f
XWG1 pd vss cparasitic c=10f
.ends tx_drv
