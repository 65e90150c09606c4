# deser8: energy a bit

**Failed.** The first cut, with 0.3 µm pass gates, 0.3/0.5 µm latch inverters and a two-inverter clock input buffer feeding 1.5/3 µm clock gates, drew 193.4 fJ/bit at tt (benches/blocks/deser8_tb.sp, schematic). That is about two thirds of the RX budget of about 0.3 pJ/bit that the bit's slicer shares. The clock nets into twelve flip-flops clocked every cycle, and the buffers that drive them, were most of it.

**Tried and dropped.** Unclocked weak keepers (0.15/0.6 µm) to take half the clocked gates off the clock: the divider stuck at 1111 during reset at tt, because the 0.2 µm pass gate could not overdrive the keeper. With 0.15/1.5 µm keepers and 0.3 µm pass gates it worked but drew 195.9 fJ/bit at tt: the fight at every write cost more than the clock load it saved.

**Fix.** Clocked keepers kept; pass gates and latch inverters brought to 0.2 µm (0.3 µm PMOS in the inverters); clk drives the two clock gates and the word-clock latch directly; clock gates 0.6 µm, ca inverter 0.5/1 µm. 122.6 fJ/bit at tt, 106.4 at ss, 141.3 at ff, no word errors at any corner (benches/blocks/deser8_tb.sp, schematic).

**Tried for the lane's run time, withdrawn.** The two deserialisers hold 780 of the read deck's 2423 transistors, and the lane's CPU time grows with the count. Three lighter forms met benches/blocks/deser8_tb.sp with no word errors at tt, ss and ff (scratch runs, schematic). All had one input inverter and eight 8-transistor word latches in place of the word register and its output inverters.

| flip-flop | transistors a deserialiser | energy at tt, fJ/bit |
|---|---|---|
| 12 transistors, dynamic master, clocked slave keeper | 260 | 93.9 |
| 12 transistors, long-channel keepers (0.15/1.5 µm) in both latches, 0.3 µm pass gates | 260 | 157.0 |
| the 16-transistor flip-flop above | 308 | 111.2 |

The first holds its master only on a floating node while the clock is high, and deser8 R's clock (clkb) idles high when the strobe idles low, so it was not taken further. With the second, the read deck ran 11 % less CPU a simulated ns, but its operating point failed over to a transient start at ss and ff, and with the third at ss, losing the start voltage on vctrl, where the deck with this flip-flop converged at tt, ss and ff (doc/notes/lane-operating-point.md). deser8 stays as above.
