* KNOWN ANSWER
* Every node is an ideal 800 MHz square wave with 20 ps edges, as a delay after the input's own edges,
* so every crossing is exact. tap3 follows lin by a period times vknown / vctrl, so the bisection must
* end at vknown. f0 follows in by 400 ps with the coarse segment bypassed and by step_rise and step_fall
* more with it in (cs above mid-supply).
.param vknown=0.55
.param step_rise=300p
.param step_fall=320p
.param f0_swing=1.2

.func sq(t, a, w) {1.2*max(0, min(1, min((t - a - 1.25n*floor((t - a)/1.25n))/20p, (w - (t - a - 1.25n*floor((t - a)/1.25n)))/20p)))*(t > a ? 1 : 0)}

Vdd vdd 0 1.2
Vvc vc_s 0 0.6
Rvc vc_s vctrl 1k
Vcs cs_s 0 0
Rcs cs_s cs 1k

Blin lin 0 V = sq(time, 1n, 625p)
Btap3 tap3 0 V = sq(time, 1n + 1.25n*{vknown}/max(v(vctrl), 0.05), 625p)
Bin in 0 V = sq(time, 1n, 625p)

.subckt standin_deskew in cs vdd
Bc0 c0 0 V = sq(time, 1.03n, 625p)
Bp p 0 V = sq(time, 1.2n, 625p)
Bq q 0 V = sq(time, 1.2n, 625p)
Bs s 0 V = sq(time, 1.36n + (v(cs) > 0.6 ? {step_rise} : 0), 625p + (v(cs) > 0.6 ? {step_fall - step_rise} : 0))
Bf0 f0 0 V = {f0_swing/1.2}*sq(time, 1.4n + (v(cs) > 0.6 ? {step_rise} : 0), 625p + (v(cs) > 0.6 ? {step_fall - step_rise} : 0))
.ends standin_deskew
Xdut in cs vdd standin_deskew
