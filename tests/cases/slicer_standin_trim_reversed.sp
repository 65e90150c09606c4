.subckt slicer clk inp inn trim5 trim4 trim3 trim2 trim1 trim0 q qb vdd vss
* KNOWN ANSWER
* trip point +23 mV at code 32, but -2.5 mV a code (trim reversed): no figure

* CODE
* a pin is 1 above half vdd
Bcode code vss V = 32*u(v(trim5,vss)-v(vdd,vss)/2) + 16*u(v(trim4,vss)-v(vdd,vss)/2)
+ + 8*u(v(trim3,vss)-v(vdd,vss)/2) + 4*u(v(trim2,vss)-v(vdd,vss)/2)
+ + 2*u(v(trim1,vss)-v(vdd,vss)/2) + u(v(trim0,vss)-v(vdd,vss)/2)

* COMPARATOR
* 1 V when inp - inn is above the trip point
Bcmp cmp vss V = u(v(inp,inn) - (23m - (v(code,vss)-32)*2.5m))

* FLIP-FLOP
* master tracks while clk is low, slave while clk is high; q = 0 before the first edge
Bckb ckb vss V = v(vdd,vss) - v(clk,vss)
Sm cmp m ckb vss swck
Cm m vss 10f
Bmb mb vss V = v(m,vss)
Ss mb s clk vss swck
Cs s vss 10f
Rs s vss 1g                                 $ slave at 0 before the first edge
.model swck sw vt=0.6 vh=0 ron=1k roff=1t

* OUTPUTS
Bq q vss V = v(vdd,vss)*u(v(s,vss)-0.5)
Bqb qb vss V = v(vdd,vss)*u(0.5-v(s,vss))
.ends slicer
