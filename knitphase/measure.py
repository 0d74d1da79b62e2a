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


def window_edges(t, v, level, edge, window, probe):
    """Crossings of one probe inside window. An empty window or no edge in it raises, naming the probe."""
    if not window[1] > window[0]:
        raise MeasureError(f"{probe}: empty window {window[0] * 1e9:.3f} to {window[1] * 1e9:.3f} ns")
    try:
        found = crossings(t, v, level, edge)
    except MeasureError as error:
        raise MeasureError(f"{probe}: {error}") from None
    found = found[(found >= window[0]) & (found < window[1])]
    if len(found) == 0:
        raise MeasureError(f"{probe}: no {edge} edge in {window[0] * 1e9:.3f} to {window[1] * 1e9:.3f} ns")
    return found


def circular_mean(times, period):
    """Mean phase of times modulo period, in [0, period)."""
    times = np.asarray(times, dtype=float)
    if len(times) == 0 or not np.all(np.isfinite(times)):
        raise MeasureError("a mean phase needs finite times")
    angle = np.angle(np.mean(np.exp(2j * np.pi * times / period)))
    return float(np.mod(angle / (2 * np.pi) * period, period))


def shortest_pulse(t, v, level, window, probe):
    """Shortest time between neighbouring crossings of a probe inside window, high or low."""
    edges = window_edges(t, v, level, "both", window, probe)
    if len(edges) < 2:
        raise MeasureError(f"{probe}: a single edge in the window")
    return float(np.min(np.diff(edges)))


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
# Ring of sixteen positions
# ----------------------------------------------------------------------------

def signed(offset, period):
    """An offset folded into (-period/2, period/2]."""
    return offset - period * np.ceil(offset / period - 0.5)


def ring(rise, bar_rise, period):
    """Tap step, span, ring steps and duty error of the data mux from its position run.

    rise and bar_rise hold the phase of ckd and ckdb rising at positions 0 to 15 and then 0 again
    (17 values). Every step is folded into (-T/2, T/2], so a backward step stays negative."""
    rise, bar_rise = np.asarray(rise, dtype=float), np.asarray(bar_rise, dtype=float)
    if rise.shape != (17,) or bar_rise.shape != (17,):
        raise MeasureError("the position run needs positions 0 to 15 and 0 again")
    if not (np.all(np.isfinite(rise)) and np.all(np.isfinite(bar_rise))):
        raise MeasureError("a position phase is not a number")
    steps = signed(np.diff(rise), period)
    duty = signed(bar_rise - rise - period / 2, period)
    return {"tap_step_max": float(np.max(steps[:7])),
            "tap_span": float(np.sum(steps[:7])),
            "ring_step_min": float(np.min(steps)),
            "ring_step_max": float(np.max(steps)),
            "ring_wrap_7_8": float(steps[7]),
            "ring_wrap_15_0": float(steps[15]),
            "duty_error_max": float(np.max(np.abs(duty[:16]))),
            "steps": [float(step) for step in steps],
            "duty_errors": [float(error) for error in duty[:16]]}


# ----------------------------------------------------------------------------
# Eye at the sampling instants
# ----------------------------------------------------------------------------

def align(samples, reference, threshold, shifts=None):
    """The shift k of a periodic reference for which samples[n] > threshold best matches reference[(n + k) mod len].

    shifts bounds the candidates; the default tries every one. Returns (shift, agreement as a share of samples)."""
    samples = np.asarray(samples, dtype=float)
    reference = np.asarray(reference, dtype=int)
    if len(samples) == 0 or len(reference) == 0:
        raise MeasureError("nothing to align")
    decided = (samples > threshold).astype(int)
    period = len(reference)
    shifts = list(range(period)) if shifts is None else [int(shift) % period for shift in shifts]
    if not shifts:
        raise MeasureError("no shift to try")
    scores = [np.mean(decided == reference[(np.arange(len(samples)) + shift) % period]) for shift in shifts]
    best = int(np.argmax(scores))
    return shifts[best], float(scores[best])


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

def compare(received, pattern, offsets=None, stride=1):
    """Bit errors of a received stream against a periodic sent pattern at the best allowed offset.

    Received bit n is compared with pattern[(offset + stride * n) mod len]. offsets bounds the
    candidates (every offset by default). Returns (errors, bits compared, offset)."""
    received, pattern = np.asarray(received, dtype=int), np.asarray(pattern, dtype=int)
    if len(received) == 0 or len(pattern) == 0:
        raise MeasureError("nothing to compare")
    if not np.all(np.isin(received, (0, 1))):
        raise MeasureError("a received bit is neither 0 nor 1")
    offsets = list(range(len(pattern))) if offsets is None else [int(offset) % len(pattern) for offset in offsets]
    if not offsets:
        raise MeasureError("no offset to try")
    index = stride * np.arange(len(received))
    counts = [int(np.sum(received != pattern[(index + offset) % len(pattern)])) for offset in offsets]
    best = int(np.argmin(counts))
    return counts[best], len(received), offsets[best]


def logic_levels(t, v, instants, vdd, probe="a logic node"):
    """Bits read from a CMOS node at the given instants. A level within 20 % of vdd of mid-rail is an error."""
    try:
        values = at(t, v, instants)
    except MeasureError as error:
        raise MeasureError(f"{probe}: {error}") from None
    unsure = np.abs(values - vdd / 2) < 0.2 * vdd
    if np.any(unsure):
        raise MeasureError(f"{probe}: {int(np.sum(unsure))} logic samples lie near mid-rail")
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


# ----------------------------------------------------------------------------
# Sampler aperture
# ----------------------------------------------------------------------------

def aperture_flip(decisions, direction):
    """Step offset at which the sampler stops seeing the new level, from (offset, decided high) pairs.

    The offset is the input step's time after the clock edge. A step well before the edge is seen,
    one well after it is not, so the decision must change exactly once across the sorted offsets. A
    rising step is seen as a high decision, a falling step as a low one."""
    if direction not in ("rise", "fall"):
        raise MeasureError(f"direction is rise or fall, not {direction!r}")
    pairs = sorted((float(offset), bool(high)) for offset, high in decisions)
    if len(pairs) < 3:
        raise MeasureError(f"the aperture needs three {direction} decisions or more, got {len(pairs)}")
    if not all(np.isfinite(offset) for offset, _ in pairs):
        raise MeasureError(f"a {direction} offset is not a number")
    seen = [high if direction == "rise" else not high for _, high in pairs]
    if not seen[0] or seen[-1]:
        raise MeasureError(f"the {direction} aperture lies outside the swept offsets")
    change = seen.index(False)
    if any(seen[change:]):
        raise MeasureError(f"the {direction} decisions change more than once across the offsets")
    return (pairs[change - 1][0] + pairs[change][0]) / 2
