* KNOWN ANSWER
* One steering pulse on each pair, ramps of 20 ps. The early ramp of each edge
* starts at 7.5 ns (on) or 7.62 ns (off) and the late one follows by delay,
* so that the two cross at the voltage given: below mid-supply for up/up_b,
* whose falling ramp leads, above it for dn/dn_b, whose rising ramp leads.
.param up_on=0.12
.param up_off=0.27
.param dn_on=1.05
.param dn_off=0.9
.param stuck=0
.param ramp=20p
.param dup_on={ramp*(1 - 2*up_on/1.2)}
.param dup_off={ramp*(1 - 2*up_off/1.2)}
.param ddn_on={ramp*(2*dn_on/1.2 - 1)}
.param ddn_off={ramp*(2*dn_off/1.2 - 1)}
.param high={stuck > 0 ? 0 : 1.2}

Vdd vdd 0 1.2
Vup up 0 pwl(0 0 {7.5n+dup_on} 0 {7.5n+dup_on+ramp} {high} 7.62n {high} {7.62n+ramp} 0)
Vupb up_b 0 pwl(0 1.2 7.5n 1.2 {7.5n+ramp} 0 {7.62n+dup_off} 0 {7.62n+dup_off+ramp} 1.2)
Vdn dn 0 pwl(0 0 7.5n 0 {7.5n+ramp} 1.2 {7.62n+ddn_off} 1.2 {7.62n+ddn_off+ramp} 0)
Vdnb dn_b 0 pwl(0 1.2 {7.5n+ddn_on} 1.2 {7.5n+ddn_on+ramp} 0 7.62n 0 {7.62n+ramp} 1.2)
