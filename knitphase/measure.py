# ----------------------------------------------------------------------------
# measure.py    eye, margin, delay and bit-error measurements
# ----------------------------------------------------------------------------

import numpy as np


class MeasureError(ValueError):
    pass


def _checked(t, v):
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasureError("a waveform needs matching time and value arrays of two points or more")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise MeasureError("the waveform holds a value that is not a number")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("the waveform's time does not rise")
    return t, v


# ----------------------------------------------------------------------------
# Crossings and delays
# ----------------------------------------------------------------------------

def crossings(t, v, level, edge="both"):
    """Times where v crosses level, linearly interpolated; edge is 'rise', 'fall' or 'both'."""
    t, v = _checked(t, v)
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[index + 1]
    if edge == "rise":
        index = index[rising]
    elif edge == "fall":
        index = index[~rising]
    elif edge != "both":
        raise MeasureError(f"edge is rise, fall or both, not {edge!r}")
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def delays(starts, ends):
    """For each start, the delay to the first end after it. Starts with no later end are dropped."""
    starts, ends = np.asarray(starts, dtype=float), np.sort(np.asarray(ends, dtype=float))
    if len(starts) == 0 or len(ends) == 0:
        raise MeasureError("a delay needs start and end edges")
    place = np.searchsorted(ends, starts, side="right")
    keep = place < len(ends)
    return ends[place[keep]] - starts[keep]


def at(t, v, instants):
    """v interpolated at the given instants, which must lie inside the waveform."""
    t, v = _checked(t, v)
    instants = np.asarray(instants, dtype=float)
    if len(instants) == 0:
        raise MeasureError("no sampling instants")
    if instants.min() < t[0] or instants.max() > t[-1]:
        raise MeasureError("a sampling instant lies outside the waveform")
    return np.interp(instants, t, v)


# ----------------------------------------------------------------------------
# Eye at the sampling instants
# ----------------------------------------------------------------------------

def align(samples, reference, threshold):
    """The shift k of a periodic reference for which samples[n] > threshold best matches reference[(n + k) mod len].

    Returns (shift, agreement as a share of samples)."""
    samples = np.asarray(samples, dtype=float)
    reference = np.asarray(reference, dtype=int)
    decided = (samples > threshold).astype(int)
    period = len(reference)
    scores = [np.mean(decided == reference[(np.arange(len(samples)) + shift) % period]) for shift in range(period)]
    best = int(np.argmax(scores))
    return best, float(scores[best])


def eye_height(samples, bits):
    """Lowest sample of a one minus highest sample of a zero; negative when the eye is closed."""
    samples, bits = np.asarray(samples, dtype=float), np.asarray(bits, dtype=int)
    if samples.shape != bits.shape or len(samples) == 0:
        raise MeasureError("eye height needs one sent bit for each sample")
    ones, zeros = samples[bits == 1], samples[bits == 0]
    if len(ones) == 0 or len(zeros) == 0:
        raise MeasureError("eye height needs both ones and zeros")
    return float(ones.min() - zeros.max())


def margins(edges, instants, unit):
    """Early and late timing margin of a folded eye.

    Each crossing of the threshold is taken relative to the nearest sampling instant and folded by the
    unit interval. The late margin is the shortest time from the instant forward to a crossing, the
    early margin the shortest time back to one, so every crossing bounds the opening on both sides."""
    edges, instants = np.asarray(edges, dtype=float), np.sort(np.asarray(instants, dtype=float))
    if len(edges) == 0 or len(instants) == 0:
        raise MeasureError("margins need crossings and sampling instants")
    nearer = np.zeros(len(edges), dtype=int)
    if len(instants) > 1:
        place = np.clip(np.searchsorted(instants, edges), 1, len(instants) - 1)
        nearer = np.where(np.abs(edges - instants[place - 1]) <= np.abs(edges - instants[place]), place - 1, place)
    offset = edges - instants[nearer]
    late = float(np.min(np.mod(offset, unit)))
    early = float(np.min(np.mod(-offset, unit)))
    return early, late


# ----------------------------------------------------------------------------
# Bits
# ----------------------------------------------------------------------------

def compare(received, pattern):
    """Bit errors of a received stream against a periodic sent pattern at the best offset.

    Returns (errors, bits compared, offset)."""
    received, pattern = np.asarray(received, dtype=int), np.asarray(pattern, dtype=int)
    if len(received) == 0 or len(pattern) == 0:
        raise MeasureError("nothing to compare")
    if not np.all(np.isin(received, (0, 1))):
        raise MeasureError("a received bit is neither 0 nor 1")
    index = np.arange(len(received))
    counts = [int(np.sum(received != pattern[(index + shift) % len(pattern)])) for shift in range(len(pattern))]
    best = int(np.argmin(counts))
    return counts[best], len(received), best


def logic_levels(t, v, instants, vdd):
    """Bits read from a CMOS node at the given instants. A level within 20 % of vdd of mid-rail is an error."""
    values = at(t, v, instants)
    unsure = np.abs(values - vdd / 2) < 0.2 * vdd
    if np.any(unsure):
        raise MeasureError(f"{int(np.sum(unsure))} logic samples lie near mid-rail")
    return (values > vdd / 2).astype(int)


def interleave(first, second, lag):
    """One serial stream from two half-rate streams: first[i], then second[i + lag], and so on."""
    first, second = np.asarray(first), np.asarray(second)
    if lag < 0:
        raise MeasureError("the second stream cannot lead the first")
    count = min(len(first), len(second) - lag)
    if count <= 0:
        raise MeasureError("the streams do not overlap")
    return np.stack([first[:count], second[lag:lag + count]], axis=1).reshape(-1)
