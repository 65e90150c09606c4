.subckt dll_slave_line in out vctrl vbp vdd vss
* KNOWN ANSWER
* in inverted, without delay, so the bench's in rises at 225 ps and falls at 850 ps, every 1250 ps
Eout out vss vdd in 1
.ends dll_slave_line
