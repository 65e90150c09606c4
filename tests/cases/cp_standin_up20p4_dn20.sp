.subckt dll_cp up up_b dn dn_b start vctrl hold vdd vss
* KNOWN ANSWER
* up 20.4 uA, dn 20 uA: mismatch 2.00 %

* UP, INTO VCTRL WHILE UP IS HIGH
Bup vdd vctrl I = u(v(up,up_b)) * (20.4u)

* DN, OUT OF VCTRL WHILE DN IS HIGH
Bdn vctrl vss I = u(v(dn,dn_b)) * (20u)
Rhold hold vss 1meg
.ends dll_cp
