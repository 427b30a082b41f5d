"""PRBS7 sequence and the bit stream that the PRBS bench plays."""

LEAD_BITS = 16
TAIL_BITS = 4


def prbs7(seed=0x7F):
    """One period (127 bits) of x^7 + x^6 + 1, first bit first."""
    state = seed & 0x7F
    if not state:
        raise ValueError("a PRBS7 seed must not be zero")
    bits = []
    for _ in range(127):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(state >> 6 & 1)
        state = ((state << 1) | new) & 0x7F
    return bits


def stream():
    """Lead-in bits, one whole period, then a few bits that cover the driver's latency."""
    sequence = prbs7()
    return sequence[-LEAD_BITS:] + sequence + sequence[:TAIL_BITS]


def measured():
    """(first index, bits) of the period that is judged."""
    return LEAD_BITS, prbs7()
