clk_fanout bench: slave line output into nine deskew inputs
.param vc=0.60
.param tper=1250p
.param tedge=50p

* SUPPLIES
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}

* BIAS
Vvc vc_s 0 {vc}
Rvc vc_s vctrl 1k
Cvc vctrl 0 3p
Xbias vctrl vbp vddl 0 dll_bias

* DRIVE
* the drawn slave segment itself, as in the lane
Vin in_s 0 pulse(0 {vdd} 200p {tedge} {tedge} {tper/2-tedge} {tper})
Rin in_s in_b 100
Xslave in_b in vctrl vbp vddl 0 dll_slave_line

* DEVICE
Xdut in out vdd 0 clk_fanout

* LOADS
* deskew of DQ7 to DQ0 and DBI at mid code, one of them with its slicer clock loads
Vcm cm 0 {vdd}
Vcl cl 0 0
Xd0 out cl cm cl cl cl cl cl cl vctrl vbp clk0 clkb0 vddl 0 deskew
Xd1 out cl cm cl cl cl cl cl cl vctrl vbp clk1 clkb1 vddl 0 deskew
Xd2 out cl cm cl cl cl cl cl cl vctrl vbp clk2 clkb2 vddl 0 deskew
Xd3 out cl cm cl cl cl cl cl cl vctrl vbp clk3 clkb3 vddl 0 deskew
Xd4 out cl cm cl cl cl cl cl cl vctrl vbp clk4 clkb4 vddl 0 deskew
Xd5 out cl cm cl cl cl cl cl cl vctrl vbp clk5 clkb5 vddl 0 deskew
Xd6 out cl cm cl cl cl cl cl cl vctrl vbp clk6 clkb6 vddl 0 deskew
Xd7 out cl cm cl cl cl cl cl cl vctrl vbp clk7 clkb7 vddl 0 deskew
Xd8 out cl cm cl cl cl cl cl cl vctrl vbp clk8 clkb8 vddl 0 deskew
Cclk clk0 0 45f
Cclkb clkb0 0 45f

.control
set num_threads=1
tran 1p 6n
let vh = v(vdd)[0]/2
meas tran tir when v(in)=$&vh rise=3
meas tran tif when v(in)=$&vh fall=3
meas tran tof when v(out)=$&vh fall=3
meas tran tor when v(out)=$&vh rise=3
meas tran tof4 when v(out)=$&vh fall=4
let tend = tir + 1250e-12
meas tran iav avg i(Vdd) from=$&tir to=$&tend
let dly = ((tof - tir) + (tor - tif))/2*1e12
let skew = ((tof - tir) - (tor - tif))*1e12
let duty = ((tof - tor) - (tof4 - tof)/2)*1e12
* the slave segment's own share of the duty error, so the fan-out's is duty less this
let induty = ((tir - tif) - (tof4 - tof)/2)*1e12
let cur = -iav*1e6
echo "clk_fanout_delay_ps = $&dly"
echo "clk_fanout_rise_fall_skew_ps = $&skew"
echo "clk_fanout_duty_error_ps = $&duty"
echo "clk_fanout_input_duty_error_ps = $&induty"
echo "clk_fanout_current_ua = $&cur"
.endc
.end
