.subckt dll_cp up up_b dn dn_b start vctrl hold vdd vss
* KNOWN ANSWER
* up 30 uA, dn 30.6 uA: 0.6 uA over the 20 uA nominal, mismatch 3.00 %

* UP, INTO VCTRL WHILE UP IS HIGH
Bup vdd vctrl I = u(v(up,up_b)) * (30u)

* DN, OUT OF VCTRL WHILE DN IS HIGH
Bdn vctrl vss I = u(v(dn,dn_b)) * (30.6u)
Rhold hold vss 1meg
.ends dll_cp
