.subckt deser8 d clk rst_b q7 q6 q5 q4 q3 q2 q1 q0 rdclk vdd vss

* INPUT BUFFERS
* clk goes straight to the two clock gates and the gate latch, about 4 fF
* near-minimum: about 1 fF on the slicer's q
Xid1 d dx vdd vss deser8_inv wn=0.2u wp=0.4u
Xid2 dx din vdd vss deser8_inv wn=0.2u wp=0.4u
Xir rst_b rstn vdd vss deser8_inv wn=0.3u wp=0.6u

* CLOCKS
* shift and divider clock: nand plus inverter, the same delay as the gated word clock
* sized for 12 flip-flops, about 20 fF a phase
Xga clk vdd cab vdd vss deser8_nand2 wn=0.6u wp=0.6u
Xgb cab ca vdd vss deser8_inv wn=0.5u wp=1u
* word clock gate: latch open while clk is low, so cw has no glitch
Xel load clk len lenb vdd vss deser8_latch
* 8 flip-flops
Xgw clk len cwb vdd vss deser8_nand2 wn=0.6u wp=0.6u
Xgx cwb cw vdd vss deser8_inv wn=0.4u wp=0.8u
Xwc1 ca vss cparasitic c=3f
Xwc2 cw vss cparasitic c=2f

* SHIFT REGISTER, sr0 newest
Xs0 din ca cab sr0 sr0b vdd vss deser8_dff
Xs1 sr0 ca cab sr1 sr1b vdd vss deser8_dff
Xs2 sr1 ca cab sr2 sr2b vdd vss deser8_dff
Xs3 sr2 ca cab sr3 sr3b vdd vss deser8_dff
Xs4 sr3 ca cab sr4 sr4b vdd vss deser8_dff
Xs5 sr4 ca cab sr5 sr5b vdd vss deser8_dff
Xs6 sr5 ca cab sr6 sr6b vdd vss deser8_dff
Xs7 sr6 ca cab sr7 sr7b vdd vss deser8_dff

* DIVIDER, Johnson counter j0..j3, synchronous reset to 0000
Xr0 j3 rstn jd0 vdd vss deser8_nor2
Xr1 j0b rstn jd1 vdd vss deser8_nor2
Xr2 j1b rstn jd2 vdd vss deser8_nor2
Xr3 j2b rstn jd3 vdd vss deser8_nor2
Xj0 jd0 ca cab j0 j0b vdd vss deser8_dff
Xj1 jd1 ca cab j1 j1b vdd vss deser8_dff
Xj2 jd2 ca cab j2 j2b vdd vss deser8_dff
Xj3 jd3 ca cab j3 j3b vdd vss deser8_dff
* load in state 0000, once in eight
Xld j0 j3 load vdd vss deser8_nor2

* WORD REGISTER, q0 oldest
Xw7 sr0 cw cwb w7 w7b vdd vss deser8_dff
Xw6 sr1 cw cwb w6 w6b vdd vss deser8_dff
Xw5 sr2 cw cwb w5 w5b vdd vss deser8_dff
Xw4 sr3 cw cwb w4 w4b vdd vss deser8_dff
Xw3 sr4 cw cwb w3 w3b vdd vss deser8_dff
Xw2 sr5 cw cwb w2 w2b vdd vss deser8_dff
Xw1 sr6 cw cwb w1 w1b vdd vss deser8_dff
Xw0 sr7 cw cwb w0 w0b vdd vss deser8_dff

