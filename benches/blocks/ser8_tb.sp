ser8 through tx_predrv and tx_drv into the pad and line stand-in

* SUPPLIES
* The TX has its own source so its charge can be counted alone.
Vtx vdd_tx 0 {vdd}
Vbench vdd_bench 0 {vdd}

* CLOCKS
* Rising ck800 edges (50 %) at 1.0 ns + k * 1.25 ns, called R0, R1, ...
Vck src_ck 0 pulse(0 {vdd} 0.98n 40p 40p 585p 1.25n)
Vckb src_ckb 0 pulse({vdd} 0 0.98n 40p 40p 585p 1.25n)
Rck src_ck ck800 50
Rckb src_ckb ck800_b 50

* RESET
* rst_b rises in the middle of the low phase before R4, so ck200 rises on R5.
Vrst src_rst 0 PWL(0 0 5.6675n 0 5.7075n {vdd})
Rrst src_rst rst_b 50

* WORDS
* Word k changes 400 ps after the rising ck800 edge R(5+4k) on which ck200
* rises, and is taken on R(7+4k). 55 55 AA AA B4 2D F7 08, then 00.
Vd0 src_d0 0 PWL(0 0 7.630n 0 7.670n {vdd} 17.630n {vdd} 17.670n 0 32.630n 0 32.670n {vdd} 42.630n {vdd} 42.670n 0)
Vd1 src_d1 0 PWL(0 0 17.630n 0 17.670n {vdd} 27.630n {vdd} 27.670n 0 37.630n 0 37.670n {vdd} 42.630n {vdd} 42.670n 0)
Vd2 src_d2 0 PWL(0 0 7.630n 0 7.670n {vdd} 17.630n {vdd} 17.670n 0 27.630n 0 27.670n {vdd} 42.630n {vdd} 42.670n 0)
Vd3 src_d3 0 PWL(0 0 17.630n 0 17.670n {vdd} 27.630n {vdd} 27.670n 0 32.630n 0 32.670n {vdd} 37.630n {vdd} 37.670n 0 42.630n 0 42.670n {vdd} 47.630n {vdd} 47.670n 0)
Vd4 src_d4 0 PWL(0 0 7.630n 0 7.670n {vdd} 17.630n {vdd} 17.670n 0 27.630n 0 27.670n {vdd} 32.630n {vdd} 32.670n 0 37.630n 0 37.670n {vdd} 42.630n {vdd} 42.670n 0)
Vd5 src_d5 0 PWL(0 0 17.630n 0 17.670n {vdd} 42.630n {vdd} 42.670n 0)
Vd6 src_d6 0 PWL(0 0 7.630n 0 7.670n {vdd} 17.630n {vdd} 17.670n 0 37.630n 0 37.670n {vdd} 42.630n {vdd} 42.670n 0)
Vd7 src_d7 0 PWL(0 0 17.630n 0 17.670n {vdd} 32.630n {vdd} 32.670n 0 37.630n 0 37.670n {vdd} 42.630n {vdd} 42.670n 0)
Rd0 src_d0 d0 50
Rd1 src_d1 d1 50
Rd2 src_d2 d2 50
Rd3 src_d3 d3 50
Rd4 src_d4 d4 50
Rd5 src_d5 d5 50
Rd6 src_d6 d6 50
Rd7 src_d7 d7 50
Roe vdd_bench oe 1k

* TX
Xser d7 d6 d5 d4 d3 d2 d1 d0 ck800 ck800_b rst_b dout ck200 vdd_tx 0 ser8
Xpre dout oe pu_b pd vdd_tx 0 tx_predrv
Xdrv pu_b pd pad vdd_tx 0 tx_drv

* LOADS
* ck200 goes to one logic clock pin. The line is a pi of 3 mm, with the
* far pad behind it.
Cck200 ck200 0 10f
Cpad pad 0 200f
Cline0 pad 0 1p
Rline pad far 25
Cfar far 0 200f

.control
set num_threads=1
tran 5p 52n
let h = v(vdd_tx)[0]/2
let ui = 625p
let failed = 0

* CK200 PHASE
let t_ck200 = -1
meas tran t_ck200 when v(ck200)=$&h rise=1
if t_ck200 lt -0.5
  let failed = failed + 1
end
let ser8_ck200_edge = floor((t_ck200 - 1n)/1.25n + 0.5) - 3
let ser8_ck200_delay_ps = (t_ck200 - 7.25n)/1p
echo "ser8_ck200_edge = $&ser8_ck200_edge"
echo "ser8_ck200_delay_ps = $&ser8_ck200_delay_ps"

