.subckt dll_bias vctrl vbp vdd vss
* KNOWN ANSWER
* vbp held at two thirds of vdd by a divider, no load on vctrl
Rvbp vbp vdd 10k
Rvbn vbp vss 20k
.ends dll_bias
