.subckt dll_slave_line in out vctrl vbp vdd vss
* KNOWN ANSWER
* one inverting segment equal to the master's: 312.5 ps at lock, slave error 0
X0 in out vctrl vdd vss dll_lines_standin_segment
.ends dll_slave_line
