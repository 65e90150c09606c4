* KNOWN ANSWER
* The line is a lossless 50 ohm line of delay then a matched resistive pad of loss dB, between
* channel_tb's 50 ohm source and load. The quiet line's near and far ends carry bumps of next_mv and
* fext_mv.
.param loss=2
.param delay=23p
.param next_mv=12
.param fext_mv=-7
.param gain={pow(10, loss/20)}

Vsrc src 0 dc 0 ac 1 pulse(0 1.2 100p 30p 30p 5n 20n)
Rsrc src v_in 50
Tline v_in 0 mid 0 z0=50 td={delay}
Rshunt1 mid 0 {50*(gain + 1)/(gain - 1)}
Rseries mid v_out {50*(gain*gain - 1)/(2*gain)}
Rshunt2 v_out 0 {50*(gain + 1)/(gain - 1)}
Rload v_out 0 50
Vnext xv_in 0 pwl(0 0 200p 0 300p {next_mv*1m} 400p 0)
Vfext xv_out 0 pwl(0 0 300p 0 400p {fext_mv*1m} 500p 0)
