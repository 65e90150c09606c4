.subckt dqs_rx dqs_t dqs_c en clk_s vdd vss
* ENABLE
Xpen enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
Xnen enb en vss vss sg13_lv_nmos w=0.3u l=0.13u

* NMOS PAIR, UPPER COMMON MODE
* tail gate taken from its own load diode, so the pair biases itself
Xnt ntail nd ns_en vss sg13_lv_nmos w=12u l=0.13u ng=3
Xne ns_en en vss vss sg13_lv_nmos w=6u l=0.13u ng=2
Xn1 nd dqs_c ntail vss sg13_lv_nmos w=6u l=0.13u ng=2
Xn2 amp dqs_t ntail vss sg13_lv_nmos w=6u l=0.13u ng=2
Xpd nd nd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
Xpm amp nd vdd vdd sg13_lv_pmos w=10u l=0.13u ng=3  $ 10 against the 8 um diode evens amp's rise and fall

* PMOS PAIR, LOWER COMMON MODE
Xpt ptail pd ps_en vdd sg13_lv_pmos w=24u l=0.13u ng=6
Xpe ps_en enb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3
Xp1 pd dqs_c ptail vdd sg13_lv_pmos w=10u l=0.13u ng=3
Xp2 amp dqs_t ptail vdd sg13_lv_pmos w=10u l=0.13u ng=3
Xnd pd pd vss vss sg13_lv_nmos w=4u l=0.13u
Xnm amp pd vss vss sg13_lv_nmos w=4u l=0.13u
Xpoff amp en vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ parks amp high, clk_s low, when off

* OUTPUT
Xps clk_s amp vdd vdd sg13_lv_pmos w=2u l=0.13u  $ segment inverter
Xns clk_s amp vss vss sg13_lv_nmos w=1u l=0.13u  $ segment inverter
.ends dqs_rx
