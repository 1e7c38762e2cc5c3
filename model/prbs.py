import numpy as np


def prbs7(count, seed=0x7F):
    """PRBS7 bits of x^7 + x^6 + 1, so that b[n] = b[n-6] ^ b[n-7]."""
    if not 0 < seed < 128:
        raise ValueError(f"PRBS7 seed {seed} is outside 1..127")
    if count < 0:
        raise ValueError("negative bit count")
    state = [(seed >> i) & 1 for i in range(7)]
    bits = np.empty(count, dtype=np.int8)
    for n in range(count):
        new = state[5] ^ state[6]
        bits[n] = new
        state = [new] + state[:6]
    return bits


def follows_prbs7(bits):
    """Indices n >= 7 where bits[n] breaks b[n] = b[n-6] ^ b[n-7]."""
    bits = np.asarray(bits, dtype=np.int8)
    if bits.ndim != 1 or bits.size < 8 or not np.isin(bits, (0, 1)).all():
        raise ValueError("need a 1-D sequence of at least 8 bits of 0 and 1")
    return np.flatnonzero(bits[7:] != (bits[1:-6] ^ bits[:-7])) + 7
