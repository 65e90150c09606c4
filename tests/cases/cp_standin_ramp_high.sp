.subckt dll_cp up up_b dn dn_b start vctrl hold vdd vss
* KNOWN ANSWER
* up 20 uA, dn 20 uA plus 6 %/V above 0.35 V: worst 3.00 % at 0.85 V

* UP, INTO VCTRL WHILE UP IS HIGH
Bup vdd vctrl I = u(v(up,up_b)) * (20u)

* DN, OUT OF VCTRL WHILE DN IS HIGH
Bdn vctrl vss I = u(v(dn,dn_b)) * (20u*(1 + 0.06*(v(vctrl,vss)-0.35)))
Rhold hold vss 1meg
.ends dll_cp
