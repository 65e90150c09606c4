.subckt dll_slave_line in out vctrl vbp vdd vss
* KNOWN ANSWER
* one inverting segment 10 % faster than the master's: 281.25 ps at lock, slave error 31.25 ps
X0 in out vctrl vdd vss dll_lines_standin_segment rise=180p fall=180p
.ends dll_slave_line
