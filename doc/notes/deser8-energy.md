# deser8: energy a bit

**Failed.** The first cut, with 0.3 µm pass gates, 0.3/0.5 µm latch inverters and a two-inverter clock input buffer feeding 1.5/3 µm clock gates, drew 193.4 fJ/bit at tt (benches/blocks/deser8_tb.sp, schematic). That is about two thirds of the RX budget of about 0.3 pJ/bit that the bit's slicer shares. The clock nets into twelve flip-flops clocked every cycle, and the buffers that drive them, were most of it.

**Tried and dropped.** Unclocked weak keepers (0.15/0.6 µm) to take half the clocked gates off the clock: the divider stuck at 1111 during reset at tt, because the 0.2 µm pass gate could not overdrive the keeper. With 0.15/1.5 µm keepers and 0.3 µm pass gates it worked but drew 195.9 fJ/bit at tt: the fight at every write cost more than the clock load it saved.

**Fix.** Clocked keepers kept; pass gates and latch inverters brought to 0.2 µm (0.3 µm PMOS in the inverters); clk drives the two clock gates and the word-clock latch directly; clock gates 0.6 µm, ca inverter 0.5/1 µm. 122.6 fJ/bit at tt, 106.4 at ss, 141.3 at ff, no word errors at any corner (benches/blocks/deser8_tb.sp, schematic).