* LATENCY
* d0 of word 0 is 1 after zeros, so the first rising edge after its
* capture edge (R7 at 9.75 ns) is where it starts.
let t_dout = -1
let t_pad = -1
meas tran t_dout when v(dout)=$&h rise=1 td=9.75n
meas tran t_pad when v(pad)=$&h rise=1 td=9.75n
if t_dout lt -0.5
  let failed = failed + 1
end
if t_pad lt -0.5
  let failed = failed + 1
end
let ser8_latency_ps = (t_dout - 9.75n)/1p
let tx_pad_delay_ps = (t_pad - t_dout)/1p
echo "ser8_latency_ps = $&ser8_latency_ps"
echo "tx_pad_delay_ps = $&tx_pad_delay_ps"

* BIT COMPARE
* The expected bit is the input itself at its capture edge, and dout is
* sampled at mid UI from the nominal latency of 1 UI + 200 ps.
let errors = 0
let pad_errors = 0
let bits = 0
foreach word 0 1 2 3 4 5 6 7
  let t_take = 9.75n + 5n*$word
  foreach bit 0 1 2 3 4 5 6 7
    let sent = -1
    let got = -1
    let got_pad = -1
    meas tran sent find v(d$bit) at=$&t_take
    let t_mid = t_take + (1.5 + $bit)*ui + 200p
    meas tran got find v(dout) at=$&t_mid
    let t_mid_pad = t_mid + tx_pad_delay_ps*1p
    meas tran got_pad find v(pad) at=$&t_mid_pad
    if sent lt -0.5 | got lt -0.5 | got_pad lt -0.5
      let failed = failed + 1
    end
    let errors = errors + ((sent gt h) ne (got gt h))
    let pad_errors = pad_errors + ((sent gt h) ne (got_pad gt h))
    let bits = bits + 1
  end
end
let ser8_bit_errors = errors + failed
let tx_pad_bit_errors = pad_errors + failed
echo "ser8_bit_errors = $&ser8_bit_errors"
echo "ser8_bits = $&bits"
echo "tx_pad_bit_errors = $&tx_pad_bit_errors"

* DUTY ERROR
* Words 0 and 1 send 1010 (high on even bits), words 2 and 3 send 0101
* (high on odd bits). Six high and six low pulses are taken from each run,
* starting at its first full high bit, and the worse run is reported as
* |mean high - mean low| / 2.
let worst = 0
let worst_pad = 0
foreach run 0 1
  foreach node dout pad
    strcmp at_pad $node pad
    let t_from = 9.75n + 10n*$run + (2.5 + $run)*ui + 200p
    if $at_pad = 0
      let t_from = t_from + tx_pad_delay_ps*1p
    end
    let high = 0
    let low = 0
    foreach n 1 2 3 4 5 6
      let tr1 = -1
      let tf1 = -1
      let tr2 = -1
      let n2 = $n + 1
      meas tran tr1 when v($node)=$&h rise=$n td=$&t_from
      meas tran tf1 when v($node)=$&h fall=$n td=$&t_from
      meas tran tr2 when v($node)=$&h rise=$&n2 td=$&t_from
      if tr1 lt -0.5 | tf1 lt -0.5 | tr2 lt -0.5
        let failed = failed + 1
      end
      let high = high + (tf1 - tr1)
      let low = low + (tr2 - tf1)
    end
    let dcd = abs(high - low)/12
    if $at_pad = 0
      if dcd gt worst_pad
        let worst_pad = dcd
      end
    else
      if dcd gt worst
        let worst = dcd
      end
    end
  end
end
let ser8_dcd_ps = worst/1p + 1e6*failed
let tx_pad_dcd_ps = worst_pad/1p + 1e6*failed
echo "ser8_dcd_ps = $&ser8_dcd_ps"
echo "tx_pad_dcd_ps = $&tx_pad_dcd_ps"

* ENERGY
* Charge from the TX supply over the 64 compared bits, shifted by the
* predriver and driver delay so every pad edge falls inside.
let t_start = 9.75n + ui + 200p + tx_pad_delay_ps*1p
let t_stop = t_start + bits*ui
let charge = -1
meas tran charge integ i(vtx) from=$&t_start to=$&t_stop
let tx_energy_pj_per_bit = -charge*v(vdd_tx)[0]/bits/1p
echo "tx_energy_pj_per_bit = $&tx_energy_pj_per_bit"
.endc
.end
