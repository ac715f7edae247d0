import numpy as np


def _lfsr(count, seed, order, tap):
    """Bits of a Fibonacci LFSR for x^order + x^tap + 1, the newest bit shifted in at the bottom."""
    mask = (1 << order) - 1
    state = int(seed) & mask
    if state == 0:
        raise ValueError(f"a PRBS{order} seed must be nonzero")
    high, low = order - 1, tap - 1
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        new = ((state >> high) ^ (state >> low)) & 1
        bits[index] = new
        state = ((state << 1) | new) & mask
    return bits


def prbs7(count, seed=0x7F):
    """PRBS7 bits (x^7 + x^6 + 1) from a nonzero 7-bit seed, as a 0/1 array."""
    return _lfsr(count, seed, 7, 6)


def prbs15(count, seed=0x7FFF):
    """PRBS15 bits (x^15 + x^14 + 1) from a nonzero 15-bit seed, as a 0/1 array."""
    return _lfsr(count, seed, 15, 14)
