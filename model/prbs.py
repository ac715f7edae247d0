import numpy as np


def prbs7(count, seed=0x7F):
    """PRBS7 bits (x^7 + x^6 + 1) from a nonzero 7-bit seed, as a 0/1 array."""
    state = int(seed) & 0x7F
    if state == 0:
        raise ValueError("a PRBS7 seed must be nonzero")
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits[index] = new
        state = ((state << 1) | new) & 0x7F
    return bits
