.subckt dll_slave_line in out vctrl vbp vdd vss
* KNOWN ANSWER
* in rise to out fall 343.75 ps at lock, in fall to out rise 303.75 ps:
* slave delay 323.75 ps, slave error 11.25 ps
X0 in out vctrl vdd vss dll_lines_standin_segment rise=220p fall=194.4p
.ends dll_slave_line
