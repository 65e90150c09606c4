.subckt dll_cp up up_b dn dn_b start vctrl hold vdd vss
* KNOWN ANSWER
* dn 20 uA, up 20 uA plus 8 %/V below 0.85 V: worst 4.00 % at 0.35 V

* UP, INTO VCTRL WHILE UP IS HIGH
Bup vdd vctrl I = u(v(up,up_b)) * (20u*(1 + 0.08*(0.85-v(vctrl,vss))))

* DN, OUT OF VCTRL WHILE DN IS HIGH
Bdn vctrl vss I = u(v(dn,dn_b)) * (20u)
Rhold hold vss 1meg
.ends dll_cp
