* KNOWN ANSWER
* The victim at the memory pad rests at 41 mV and carries 1.1 V from 400 to 950 ps after tlaunch; the
* pulses from the neighbours peak at -25 mV (a, 600 ps) and +15 mV (b, 700 ps) on the same rest.
.param rest=0.041

Vv mv_v 0 pwl(0 {rest} {tlaunch+350p} {rest} {tlaunch+400p} {rest+1.1} {tlaunch+950p} {rest+1.1}
+ {tlaunch+1000p} {rest})
Va mv_a 0 pwl(0 {rest} {tlaunch+500p} {rest} {tlaunch+600p} {rest-0.025} {tlaunch+700p} {rest})
Vb mv_b 0 pwl(0 {rest} {tlaunch+600p} {rest} {tlaunch+700p} {rest+0.015} {tlaunch+800p} {rest})
