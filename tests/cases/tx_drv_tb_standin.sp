* KNOWN ANSWER
* The ports tx_drv_tb measures, by its source names. The pad sources see 40 ohm (pull-up) and 38 ohm
* (pull-down) and 0.5 uA of leakage in tri-state. Each swept driver device carries 1 mA/V above its
* threshold (0.4 V for the NMOS gate, below 0.85 V for the PMOS gate), so 1 % of the current at full
* drive is reached at 408 and 841.5 mV. The pad rises at 2, 4, 6 and 8 ns: pd falls through vtn there and
* pu_b through vtp riseK later. It falls at 3, 5, 7 and 9 ns: pu_b rises through vtp there and pd through
* vtn fallK later. swing scales pd.
.param rise1=35p
.param rise2=28p
.param rise3=41p
.param rise4=30p
.param fall1=22p
.param fall2=45p
.param fall3=33p
.param fall4=39p
.param swing=1.2
.param vtn={0.4 + 0.01*(1.2 - 0.4)}
.param vtp={0.85 - 0.01*0.85}

Vdd vdd 0 1.2

* IMPEDANCE AND LEAKAGE
Vpad_pu pad_pu 0 dc 0.6 ac 1
Rpu pad_pu 0 40
Vpad_pd pad_pd 0 dc 0.6 ac 1
Rpd pad_pd 0 38
Vpad_z pad_z 0 0.6
Rz pad_z 0 1.2meg

* THRESHOLDS
Vgn gate_n 0 0
Vpad_n pad_n 0 0.6
Bn pad_n 0 I = 1m*max(0, v(gate_n) - 0.4)
Vgp gate_p 0 0
Vpad_p pad_p 0 0.6
Bp pad_p 0 I = 1m*max(0, 0.85 - v(gate_p))

* PREDRIVER OUTPUTS
Bpd pd 0 V = v(pd0)*swing/1.2
Vpd pd0 0 PWL(0 1.2
+ {2n-10p} 1.2 2n {vtn} {2n+10p} 0 {3n+fall1-10p} 0 {3n+fall1} {vtn} {3n+fall1+10p} 1.2
+ {4n-10p} 1.2 4n {vtn} {4n+10p} 0 {5n+fall2-10p} 0 {5n+fall2} {vtn} {5n+fall2+10p} 1.2
+ {6n-10p} 1.2 6n {vtn} {6n+10p} 0 {7n+fall3-10p} 0 {7n+fall3} {vtn} {7n+fall3+10p} 1.2
+ {8n-10p} 1.2 8n {vtn} {8n+10p} 0 {9n+fall4-10p} 0 {9n+fall4} {vtn} {9n+fall4+10p} 1.2)
Vpu pu_b 0 PWL(0 1.2
+ {2n+rise1-10p} 1.2 {2n+rise1} {vtp} {2n+rise1+10p} 0 {3n-10p} 0 3n {vtp} {3n+10p} 1.2
+ {4n+rise2-10p} 1.2 {4n+rise2} {vtp} {4n+rise2+10p} 0 {5n-10p} 0 5n {vtp} {5n+10p} 1.2
+ {6n+rise3-10p} 1.2 {6n+rise3} {vtp} {6n+rise3+10p} 0 {7n-10p} 0 7n {vtp} {7n+10p} 1.2
+ {8n+rise4-10p} 1.2 {8n+rise4} {vtp} {8n+rise4+10p} 0 {9n-10p} 0 9n {vtp} {9n+10p} 1.2)
