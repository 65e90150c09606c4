# TX predriver and driver

tx_drv is an unterminated push-pull stage. Each side is a transistor in series with an rppd leg to the pad. The rppd carries about 80 % of the 40 ohm at tt, because rppd moves only ±10 % over the corners while the transistors move by a factor of two between ss (1.14 V, 105 °C) and ff (1.26 V, −20 °C). A larger resistor share would need wider transistors and more gate charge. With the present split, the impedance sits about 5 % inside the ±20 % window at both ends.

| device | size |
|---|---|
| PMOS | 300 µm / 0.13 µm, 60 fingers |
| NMOS | 110 µm / 0.13 µm, 22 fingers |
| rppd, each leg | w 24 µm, l 2.6 µm, no bends |

tx_predrv has one three-stage chain per driver gate. pu_b comes from nand2(din, oe) and pd from nor2(din, oe_b), each through two inverters. The driver's gates take about 490 fF (pu_b) and 190 fF (pd) of charge-equivalent load, Miller effect included. Break-before-make comes from skew alone. In every stage the transistor that moves its driver device towards off is strong and the one that moves it towards on is weak. Both chains see the same din edge at the same corner, so the order holds at each corner. An interlock that sensed the driver gates was tried first and dropped. It raised the delay to about 700 ps at ss, and a single 1-UI bit then no longer turned the driver fully on.

## Ports

| cell | port | function |
|---|---|---|
| tx_predrv | din | data, 1 drives the pad high |
| tx_predrv | oe | 0 tri-states the driver (pu_b high, pd low) |
| tx_predrv | pu_b, pd | driver gates, pu_b low turns the PMOS on, pd high the NMOS |
| tx_drv | pu_b, pd | from tx_predrv |
| tx_drv | pad | to pad_esd and the line |

## Results

benches/blocks/tx_drv_tb.sp holds each side on through its own predriver and sets the pad to vdd/2 with a source. The impedance is the 1 kHz small-signal value there. For the break-before-make, a driver device counts as on above 1 % of its full-drive current at pad = vdd/2, from a gate sweep on a spare driver. The bench then drives din through 50 ohm with 40 ps edges, with single bits, pairs and longer runs, into 200 fF of pad and the line pi. It reports the smallest gap over four rising and four falling pad edges. Like ser8_tb, the deck needs the corner header and the cells ahead of it. One run takes about 17 s.

| figure | tt | ss | ff |
|---|---|---|---|
| tx_ron_pu_ohm | 39.1 | 45.7 | 33.7 |
| tx_ron_pd_ohm | 38.2 | 44.9 | 34.0 |
| tx_predrv_bbm_ps | 42 | 68 | 24 |
| tx_drv_vt_n_mv (gate voltage at 1 % current) | 402 | 397 | 385 |
| tx_drv_vt_p_mv (gate voltage at 1 % current) | 813 | 755 | 897 |
| tx_hiz_leak_ua (oe = 0, pad at vdd/2) | 0.003 | 0.017 | 0.004 |

These figures come from scratch decks that were not kept, with din through 50 ohm and 40 ps edges and the same pad and line load.

| quantity | tt | ss | ff |
|---|---|---|---|
| din to pad, rising | 306 ps | 415 ps | 234 ps |
| din to pad, falling | 312 ps | 428 ps | 233 ps |
| pad 20 to 80 %, rising | 91 ps | 110 ps | 77 ps |
| pad 20 to 80 %, falling | 96 ps | 117 ps | 82 ps |
| predriver energy per rising pad edge | 1.38 pJ | | |
| driver and load energy per rising pad edge | 2.43 pJ | | |

At the pad the duty error from ser8_tb is 5.7 ps (tt), 11.1 ps (ss) and 5.3 ps (ff). About 0.4 pJ of the predriver's 1.38 pJ is its own stages and crossover current, and the rest charges the driver gates. At tt the driver's drain and rppd capacitance add about 0.4 pJ per edge to the 2.0 pJ of the 1.4 pF load.

## Not covered

- No mismatch run and no cross corners. The impedance margin is about 5 % at ss and ff, and mismatch between fingers or the rppd heads is not in it.
- The rppd legs carry up to about 30 mA at the first instant of an edge, 1.25 mA per µm of width. We have not checked this against a current-density rule.
- The pad was a plain 200 fF rather than pad_esd.
