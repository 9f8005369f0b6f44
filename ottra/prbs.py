"""PRBS sequences"""

import numpy as np

TAPS = {7: (7, 6), 9: (9, 5), 15: (15, 14)}


def prbs(order, count, seed=1):
    """Return `count` bits of the Fibonacci PRBS x^order + x^tap + 1, starting from register `seed`."""
    if order not in TAPS:
        raise ValueError(f"no PRBS of order {order}")
    first, second = TAPS[order]
    state = seed & ((1 << order) - 1)
    if state == 0:
        raise ValueError("a PRBS register never leaves zero")
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        feedback = ((state >> (first - 1)) ^ (state >> (second - 1))) & 1
        state = ((state << 1) | feedback) & ((1 << order) - 1)
        bits[index] = feedback
    return bits
