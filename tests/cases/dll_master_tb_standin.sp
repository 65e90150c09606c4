* KNOWN ANSWER
* Ideal edges on every node dll_master_tb reads, through the instance names it reads them by:
* lock rises 40 ns after start is released (3.05 ns), vctrl settles at 0.52 V, tap3 follows lin by a period
* plus tap_rise (rising edges) and tap_fall (falling edges), fb follows refp by a period plus fb_early before
* 42.26 ns, fb_first to 49.76 ns, fb_second to 59.76 ns and fb_last after, and the slave's sout falls slave_rise
* after a rising sin and rises slave_fall after a falling one. ncor ramps from 0.58 V at 20 ns to 0.55 V at
* 30 ns and then holds, but for a triangle of ncor_bump (either sign) from ncor_at to ncor_at + 2 ns, peak
* 1 ns in. With ncor_wobble set, a triangle of that height repeats every 10 ns for the whole run.
.param lock_at=43.05n
.param lock_swing=1.2
.param tap_rise=14p
.param tap_fall=6p
.param fb_early=40p
.param fb_first=9p
.param fb_second=-5p
.param fb_last=3p
.param fb_swing=1.2
.param slave_rise=320p
.param slave_fall=309p
.param slave_swing=1.2
.param ncor_bump=3m
.param ncor_at=40n
.param ncor_wobble=0

Vlock lock 0 pwl(0 0 {lock_at-10p} 0 {lock_at+10p} {lock_swing})
Vvc vctrl 0 pwl(0 0.8 30n 0.8 40n 0.52)
Xdll dll_master_standin
Vsin sin 0 pulse(0 1.2 0.8n 20p 20p 605p 1250p)
Vsout sout 0 pulse({slave_swing} 0 {0.8n+slave_rise} 20p 20p {605p+slave_fall-slave_rise} 1250p)

* MASTER LINE AND PFD INPUTS
* Edges cross mid-supply half way up their 20 ps ramps. fb switches between its four copies while all
* four are high, 300 ps after a refp rise.
.subckt dll_master_standin
Vlin lin 0 pulse(0 1.2 0.6n 20p 20p 605p 1250p)
Vtap tap3 0 pulse(0 1.2 {0.6n+tap_rise} 20p 20p {605p+tap_fall-tap_rise} 1250p)
Vref refp 0 pulse(0 1.2 0.7n 20p 20p 605p 1250p)
V0 fb0 0 pulse(0 {fb_swing} {0.7n+fb_early} 20p 20p 605p 1250p)
V1 fb1 0 pulse(0 {fb_swing} {0.7n+fb_first} 20p 20p 605p 1250p)
V2 fb2 0 pulse(0 {fb_swing} {0.7n+fb_second} 20p 20p 605p 1250p)
V3 fb3 0 pulse(0 {fb_swing} {0.7n+fb_last} 20p 20p 605p 1250p)
Bfb fb 0 V = time < 42.26n ? v(fb0) : (time < 49.76n ? v(fb1) : (time < 59.76n ? v(fb2) : v(fb3)))
Xcp dll_cp_standin
.ends dll_master_standin

* PUMP CORRECTION
.subckt dll_cp_standin
Vset set 0 pwl(0 0.58 20n 0.58 30n 0.55 {ncor_at} 0.55 {ncor_at+1n} {0.55+ncor_bump} {ncor_at+2n} 0.55)
Vwob wob 0 pulse(0 {ncor_wobble} 0 5n 5n 0 10n)
Bncor ncor 0 V = v(set) + v(wob)
.ends dll_cp_standin
