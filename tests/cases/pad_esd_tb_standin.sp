* KNOWN ANSWER
* pad_esd_tb's 50 ohm probe into a pad of cap in parallel with leak, so the figure is cap whatever leak
.param cap=310f
.param leak=2k

Vbias bias 0 dc 0.6 ac 1
Rbias bias pad 50
Cpad pad 0 {cap}
Rpad pad 0 {leak}
