tx_drv impedance and tx_predrv break-before-make

Vdd vdd 0 {vdd}

* IMPEDANCE
* Each side is held on by its own predriver, and the pad is set to vdd/2.
Rhi vdd din_hi 1k
Rlo din_lo 0 1k
Roe vdd oe 1k
Rz oe_z 0 1k
Xpre_pu din_hi oe pu_b_pu pd_pu vdd 0 tx_predrv
Xdrv_pu pu_b_pu pd_pu pad_pu vdd 0 tx_drv
Vpad_pu pad_pu 0 dc {vdd/2} ac 1
Xpre_pd din_lo oe pu_b_pd pd_pd vdd 0 tx_predrv
Xdrv_pd pu_b_pd pd_pd pad_pd vdd 0 tx_drv
Vpad_pd pad_pd 0 dc {vdd/2} ac 1

* TRI-STATE
Xpre_z din_hi oe_z pu_b_z pd_z vdd 0 tx_predrv
Xdrv_z pu_b_z pd_z pad_z vdd 0 tx_drv
Vpad_z pad_z 0 {vdd/2}

* DEVICE THRESHOLDS
* A driver device counts as on above 1 % of its full-drive current at
* pad = vdd/2. The gates are swept here, the other side held off.
Vgn gate_n 0 0
Vgp_off vdd gate_p_off 0
Xdrv_n gate_p_off gate_n pad_n vdd 0 tx_drv
Vpad_n pad_n 0 {vdd/2}
Vgp gate_p 0 0
Vgn_off gate_n_off 0 0
Xdrv_p gate_p gate_n_off pad_p vdd 0 tx_drv
Vpad_p pad_p 0 {vdd/2}

* SWITCHING
* din gives single bits, pairs and a long run of each level.
Vdin src_din 0 PWL(0 0 1.98n 0 2.02n {vdd} 2.605n {vdd} 2.645n 0 3.23n 0 3.27n {vdd} 4.48n {vdd} 4.52n 0 5.73n 0 5.77n {vdd} 6.355n {vdd} 6.395n 0 8.23n 0 8.27n {vdd} 9.48n {vdd} 9.52n 0)
Rdin src_din din 50
Xpre din oe pu_b pd vdd 0 tx_predrv
Xdrv pu_b pd pad vdd 0 tx_drv
Cpad pad 0 200f
Cline0 pad 0 1p
Rline pad far 25
Cfar far 0 200f

.control
set num_threads=1

* IMPEDANCE
ac lin 1 1k 1k
let tx_ron_pu_ohm = 1/mag(i(vpad_pu))
let tx_ron_pd_ohm = 1/mag(i(vpad_pd))
echo "tx_ron_pu_ohm = $&tx_ron_pu_ohm"
echo "tx_ron_pd_ohm = $&tx_ron_pd_ohm"

* TRI-STATE LEAKAGE
op
let tx_hiz_leak_ua = abs(i(vpad_z))/1u
echo "tx_hiz_leak_ua = $&tx_hiz_leak_ua"
let full = v(vdd)
set full = "$&full"

* THRESHOLDS
* Values that later analyses need are carried as variables, because each
* analysis opens a new plot.
dc Vgn 0 1.3 1m
let i_n = abs(i(vpad_n))
let i_n_on = -1
meas dc i_n_on find i_n when v(gate_n)=$full
let level_n = i_n_on/100
let vt_n = -1
meas dc vt_n when i_n=$&level_n rise=1
set vt_n = "$&vt_n"
let bad = (i_n_on lt 0) + (vt_n lt 0)
set bad = "$&bad"
dc Vgp 0 1.3 1m
let i_p = abs(i(vpad_p))
let i_p_on = -1
meas dc i_p_on find i_p at=0
let level_p = i_p_on/100
let vt_p = -1
meas dc vt_p when i_p=$&level_p fall=1
set vt_p = "$&vt_p"
let failed = $bad + (i_p_on lt 0) + (vt_p lt 0)
set failed = "$&failed"
let tx_drv_vt_n_mv = $vt_n*1000
let tx_drv_vt_p_mv = vt_p*1000
echo "tx_drv_vt_n_mv = $&tx_drv_vt_n_mv"
echo "tx_drv_vt_p_mv = $&tx_drv_vt_p_mv"

* BREAK-BEFORE-MAKE
* Pad rising: pd must cross vt_n before pu_b crosses vt_p. Pad falling:
* pu_b must cross vt_p before pd crosses vt_n. Four of each are taken.
tran 1p 11n
let failed = $failed
let gap = 1
foreach k 1 2 3 4
  let pd_off = -1
  let pu_on = -1
  let pu_off = -1
  let pd_on = -1
  meas tran pd_off when v(pd)=$vt_n fall=$k
  meas tran pu_on when v(pu_b)=$vt_p fall=$k
  meas tran pu_off when v(pu_b)=$vt_p rise=$k
  meas tran pd_on when v(pd)=$vt_n rise=$k
  if pd_off lt -0.5 | pu_on lt -0.5 | pu_off lt -0.5 | pd_on lt -0.5
    let failed = failed + 1
  end
  if pu_on - pd_off lt gap
    let gap = pu_on - pd_off
  end
  if pd_on - pu_off lt gap
    let gap = pd_on - pu_off
  end
end
let tx_predrv_bbm_ps = gap/1p - 1e6*failed
echo "tx_predrv_bbm_ps = $&tx_predrv_bbm_ps"
.endc
.end
