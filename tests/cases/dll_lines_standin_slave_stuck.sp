.subckt dll_slave_line in out vctrl vbp vdd vss
* KNOWN ANSWER
* output never changes (out = vdd): no slave edge, no figure
Bout out vss V = v(vdd,vss)
.ends dll_slave_line
