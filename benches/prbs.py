import numpy as np

from measure import MeasureError


def _lfsr(count, seed, order, tap):
    period = 2**order - 1
    if int(count) != count or count < 0:
        raise MeasureError(f"prbs bit count: must be a whole number >= 0, got {count}")
    if int(seed) != seed or not 1 <= seed <= period:
        raise MeasureError(f"prbs{order} seed: must be 1 to {period}, got {seed}")

    # The new bit is the XOR of stages order and tap, and it is both the output and the
    # next stage 1, so the sequence obeys b[n] = b[n - order] ^ b[n - tap].
    state = int(seed)
    length = min(int(count), period)
    bits = np.empty(length, dtype=np.uint8)
    for k in range(length):
        new = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | new) & period
        bits[k] = new
    return np.resize(bits, int(count)).astype(np.uint8)


def prbs7(count, seed=0x7F):
    return _lfsr(count, seed, 7, 6)


def prbs15(count, seed=0x7FFF):
    return _lfsr(count, seed, 15, 14)
