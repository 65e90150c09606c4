.subckt dll_master_line in out tap3 tap2 tap1 tap0 vctrl vbp vdd vss
* KNOWN ANSWER
* four inverting segments of 200 ps V/(vctrl - 0.1 V) each from in to tap3: 1250 ps at vctrl = 0.74 V

* SEGMENTS
X0 in tap0 vctrl vdd vss dll_lines_standin_segment
X1 tap0 tap1 vctrl vdd vss dll_lines_standin_segment
X2 tap1 tap2 vctrl vdd vss dll_lines_standin_segment
X3 tap2 tap3 vctrl vdd vss dll_lines_standin_segment

* OUTPUT STAGE
* An RC copy of tap3 instead of a fifth segment, because out only drives loads and a segment costs run time.
Rout tap3 out 1k
Cout out vss 30f
.ends dll_master_line
