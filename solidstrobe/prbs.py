import numpy as np


def prbs7(count, seed=0x7F):
    """PRBS7 bits, x^7 + x^6 + 1, Fibonacci form; seed is the 7-bit start state."""
    if not 0 < seed < 128:
        raise ValueError(f"PRBS7 seed must be 1..127, got {seed}")
    if count < 0:
        raise ValueError("bit count must not be negative")
    state = seed
    bits = np.empty(count, dtype=np.int8)
    for n in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits[n] = state >> 6 & 1
        state = ((state << 1) | new) & 0x7F
    return bits
