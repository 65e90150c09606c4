* KNOWN ANSWER
* A string of 1 kohm units with 57 units below code 0 and 127 above it, except that the unit from code 77
* to code 78 is 1.5 kohm: tap c is vdd (57 + c)/184.5 up to code 77 and vdd (57.5 + c)/184.5 from code 78,
* code 127 is vdd. Both DACs decode code 0 to the string's foot and code 127 to its top, off by end_error.
.param end_error=0

Vdd vdd 0 1.2
Vlo z 0 0
Xlow z z z z z z z vref_lo vdd 0 vref_dac_standin
Xhigh vdd vdd vdd vdd vdd vdd vdd vref_hi vdd 0 vref_dac_standin

.subckt vref_dac_standin code6 code5 code4 code3 code2 code1 code0 vref vdd vss
Rfoot vss n0 57k
Xw0 n0 n8 vref_dac_standin_row
Xw1 n8 n16 vref_dac_standin_row
Xw2 n16 n24 vref_dac_standin_row
Xw3 n24 n32 vref_dac_standin_row
Xw4 n32 n40 vref_dac_standin_row
Xw5 n40 n48 vref_dac_standin_row
Xw6 n48 n56 vref_dac_standin_row
Xw7 n56 n64 vref_dac_standin_row
Xw8 n64 n72 vref_dac_standin_row
Xw9 n72 n80 vref_dac_standin_row r5=1.5k
Xw10 n80 n88 vref_dac_standin_row
Xw11 n88 n96 vref_dac_standin_row
Xw12 n96 n104 vref_dac_standin_row
Xw13 n104 n112 vref_dac_standin_row
Xw14 n112 n120 vref_dac_standin_row
Xw15 n120 vdd vref_dac_standin_top
Bout vref vss V = v(code0) > 0.6 ? v(vdd) - end_error : v(n0) + end_error
.ends vref_dac_standin

.subckt vref_dac_standin_row lo hi r5=1k
R0 lo t1 1k
R1 t1 t2 1k
R2 t2 t3 1k
R3 t3 t4 1k
R4 t4 t5 1k
R5 t5 t6 {r5}
R6 t6 t7 1k
R7 t7 hi 1k
.ends vref_dac_standin_row

.subckt vref_dac_standin_top lo top
R0 lo t1 1k
R1 t1 t2 1k
R2 t2 t3 1k
R3 t3 t4 1k
R4 t4 t5 1k
R5 t5 t6 1k
R6 t6 top 1k
.ends vref_dac_standin_top