* OUTPUTS
* 10 fF of logic input and wire each
Xo7 w7b q7 vdd vss deser8_inv wn=0.5u wp=1u
Xo6 w6b q6 vdd vss deser8_inv wn=0.5u wp=1u
Xo5 w5b q5 vdd vss deser8_inv wn=0.5u wp=1u
Xo4 w4b q4 vdd vss deser8_inv wn=0.5u wp=1u
Xo3 w3b q3 vdd vss deser8_inv wn=0.5u wp=1u
Xo2 w2b q2 vdd vss deser8_inv wn=0.5u wp=1u
Xo1 w1b q1 vdd vss deser8_inv wn=0.5u wp=1u
Xo0 w0b q0 vdd vss deser8_inv wn=0.5u wp=1u
* rdclk = not j0: rises 4 clk cycles after each word load; taper x2 to the logic's clock input
Xo8 j0 rdx vdd vss deser8_inv wn=0.5u wp=1u
Xo9 rdx rdy vdd vss deser8_inv wn=1u wp=2u
Xo10 rdy rdclk vdd vss deser8_inv wn=2u wp=4u
.ends deser8

* static master-slave flip-flop, rises on c; cb its complement
* transmission-gate latches with clocked keepers: static, holds with the strobe stopped
.subckt deser8_dff d c cb q qb vdd vss
Xn1 d cb m1 vss sg13_lv_nmos w=0.2u l=0.13u
Xp1 d c m1 vdd sg13_lv_pmos w=0.2u l=0.13u
Xn2 m2 m1 vss vss sg13_lv_nmos w=0.2u l=0.13u
Xp2 m2 m1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* master keeper, on while c high
Xn3 m1 c k1 vss sg13_lv_nmos w=0.15u l=0.13u
Xn4 k1 m2 vss vss sg13_lv_nmos w=0.15u l=0.13u
Xp3 m1 cb k2 vdd sg13_lv_pmos w=0.15u l=0.13u
Xp4 k2 m2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
Xn5 m2 c qb vss sg13_lv_nmos w=0.2u l=0.13u
Xp5 m2 cb qb vdd sg13_lv_pmos w=0.2u l=0.13u
Xn6 q qb vss vss sg13_lv_nmos w=0.2u l=0.13u
Xp6 q qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* slave keeper, on while c low
Xn7 qb cb k3 vss sg13_lv_nmos w=0.15u l=0.13u
Xn8 k3 q vss vss sg13_lv_nmos w=0.15u l=0.13u
Xp7 qb c k4 vdd sg13_lv_pmos w=0.15u l=0.13u
Xp8 k4 q vdd vdd sg13_lv_pmos w=0.15u l=0.13u
.ends deser8_dff

* latch open while c low; q follows d
.subckt deser8_latch d c q qb vdd vss
Xn0 cl c vss vss sg13_lv_nmos w=0.3u l=0.13u
Xp0 cl c vdd vdd sg13_lv_pmos w=0.5u l=0.13u
Xn1 d cl q vss sg13_lv_nmos w=0.3u l=0.13u
Xp1 d c q vdd sg13_lv_pmos w=0.3u l=0.13u
Xn2 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u
Xp2 qb q vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* keeper, on while c high
Xn3 q c k1 vss sg13_lv_nmos w=0.15u l=0.13u
Xn4 k1 qb vss vss sg13_lv_nmos w=0.15u l=0.13u
Xp3 q cl k2 vdd sg13_lv_pmos w=0.15u l=0.13u
Xp4 k2 qb vdd vdd sg13_lv_pmos w=0.15u l=0.13u
.ends deser8_latch

.subckt deser8_inv a y vdd vss wn=0.3u wp=0.6u
Xn y a vss vss sg13_lv_nmos w={wn} l=0.13u
Xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends deser8_inv

.subckt deser8_nand2 a b y vdd vss wn=0.6u wp=0.6u
Xn1 y a m vss sg13_lv_nmos w={wn} l=0.13u
Xn2 m b vss vss sg13_lv_nmos w={wn} l=0.13u
Xp1 y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
Xp2 y b vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends deser8_nand2

.subckt deser8_nor2 a b y vdd vss
Xn1 y a vss vss sg13_lv_nmos w=0.3u l=0.13u
Xn2 y b vss vss sg13_lv_nmos w=0.3u l=0.13u
Xp1 m a vdd vdd sg13_lv_pmos w=0.8u l=0.13u
Xp2 y b m vdd sg13_lv_pmos w=0.8u l=0.13u
.ends deser8_nor2
