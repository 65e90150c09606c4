* KNOWN ANSWER
* The pump's output carries a steady current whose charge per 1.25 ns cycle is
* charge + gain x off (aC, gain in aC/ps), off being dll_pfd_cp_tb's fb offset.
.param charge=-30
.param gain=15

Vdd vdd 0 1.2
Vm vp vh 0
Vh vh 0 {vch}
Icp 0 vp dc {(charge + gain*off*1e12)*1e-18/1.25e-9}
