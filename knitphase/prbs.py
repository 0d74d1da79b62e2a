# ----------------------------------------------------------------------------
# prbs.py    PRBS7 sequences and bench stimulus
# ----------------------------------------------------------------------------

import numpy as np


def prbs7(count, seed=0x7F):
    """count bits of x^7 + x^6 + 1, starting from a non-zero 7-bit seed."""
    state = seed & 0x7F
    if state == 0:
        raise ValueError("a PRBS7 seed must be non-zero")
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits[index] = (state >> 6) & 1
        state = ((state << 1) | new) & 0x7F
    return bits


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
