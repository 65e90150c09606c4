.subckt dll_slave_line in out vctrl vbp vdd vss
* KNOWN ANSWER
* one inverting segment 10 % slower than the master's: 343.75 ps at lock, slave error 31.25 ps
X0 in out vctrl vdd vss dll_lines_standin_segment rise=220p fall=220p
.ends dll_slave_line
