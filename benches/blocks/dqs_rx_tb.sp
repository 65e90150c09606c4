dqs_rx bench: strobe pair at three common modes into the slave line load
.param vc=0.60
.param swing=0.15
.param tper=1250p
.param tedge=100p

* SUPPLIES
Vdd03 vdd03 0 {vdd}
Vdd06 vdd06 0 {vdd}
Vdd09 vdd09 0 {vdd}
Vddl vddl 0 {vdd}
Ven en_s 0 {vdd}
Ren en_s en 1k

* SLAVE LINE BIAS
Vvc vc_s 0 {vc}
Rvc vc_s vctrl 1k
Cvc vctrl 0 3p
Xbias vctrl vbp vddl 0 dll_bias

* STROBE SOURCES
* 40 ohm memory driver, 100 ps edges, 200 fF pad and ESD at the receiver
.subckt strobe_src t c cm=0.6
Vt st 0 pulse({cm-swing} {cm+swing} 200p {tedge} {tedge} {tper/2-tedge} {tper})
Vc sc 0 pulse({cm+swing} {cm-swing} 200p {tedge} {tedge} {tper/2-tedge} {tper})
Rt st t 40
Rc sc c 40
Ct t 0 200f
Cc c 0 200f
.ends strobe_src
Xs03 t03 c03 strobe_src cm=0.3
Xs06 t06 c06 strobe_src cm=0.6
Xs09 t09 c09 strobe_src cm=0.9

* RECEIVERS
Xr03 t03 c03 en s03 vdd03 0 dqs_rx
Xr06 t06 c06 en s06 vdd06 0 dqs_rx
Xr09 t09 c09 en s09 vdd09 0 dqs_rx

* LOADS
* first cell of dll_slave_line and its wire
Xl03 s03 l03 vctrl vbp vddl 0 dll_cell
Xl06 s06 l06 vctrl vbp vddl 0 dll_cell
Xl09 s09 l09 vctrl vbp vddl 0 dll_cell
Cw03 s03 0 5f
Cw06 s06 0 5f
Cw09 s09 0 5f

.control
set num_threads=1
tran 1p 10n
let vh = v(vddl)[0]/2

* COMMON MODE 0.3 V
let d03 = v(t03) - v(c03)
meas tran tr03 trig d03 val=0 rise=5 targ v(s03) val=$&vh rise=5
meas tran tf03 trig d03 val=0 fall=5 targ v(s03) val=$&vh fall=5
meas tran ra03 when v(s03)=$&vh rise=5
meas tran fa03 when v(s03)=$&vh fall=5
meas tran rb03 when v(s03)=$&vh rise=6
meas tran i03 avg i(Vdd03) from=$&ra03 to=$&rb03
let dly03 = (tr03 + tf03)/2*1e12
let skew03 = (tr03 - tf03)*1e12
let duty03 = ((fa03 - ra03) - (rb03 - ra03)/2)*1e12
let cur03 = -i03*1e6
echo "dqs_rx_delay_cm03_ps = $&dly03"
echo "dqs_rx_rise_fall_skew_cm03_ps = $&skew03"
echo "dqs_rx_duty_error_cm03_ps = $&duty03"
echo "dqs_rx_current_cm03_ua = $&cur03"

* COMMON MODE 0.6 V
let d06 = v(t06) - v(c06)
meas tran tr06 trig d06 val=0 rise=5 targ v(s06) val=$&vh rise=5
meas tran tf06 trig d06 val=0 fall=5 targ v(s06) val=$&vh fall=5
meas tran ra06 when v(s06)=$&vh rise=5
meas tran fa06 when v(s06)=$&vh fall=5
meas tran rb06 when v(s06)=$&vh rise=6
meas tran i06 avg i(Vdd06) from=$&ra06 to=$&rb06
let dly06 = (tr06 + tf06)/2*1e12
let skew06 = (tr06 - tf06)*1e12
let duty06 = ((fa06 - ra06) - (rb06 - ra06)/2)*1e12
let cur06 = -i06*1e6
echo "dqs_rx_delay_cm06_ps = $&dly06"
echo "dqs_rx_rise_fall_skew_cm06_ps = $&skew06"
echo "dqs_rx_duty_error_cm06_ps = $&duty06"
echo "dqs_rx_current_cm06_ua = $&cur06"

* COMMON MODE 0.9 V
let d09 = v(t09) - v(c09)
meas tran tr09 trig d09 val=0 rise=5 targ v(s09) val=$&vh rise=5
meas tran tf09 trig d09 val=0 fall=5 targ v(s09) val=$&vh fall=5
meas tran ra09 when v(s09)=$&vh rise=5
meas tran fa09 when v(s09)=$&vh fall=5
meas tran rb09 when v(s09)=$&vh rise=6
meas tran i09 avg i(Vdd09) from=$&ra09 to=$&rb09
let dly09 = (tr09 + tf09)/2*1e12
let skew09 = (tr09 - tf09)*1e12
let duty09 = ((fa09 - ra09) - (rb09 - ra09)/2)*1e12
let cur09 = -i09*1e6
echo "dqs_rx_delay_cm09_ps = $&dly09"
echo "dqs_rx_rise_fall_skew_cm09_ps = $&skew09"
echo "dqs_rx_duty_error_cm09_ps = $&duty09"
echo "dqs_rx_current_cm09_ua = $&cur09"

* WORST OVER COMMON MODE
let dlymax = max(max(dly03, dly06), dly09)
let dutymax = max(max(abs(duty03), abs(duty06)), abs(duty09))
let curmax = max(max(cur03, cur06), cur09)
echo "dqs_rx_delay_ps = $&dlymax"
echo "dqs_rx_duty_error_ps = $&dutymax"
echo "dqs_rx_current_ua = $&curmax"
.endc
.end
