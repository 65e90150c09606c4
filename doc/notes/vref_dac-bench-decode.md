# vref_dac bench: code decode

**Failed.** The static sweep turns the swept code into seven logic levels in the bench. The first version rounded with floor(code / 2^i + 0.01), which misreads codes just below a power of two: for code 127 the top bit came out as −1 (code6 at −1.2 V), and the bench printed vref_code127_v = 0.591 V, vref_inl_lsb = 128 (tt, schematic).

**Fix.** Each bit is floor((code + 0.5) / 2^i) − 2 floor((code + 0.5) / 2^(i+1)). The next run gave 1.0393 V at code 127 and an INL of 0.04 LSB (tt, schematic). The settling tolerance (half the measured LSB) came from the wrong sweep in that first run, so its settling figures were discarded.
