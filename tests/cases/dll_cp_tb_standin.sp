* KNOWN ANSWER
* vctrl is set by a source at the instants dll_cp_tb reads it: 600, 600.003, 600.001 mV at 2.5, 4.5 and
* 6.5 ns (quiet drift 3 uV, reset pulse offset -5 uV), up_before and up_after at 7.5 and 10.5 ns,
* 610.5 mV and dn_after at 11.5 and 14.5 ns. The pump's output current is a 200 ps pulse of up_current
* from 8.0 ns and of -dn_current from 12.0 ns, and the supply delivers 100 uA.
.param up_before=0.610
.param up_after=0.6105
.param dn_after=0.6098
.param up_current=23u
.param dn_current=19u

vsup vdd 0 1.2
rsup vdd 0 12k
vvc vctrl 0 pwl(0 0.6 2.5n 0.6 4.5n 0.600003 6.5n 0.600001 7.5n {up_before} 10.5n {up_after}
+ 11.5n 0.6105 14.5n {dn_after})
vm vpin vctrl 0
iout 0 vpin pwl(0 0 8.0n 0 8.01n {up_current} 8.2n {up_current} 8.21n 0 12.0n 0 12.01n {-dn_current}
+ 12.2n {-dn_current} 12.21n 0)
