.subckt dll_cp up up_b dn dn_b start vctrl hold vdd vss
* KNOWN ANSWER
* dn 45 uA, above the 40 uA ceiling: no figure

* UP, INTO VCTRL WHILE UP IS HIGH
Bup vdd vctrl I = u(v(up,up_b)) * (20u)

* DN, OUT OF VCTRL WHILE DN IS HIGH
Bdn vctrl vss I = u(v(dn,dn_b)) * (45u)
Rhold hold vss 1meg
.ends dll_cp
