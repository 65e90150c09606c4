# deskew: at ss the switch devices, not the starving devices, set the current

The LSB at ss (deskew_tb, vctrl 0.632 V, schematic) stayed near 9 ps when the starving devices were made larger: 9.2 ps with 14 replica copies and 8.9 ps with 16, while the span only moved from 923 to 900 ps. The span at ss was about 1.3 times the span at tt and 1.6 times the span at ff.

The inverter devices of each cell sit in series with the starving devices. At ss, with 1.14 V and a slow process, a 1.5 µm switch NMOS no longer passes the starving current with a small drop, so it limits the cell, and its current does not follow vctrl.

We widened the switches with the starving devices (14 replica copies, switch PMOS 4 µm and NMOS 2 µm). The largest step at ss is now 7.5 ps (full bench, vctrl 0.614 V), and the span at ff still reaches 823 ps from in to clk (full bench). Both ends are close to their limits, because the cmim load moves by ±10 % with the cap corner while the DLL sets the current for MOS loads.
