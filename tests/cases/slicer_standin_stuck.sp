.subckt slicer clk inp inn trim5 trim4 trim3 trim2 trim1 trim0 q qb vdd vss
* KNOWN ANSWER
* output never changes (q = 0, qb = 1): no figure

* OUTPUTS
Bq q vss V = 0
Bqb qb vss V = v(vdd,vss)
.ends slicer
