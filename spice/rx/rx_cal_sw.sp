.subckt rx_cal_sw dq vref cal vdd vss
* cal = 1 shorts dq to vref (offset calibration); cal = 0 leaves dq free.

* CAL_B INVERTER
Xip calb cal vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xin calb cal vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* TRANSMISSION GATE
* about 300 ohm at mid rail: 1.5 pF of DQ line to 1 mV of vref in about 4 ns
Xtn dq cal vref vss sg13_lv_nmos w=12u l=0.13u ng=6
Xtp dq calb vref vdd sg13_lv_pmos w=24u l=0.13u ng=12
.ends rx_cal_sw
