* KNOWN ANSWER
* The host pad strobe crosses zero rising strobe_rise after tlaunch and falling strobe_fall after
* tlaunch + tui, in a clock running from two periods earlier. The victim rests at 137 mV and carries
* 800 mV from 150 to 700 ps after tlaunch; the pulses from the neighbours peak at +30 mV (a, 300 ps) and
* -20 mV (b, 400 ps) on the same rest.
.param strobe_rise=62.5p
.param strobe_fall=71p
.param swing=1.2

Vt dqst 0 pulse(0 {swing} {tlaunch-2500p+strobe_rise-10p} 20p 20p {605p+strobe_fall-strobe_rise} 1250p)
Vc dqsc 0 pulse({swing} 0 {tlaunch-2500p+strobe_rise-10p} 20p 20p {605p+strobe_fall-strobe_rise} 1250p)
Vv dq_v 0 pwl(0 0.137 {tlaunch+100p} 0.137 {tlaunch+150p} 0.937 {tlaunch+700p} 0.937 {tlaunch+750p} 0.137)
Va dq_a 0 pwl(0 0.137 {tlaunch+200p} 0.137 {tlaunch+300p} 0.167 {tlaunch+400p} 0.137)
Vb dq_b 0 pwl(0 0.137 {tlaunch+300p} 0.137 {tlaunch+400p} 0.117 {tlaunch+500p} 0.137)
