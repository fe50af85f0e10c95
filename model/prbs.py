# ==============================================================================
# prbs.py -- PRBS7 generator, x^7 + x^6 + 1
# ==============================================================================

import numbers

from model.inputs import ModelError

PERIOD = 127


def prbs7(seed, n):
    """n bits of PRBS7 from the 7-bit start state seed.

    Each new bit is state bit 6 xor state bit 5, shifted in at bit 0 and sent, so the all-ones state
    starts 0 0 0 0 0 0 1 0 0 0 0 0 1 1. Any seven bits received in a row are the state that follows
    them, which is how a checker seeds itself.
    """
    if isinstance(seed, bool) or not isinstance(seed, numbers.Integral) or not 1 <= seed <= 127:
        raise ModelError(f"prbs7 seed {seed!r} must be a nonzero 7-bit state (1..127)")
    if isinstance(n, bool) or not isinstance(n, numbers.Integral) or n < 0:
        raise ModelError(f"prbs7 length {n!r} must be a count")
    state, bits = int(seed), []
    for _ in range(n):
        bit = (state >> 6 ^ state >> 5) & 1
        state = (state << 1 | bit) & 0x7F
        bits.append(bit)
    return bits
