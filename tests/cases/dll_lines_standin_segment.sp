.subckt dll_lines_standin_segment in out vctrl vdd vss rise=200p fall=200p v0=0.1 sense=-1 supply=1.2
* KNOWN ANSWER
* rise/(v(vctrl) - v0) from an input rise to the output edge, fall/(v(vctrl) - v0) from an input fall;
* sense -1 inverts, +1 follows
* Voltages are taken against ground and the supply is a number, because node pairs in a B source double
* its run time. The bench ties vss to ground and runs at 1.2 V.

* INPUT
Bhigh high vss V = 0.5 + 0.5 * tanh((v(in) - supply/2)/50m)

* RISE RAMP
* Each ramp charges 10 fF from zero to half the supply in the set time. Its current follows the input's
* threshold crossing symmetrically and over several picoseconds, so 5 ps time steps integrate it
* without a grid error.
* Past the threshold a ramp runs on to the supply. The rise ramp is cleared only after the fall ramp has
* fired, and each clear lets go 200 mV of input before its ramp begins to charge, so the two never overlap.
Bup vss up I = (10f * supply/2 * (v(vctrl) - v0)/rise * v(high)
+ + 10f/50p * (0.5 + 0.5 * tanh((v(up) - supply/2 - 100m)/20m))) * min(1, (supply - v(up))/50m)
Bupclear up vss I = 10f/5p * v(up) * (0.5 + 0.5 * tanh((v(down) - supply/2 - 40m)/10m))
+ * (0.5 + 0.5 * tanh((supply/2 - 200m - v(in))/15m))
Cup up vss 10f
Rup up vss 1G    ; operating point only, 1 nA against 19 uA of charge

* FALL RAMP
Bdown vss down I = (10f * supply/2 * (v(vctrl) - v0)/fall * (1 - v(high))
+ + 10f/50p * (0.5 + 0.5 * tanh((v(down) - supply/2 - 100m)/20m))) * min(1, (supply - v(down))/50m)
Bdownclear down vss I = 10f/5p * v(down) * (0.5 + 0.5 * tanh((v(in) - supply/2 - 200m)/15m))
Cdown down vss 10f
Rdown down vss 1G

* OUTPUT
* high from the rise ramp's crossing to the fall ramp's
Bout out vss V = supply * (0.5 + sense * ((0.5 + 0.5 * tanh((v(up) - supply/2)/100m))
+ * (0.5 - 0.5 * tanh((v(down) - supply/2)/100m)) - 0.5))
.ends dll_lines_standin_segment
