* KNOWN ANSWER
* clk crosses mid-supply rising at 1.025 ns + E 1.25 ns. Word k is loaded q_delay after edge 10 + 8k and
* carries bits 2 + 8k to 9 + 8k of deser8_tb's sent list on q0 to q7, word 7 being held on. rdclk rises
* rdclk_delay after edges 14 + 8k and falls 5 ns later. The supply delivers 100 uA. flip = 1 moves the
* fall of q3 at word 2 to word 3, so word 2 carries one wrong bit.
.param q_delay=180p
.param rdclk_delay=240p
.param flip=0
.param swing=1.2

Vdd vdd 0 1.2
Rdd vdd 0 12k
Vck clk 0 pulse(0 1.2 1n 50p 50p 575p 1.25n)
Vrd rdclk 0 pulse(0 {swing} {18.525n+rdclk_delay-10p} 20p 20p 4980p 10n)

Vq0 q0 0 pwl(0 0
+ {33.525n+q_delay-10p} 0 {33.525n+q_delay+10p} 1.2
+ {83.525n+q_delay-10p} 1.2 {83.525n+q_delay+10p} 0)
Vq1 q1 0 pwl(0 0
+ {43.525n+q_delay-10p} 0 {43.525n+q_delay+10p} 1.2
+ {53.525n+q_delay-10p} 1.2 {53.525n+q_delay+10p} 0
+ {73.525n+q_delay-10p} 0 {73.525n+q_delay+10p} 1.2
+ {83.525n+q_delay-10p} 1.2 {83.525n+q_delay+10p} 0)
Vq2 q2 0 pwl(0 0
+ {23.525n+q_delay-10p} 0 {23.525n+q_delay+10p} 1.2
+ {43.525n+q_delay-10p} 1.2 {43.525n+q_delay+10p} 0
+ {53.525n+q_delay-10p} 0 {53.525n+q_delay+10p} 1.2)
Vq3 q3 0 pwl(0 0
+ {23.525n+q_delay-10p} 0 {23.525n+q_delay+10p} 1.2
+ {33.525n+q_delay+flip*10n-10p} 1.2 {33.525n+q_delay+flip*10n+10p} 0
+ {53.525n+q_delay-10p} 0 {53.525n+q_delay+10p} 1.2
+ {63.525n+q_delay-10p} 1.2 {63.525n+q_delay+10p} 0
+ {73.525n+q_delay-10p} 0 {73.525n+q_delay+10p} 1.2)
Vq4 q4 0 pwl(0 0
+ {13.525n+q_delay-10p} 0 {13.525n+q_delay+10p} 1.2
+ {23.525n+q_delay-10p} 1.2 {23.525n+q_delay+10p} 0
+ {43.525n+q_delay-10p} 0 {43.525n+q_delay+10p} 1.2
+ {53.525n+q_delay-10p} 1.2 {53.525n+q_delay+10p} 0
+ {63.525n+q_delay-10p} 0 {63.525n+q_delay+10p} 1.2
+ {73.525n+q_delay-10p} 1.2 {73.525n+q_delay+10p} 0
+ {83.525n+q_delay-10p} 0 {83.525n+q_delay+10p} 1.2)
Vq5 q5 0 pwl(0 0
+ {73.525n+q_delay-10p} 0 {73.525n+q_delay+10p} 1.2
+ {83.525n+q_delay-10p} 1.2 {83.525n+q_delay+10p} 0)
Vq6 q6 0 pwl(0 0
+ {33.525n+q_delay-10p} 0 {33.525n+q_delay+10p} 1.2
+ {43.525n+q_delay-10p} 1.2 {43.525n+q_delay+10p} 0
+ {53.525n+q_delay-10p} 0 {53.525n+q_delay+10p} 1.2
+ {63.525n+q_delay-10p} 1.2 {63.525n+q_delay+10p} 0)
Vq7 q7 0 pwl(0 0
+ {33.525n+q_delay-10p} 0 {33.525n+q_delay+10p} 1.2
+ {43.525n+q_delay-10p} 1.2 {43.525n+q_delay+10p} 0
+ {53.525n+q_delay-10p} 0 {53.525n+q_delay+10p} 1.2
+ {73.525n+q_delay-10p} 1.2 {73.525n+q_delay+10p} 0)
