# ----------------------------------------------------------------------------
# prbs.py    PRBS sequences and bench stimulus
# ----------------------------------------------------------------------------

import numpy as np

# polynomial order -> the two feedback taps (x^order + x^tap + 1)
TAPS = {7: 6, 9: 5, 11: 9}


def prbs(order, count, seed):
    """count bits of the maximal-length sequence x^order + x^tap + 1 from a non-zero seed."""
    if order not in TAPS:
        raise ValueError(f"no PRBS polynomial of order {order}")
    mask = (1 << order) - 1
    state = seed & mask
    if state == 0:
        raise ValueError(f"a PRBS{order} seed must be non-zero")
    tap = TAPS[order]
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        new = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1
        bits[index] = (state >> (order - 1)) & 1
        state = ((state << 1) | new) & mask
    return bits


def prbs7(count, seed=0x7F):
    """count bits of x^7 + x^6 + 1."""
    return prbs(7, count, seed)


def pwl(bits, unit, high, low=0.0, edge=15e-12, start=0.0):
    """PWL points (time, volts) for an NRZ bit stream with linear edges of the given 0-100 % time."""
    points = [(0.0, high if bits[0] else low)]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            moment = start + index * unit
            points.append((moment - edge / 2, high if bits[index - 1] else low))
            points.append((moment + edge / 2, high if bits[index] else low))
    return points


def pwl_source(name, node, points, ground="0"):
    """An ngspice PWL voltage source written on continuation lines."""
    lines = [f"{name} {node} {ground} pwl("]
    lines += [f"+ {moment:.6e} {volts:.6g}" for moment, volts in points]
    lines.append("+ )")
    return "\n".join(lines)


def quarter_rate(bits):
    """Split a serial stream into the four quarter-rate lanes d0..d3 of the 4:1 serialiser."""
    usable = len(bits) - len(bits) % 4
    return [bits[lane:usable:4] for lane in range(4)]
