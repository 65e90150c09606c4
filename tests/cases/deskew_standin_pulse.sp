.subckt deskew_standin_pulse out vss rise=300p fall=300p sense=1 supply=1.2
* KNOWN ANSWER
* The bench's in crosses mid-supply rising at 225 ps and falling at 850 ps, every 1250 ps. out crosses
* rise after each rising crossing of in and fall after each falling one, rising with it for sense +1 and
* falling for sense -1, on 50 ps edges.
Vout out vss pulse({supply*(1 - sense)/2} {supply*(1 + sense)/2} {200p + rise} 50p 50p {575p + fall - rise} 1250p)
.ends deskew_standin_pulse
