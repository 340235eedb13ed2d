"""PRBS7 pattern for lane stimulus and bit checking."""

import numpy as np

PRBS7_PERIOD = 127


def prbs7(count, seed=0x7F):
    """First `count` bits of PRBS7 (x^7 + x^6 + 1), as 0/1.

    The register shifts out its oldest stage, so the seed's seven bits come
    first (MSB first) and an all-ones seed opens with 1111111 0000001.
    """
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)):
        raise ValueError(f"bit count must be an integer, got {count!r}")
    if count < 0:
        raise ValueError(f"bit count must not be negative, got {count}")
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)):
        raise ValueError(f"seed must be an integer, got {seed!r}")
    if not 0 < seed < 0x80:
        raise ValueError(f"seed must be a nonzero 7-bit value, got {seed:#x}")

    state = int(seed)
    bits = np.empty(int(count), dtype=np.int8)
    for index in range(int(count)):
        out = (state >> 6) & 1
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
        bits[index] = out
    return bits
