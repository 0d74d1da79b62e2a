# ----------------------------------------------------------------------------
# pick.py    first-cut trim code and positions from block runs
# ----------------------------------------------------------------------------

import numpy as np


class PickError(ValueError):
    pass


def trim_code(rows, target):
    """The trim code whose t0 to mid8 delay (7.5 stages) lies nearest half a clock period."""
    if not rows:
        raise PickError("no trim codes measured")
    errors = [abs(row["half_period"] - target) for row in rows]
    return int(rows[int(np.argmin(errors))]["code"])


def ring_steps(delays, period):
    """Steps between neighbouring positions of the ring, wrap included, each taken forward modulo a period."""
    delays = np.asarray(delays, dtype=float)
    if len(delays) < 2:
        raise PickError("a ring needs two positions or more")
    return list(np.mod(np.roll(delays, -1) - delays, period))


def wrap(offset, unit):
    """An offset folded into (-unit/2, unit/2]."""
    return offset - unit * np.ceil(offset / unit - 0.5)


# ----------------------------------------------------------------------------
# Eye from the pulse response
# ----------------------------------------------------------------------------

def pulse_of(pulse, name, unit, before=2, after=20):
    """Pulse response of one source, on a grid of 1 ps from `before` unit intervals ahead of its launch."""
    time, pad, bits = pulse["time"], pulse["pad"], pulse["bits"]
    base = baseline(pulse, unit)
    launch = bits[name] * unit
    grid = launch + np.arange(-before * unit, after * unit, 1e-12)
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise PickError(f"the pulse run does not cover the {name} response")
    return np.interp(grid, time, pad) - base


def baseline(pulse, unit):
    """Pad level while every line sends zeros, from the bits ahead of the first pulse."""
    time, pad = pulse["time"], pulse["pad"]
    quiet = (time > 8 * unit) & (time < 20 * unit)
    if not np.any(quiet):
        raise PickError("the pulse run has no quiet stretch")
    return float(np.median(pad[quiet]))


def eye_scan(response, pattern, base, unit, before=2, span=6):
    """Lowest one minus highest zero of the superposed pattern, at each offset after launch (1 ps grid).

    response is the pulse response from `before` unit intervals ahead of launch; a bit sampled at
    offset t sees base + sum over cursors c of pattern[n - c] * response(t + c * unit)."""
    pattern = np.asarray(pattern, dtype=int)
    steps = int(round(unit / 1e-12))
    cursors = np.arange(-before, len(response) // steps - before)
    offsets = np.arange(span * steps)
    index = offsets[:, None] + (cursors[None, :] + before) * steps
    taps = np.where(index < len(response), response[np.minimum(index, len(response) - 1)], 0.0)
    history = pattern[(np.arange(len(pattern))[:, None] - cursors[None, :]) % len(pattern)]
    values = base + taps @ history.T
    ones_low = values[:, pattern == 1].min(axis=1)
    zeros_high = values[:, pattern == 0].max(axis=1)
    return offsets * 1e-12, ones_low, zeros_high


def eye_centre(response, pattern, base, threshold, unit, before=2):
    """Centre of the horizontal opening at the threshold, and the eye height there (model)."""
    offsets, ones_low, zeros_high = eye_scan(response, pattern, base, unit, before)
    open_ = (ones_low > threshold) & (zeros_high < threshold)
    if not np.any(open_):
        raise PickError("the superposed eye is closed at every offset")
    peak = int(np.argmax(ones_low - zeros_high))
    left = peak
    while left > 0 and open_[left - 1]:
        left -= 1
    right = peak
    while right < len(open_) - 1 and open_[right + 1]:
        right += 1
    middle = (left + right) // 2
    return float(offsets[middle]), float(ones_low[middle] - zeros_high[middle]), float(offsets[right] - offsets[left])


# ----------------------------------------------------------------------------
# Positions
# ----------------------------------------------------------------------------

def positions(table, vdd, unit, period, pattern=None):
    """Data, early and late positions whose sampling instants lie nearest the eye centre."""
    from .prbs import prbs7
    pattern = prbs7(127) if pattern is None else np.asarray(pattern)
    response = pulse_of(table["pulse"], "victim", unit)
    base = baseline(table["pulse"], unit)
    centre, height, width = eye_centre(response, pattern, base, 0.75 * vdd, unit)
    costs = []
    for row in table["positions"]:
        rise = wrap(row["delay"] + table["aperture"] - centre, unit)
        fall = wrap(row["bar_delay"] + table["aperture"] - centre, unit)
        costs.append(max(abs(rise), abs(fall)))
    data = int(table["positions"][int(np.argmin(costs))]["position"])
    return {"code": None if "trim" not in table else trim_code(table["trim"], period / 2),
            "data": data, "early": (data - 2) % 16, "late": (data + 2) % 16,
            "eye_centre": centre, "eye_height": height, "eye_width": width, "miss": float(min(costs))}
