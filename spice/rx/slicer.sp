.subckt slicer clk inp inn trim5 trim4 trim3 trim2 trim1 trim0 q qb vdd vss
* CLOCK
* clk low: precharge, q qb held; clk rising: evaluate
* ckb, one inverter after clk, starts the latch after the integrator
Xckp ckb clk vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2        $ drives the 8u latch tail
Xckn ckb clk vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* INTEGRATOR
* NMOS pair: trim step nearly independent of vdd (see TRIM CAPS)
Xtail tl clk vss vss sg13_lv_nmos w=3u l=0.13u ng=2       $ half the pair, little drop
Xinp fa inp tl vss sg13_lv_nmos w=6u l=0.13u ng=3        $ offset sigma against range
Xinn fb inn tl vss sg13_lv_nmos w=6u l=0.13u ng=3
Xpfa fa clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1       $ fa fb back at vdd before the next edge
Xpfb fb clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1

* LATCH
* xa xb held at vss while fa fb are high; the faster-falling side releases first
* xa high = decision 1 (inp above the trip point)
Xsa xa fa vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1         $ holds xa against the tail until fa falls
Xsb xb fb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
Xlpa xa xb ls vdd sg13_lv_pmos w=4u l=0.13u ng=2           $ regeneration at ss
Xlpb xb xa ls vdd sg13_lv_pmos w=4u l=0.13u ng=2
Xlna xa xb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xlnb xb xa vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xlt ls ckb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4          $ keeps ls near vdd

* TRIM DRIVERS
* t*b = not trim*, t*p = trim*
* widths follow the bit weight, so every bit line bounces alike under fa fb
Xt5p t5b trim5 vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=8
Xt5n t5b trim5 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=4
Xt4p t4b trim4 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=4
Xt4n t4b trim4 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2
Xt3p t3b trim3 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
Xt3n t3b trim3 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
Xt2p t2b trim2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
Xt2n t2b trim2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
Xt1p t1b trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Xt1n t1b trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xt0p t0b trim0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
Xt0n t0b trim0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xu5p t5p t5b vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=8
Xu5n t5p t5b vss vss sg13_lv_nmos w=4.8u l=0.13u ng=4
Xu4p t4p t4b vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=4
Xu4n t4p t4b vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2
Xu3p t3p t3b vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
Xu3n t3p t3b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
Xu2p t2p t2b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
Xu2n t2p t2b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
Xu1p t1p t1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Xu1n t1p t1b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xu0p t0p t0b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
Xu0n t0p t0b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* TRIM CAPS
* Code trim[5:0], offset binary: 100000 (32) is zero; a higher code moves the
* trip point positive (more inp - inn needed for q = 1); 0 most negative, 63 most
* positive; monotonic, about 2.2 mV a step at 0.6 V common mode.
* NMOS gate caps, S/D on a bit line: full Cox when the line is at vss, small at vdd.
* Each bit moves its weight from fb to fa, so Cfa + Cfb is the same at every code.
* More C on fa slows fa and favours q = 0; a 1 bit moves the trip point positive.
Xca5 t5b fa t5b vss sg13_lv_nmos w=0.15u l=0.44u ng=1 m=32   $ unit sets range 60 mV at ss
Xca4 t4b fa t4b vss sg13_lv_nmos w=0.15u l=0.44u ng=1 m=16
Xca3 t3b fa t3b vss sg13_lv_nmos w=0.15u l=0.44u ng=1 m=8
Xca2 t2b fa t2b vss sg13_lv_nmos w=0.15u l=0.44u ng=1 m=4
Xca1 t1b fa t1b vss sg13_lv_nmos w=0.15u l=0.44u ng=1 m=2
Xca0 t0b fa t0b vss sg13_lv_nmos w=0.15u l=0.44u ng=1 m=1
Xcah vdd fa vdd vss sg13_lv_nmos w=0.15u l=0.44u ng=1 m=1    $ with Xcbh, zero at code 32
Xcb5 t5p fb t5p vss sg13_lv_nmos w=0.15u l=0.44u ng=1 m=32
Xcb4 t4p fb t4p vss sg13_lv_nmos w=0.15u l=0.44u ng=1 m=16
Xcb3 t3p fb t3p vss sg13_lv_nmos w=0.15u l=0.44u ng=1 m=8
Xcb2 t2p fb t2p vss sg13_lv_nmos w=0.15u l=0.44u ng=1 m=4
Xcb1 t1p fb t1p vss sg13_lv_nmos w=0.15u l=0.44u ng=1 m=2
Xcb0 t0p fb t0p vss sg13_lv_nmos w=0.15u l=0.44u ng=1 m=1
Xcbh vss fb vss vss sg13_lv_nmos w=0.15u l=0.44u ng=1 m=1

* OUTPUT INVERTERS
* equal loads on xa xb whatever the state of the SR latch
Xiap ya xa vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1      $ low threshold, xa rises
Xian ya xa vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xibp yb xb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Xibn yb xb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* SR LATCH
* ya low sets q, yb low resets; both high during precharge hold
Xq1 q ya vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1           $ q rise, 4 fF load
Xq2 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xq3 q ya q1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1           $ two in series
Xq4 q1 qb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
Xb1 qb yb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xb2 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xb3 qb yb b1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
Xb4 b1 q vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* WIRES
Xwfa fa vss cparasitic c=1f
Xwfb fb vss cparasitic c=1f
Xwxa xa vss cparasitic c=1f
Xwxb xb vss cparasitic c=1f
.ends slicer
