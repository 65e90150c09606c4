* KNOWN ANSWER
* The strobe pair at each common mode (0.3, 0.6, 0.9 V) crosses rising at 250 ps and falling at 875 ps,
* every 1.25 ns. Its receiver's output rises rise_NN after the rising crossing and falls fall_NN after the
* falling one, and its supply delivers current_NN.
.param rise_03=120p
.param fall_03=131p
.param current_03=80u
.param rise_06=104p
.param fall_06=95p
.param current_06=95u
.param rise_09=98p
.param fall_09=110p
.param current_09=110u
.param swing_out=1.2

Vddl vddl 0 1.2

Vt03 t03 0 pulse(0.15 0.45 200p 100p 100p 525p 1250p)
Vc03 c03 0 pulse(0.45 0.15 200p 100p 100p 525p 1250p)
Vs03 s03 0 pulse(0 {swing_out} {240p+rise_03} 20p 20p {605p+fall_03-rise_03} 1250p)
Vdd03 vdd03 0 1.2
Rdd03 vdd03 0 {1.2/current_03}

Vt06 t06 0 pulse(0.45 0.75 200p 100p 100p 525p 1250p)
Vc06 c06 0 pulse(0.75 0.45 200p 100p 100p 525p 1250p)
Vs06 s06 0 pulse(0 {swing_out} {240p+rise_06} 20p 20p {605p+fall_06-rise_06} 1250p)
Vdd06 vdd06 0 1.2
Rdd06 vdd06 0 {1.2/current_06}

Vt09 t09 0 pulse(0.75 1.05 200p 100p 100p 525p 1250p)
Vc09 c09 0 pulse(1.05 0.75 200p 100p 100p 525p 1250p)
Vs09 s09 0 pulse(0 {swing_out} {240p+rise_09} 20p 20p {605p+fall_09-rise_09} 1250p)
Vdd09 vdd09 0 1.2
Rdd09 vdd09 0 {1.2/current_09}
