deser8_tb

* SUPPLY
Vdd vdd 0 {vdd}

* CLOCK, 800 MHz
* rising edges at 1.025 ns + E 1.25 ns, E = 0, 1, ...; 50 ps edges, 200 ohm driver
Vck cksrc 0 pulse(0 {vdd} 1n 50p 50p 575p 1.25n)
Rck cksrc clk 200

* DATA, PRBS7 (x^7 + x^6 + 1, seed 7f), bit E held from 200 ps after the
* clk falling edge before edge E to 200 ps after the one following it;
* the source and the sent list below are written by scripts/deser8_tb_pattern.py
Vd dsrc 0 pwl(0 0 8.075n 0 8.125n {vdd} 9.325n {vdd} 9.375n 0 15.575n 0 15.625n {vdd} 18.075n
+ {vdd} 18.125n 0 23.075n 0 23.125n {vdd} 24.325n {vdd} 24.375n 0 25.575n 0 25.625n {vdd}
+ 26.825n {vdd} 26.875n 0 30.575n 0 30.625n {vdd} 35.575n {vdd} 35.625n 0 38.075n 0 38.125n
+ {vdd} 39.325n {vdd} 39.375n 0 43.075n 0 43.125n {vdd} 44.325n {vdd} 44.375n 0 45.575n 0
+ 45.625n {vdd} 48.075n {vdd} 48.125n 0 50.575n 0 50.625n {vdd} 54.325n {vdd} 54.375n 0 55.575n
+ 0 55.625n {vdd} 56.825n {vdd} 56.875n 0 58.075n 0 58.125n {vdd} 59.325n {vdd} 59.375n 0
+ 61.825n 0 61.875n {vdd} 68.075n {vdd} 68.125n 0 69.325n 0 69.375n {vdd} 70.575n {vdd} 70.625n
+ 0 75.575n 0 75.625n {vdd} 79.325n {vdd} 79.375n 0)
Rd dsrc d 500
Cd d 0 5f

* RESET
* rst_b rises 625 ps after edge 9, so edge 10 is the first with rst_b high
Vr rsrc 0 pwl(0 0 12.9n 0 13.0n {vdd})
Rr rsrc rst_b 1k

* DESERIALISER
Xdut d clk rst_b q7 q6 q5 q4 q3 q2 q1 q0 rdclk vdd 0 deser8
* LOADS, logic inputs and wire
Cq7 q7 0 10f
Cq6 q6 0 10f
Cq5 q5 0 10f
Cq4 q4 0 10f
Cq3 q3 0 10f
Cq2 q2 0 10f
Cq1 q1 0 10f
Cq0 q0 0 10f
Crd rdclk 0 20f

.control
set num_threads=1
tran 50p 80n
let vdc = v(vdd)[0]
let vh = vdc/2
* bits sent, edge E = 0 .. 65
compose sent values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0
* WORDS
* word k is loaded on edge 10 + 8k and holds q_i = bit 2 + 8k + i;
* rdclk rise k + 1 after reset (edge 14 + 8k) samples it
let words = 0
let werr = 0
let berr = 0
let tprev = 8.5e-9
let r = 1
while r <= 7
  meas tran trd when v(rdclk)=vh rise=$&r td=13n
  let bad = 0
  if trd < tprev + 9e-9
    let bad = 1
  end
  if trd > tprev + 11e-9
    let bad = 1
  end
  let tprev = trd
  foreach i 0 1 2 3 4 5 6 7
    meas tran qs find v(q$i) at=$&trd
    let want = sent[2 + 8*(r - 1) + $i]
    let got = 0
    if qs > vh
      let got = 1
    end
    if got ne want
      let berr = berr + 1
      let bad = 1
    end
  end
  let words = words + 1
  let werr = werr + bad
  let r = r + 1
end
echo "deser8_words = $&words"
echo "deser8_word_errors = $&werr"
echo "deser8_bit_errors = $&berr"
* DELAYS at edge 30 (rdclk rise) and edge 26 (word load, q0 0 to 1)
meas tran drd trig v(clk) val=vh rise=1 td=37.5n targ v(rdclk) val=vh rise=1 td=37.5n
meas tran dq trig v(clk) val=vh rise=1 td=32.5n targ v(q0) val=vh rise=1 td=32.5n
let drdps = drd*1e12
let dqps = dq*1e12
let sups = 5000 + drdps - dqps
let hldps = 5000 + dqps - drdps
echo "deser8_rdclk_delay_ps = $&drdps"
echo "deser8_q_delay_ps = $&dqps"
echo "deser8_setup_ps = $&sups"
echo "deser8_hold_ps = $&hldps"
* ENERGY over edges 20 .. 60, one bit a cycle
meas tran ech integ i(Vdd) from=26.025n to=76.025n
let efj = -ech*vdc/40*1e15
echo "deser8_energy_fj_per_bit = $&efj"
.endc
.end
