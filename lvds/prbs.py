"""PRBS sequences and the bit streams that the PRBS bench and the model play."""

LEAD_BITS = 16
TAIL_BITS = 4

# feedback taps of x^n + x^(n-1) + 1
ORDERS = {7: (6, 5), 15: (14, 13)}


def sequence(order, seed=None):
    """One period (2^order - 1 bits) of x^order + x^(order-1) + 1, first bit first."""
    if order not in ORDERS:
        raise ValueError(f"no PRBS of order {order}; known orders are {sorted(ORDERS)}")
    mask = (1 << order) - 1
    state = mask if seed is None else seed & mask
    if not state:
        raise ValueError("a PRBS seed must not be zero")
    high, low = ORDERS[order]
    bits = []
    for _ in range(mask):
        new = ((state >> high) ^ (state >> low)) & 1
        bits.append(state >> high & 1)
        state = ((state << 1) | new) & mask
    return bits


def prbs7(seed=0x7F):
    """One period (127 bits) of x^7 + x^6 + 1, first bit first."""
    return sequence(7, seed)


def stream(order=7):
    """Lead-in bits, one whole period, then a few bits that cover the driver's latency."""
    period = sequence(order)
    return period[-LEAD_BITS:] + period + period[:TAIL_BITS]


def measured(order=7):
    """(first index, bits) of the period that is judged."""
    return LEAD_BITS, sequence(order)
