interposer_3mm loss, delay and crosstalk
* SUPPLY
Vdd vdd 0 {vdd}

* LINE ALONE, 50 OHM PORTS
Vsrc src 0 dc 0 ac 1 pulse(0 {vdd} 100p 30p 30p 5n 20n)
Rsrc src v_in 50
Ra_in a_in 0 50
Rb_in b_in 0 50
Ra_out a_out 0 50
Rb_out b_out 0 50
Rload v_out 0 50
Xline a_in v_in b_in a_out v_out b_out 0 interposer_3mm

* CROSSTALK, PAD LOADS
* Aggressor a steps 0 to vdd from its 40 ohm source, v and b are held low by
* theirs, and every far end sees only its pad.
Vagg agg 0 pulse(0 {vdd} 100p 30p 30p 5n 20n)
Rxa agg xa_in 40
Rxv xv_in 0 40
Rxb xb_in 0 40
Xpad_a_in xa_in vdd 0 pad_esd
Xpad_v_in xv_in vdd 0 pad_esd
Xpad_b_in xb_in vdd 0 pad_esd
Xpad_a_out xa_out vdd 0 pad_esd
Xpad_v_out xv_out vdd 0 pad_esd
Xpad_b_out xb_out vdd 0 pad_esd
Xcoupled xa_in xv_in xb_in xa_out xv_out xb_out 0 interposer_3mm

.control
set num_threads=1

* LOSS
ac lin 1 800meg 800meg
let loss = -20 * log10(abs(2 * v(v_out)))
echo "chan_loss_800mhz_db = $&loss"

* DELAY AND CROSSTALK
tran 0.5p 3n 0 1p
meas tran in_final_v find v(v_in) at=2.9n
meas tran out_final_v find v(v_out) at=2.9n
let in_half = in_final_v / 2
let out_half = out_final_v / 2
meas tran t_in_s when v(v_in)=$&in_half rise=1
meas tran t_out_s when v(v_out)=$&out_half rise=1
let delay = (t_out_s - t_in_s) * 1e12
echo "chan_delay_ps = $&delay"
let next = 1e3 * vecmax(abs(v(xv_in)))
let fext = 1e3 * vecmax(abs(v(xv_out)))
echo "chan_next_peak_mv = $&next"
echo "chan_fext_peak_mv = $&fext"
.endc
.end
