.subckt dll_cp up up_b dn dn_b start vctrl hold vdd vss
* KNOWN ANSWER
* 1 % inside 0.34 to 0.86 V, 10 % outside: mismatch 1.00 %

* UP, INTO VCTRL WHILE UP IS HIGH
Bup vdd vctrl I = u(v(up,up_b)) * (20u)

* DN, OUT OF VCTRL WHILE DN IS HIGH
Bdn vctrl vss I = u(v(dn,dn_b)) * (20u*(1.01 + 0.09*u(0.34-v(vctrl,vss)) + 0.09*u(v(vctrl,vss)-0.86)))
Rhold hold vss 1meg
.ends dll_cp
