# ----------------------------------------------------------------------------
# bench.py    blocks and lane command benches
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import measure, pick, prbs, spice

UI = 125e-12
PERIOD = 2 * UI
TX_PERIOD = 4 * UI
TPHASE = 100e-12
SETTLE = 1.5e-9
HOLD = 0.5e-9
SEEDS = {"victim": 0x7F, "aggressor1": 0x2A, "aggressor2": 0x55}
BENCHES = spice.ROOT / "benches"


# ----------------------------------------------------------------------------
# Stimulus files
# ----------------------------------------------------------------------------

def data_lanes(bits, vdd):
    """PWL sources ds0..ds3 for the 4:1 serialiser.

    Lane i carries serial bits i, i + 4, ... and changes two quarters after its own window."""
    lines = []
    for lane, lane_bits in enumerate(prbs.quarter_rate(bits)):
        start = TPHASE + (lane - 2) * UI
        points = prbs.pwl(lane_bits, TX_PERIOD, vdd, edge=15e-12, start=start)
        lines.append(prbs.pwl_source(f"vds{lane}", f"ds{lane}", points))
    return lines


def serial_source(name, node, bits, vdd, skew=25e-12):
    """An aggressor's serial stream from a bench source, edges on the victim's bit boundaries."""
    return prbs.pwl_source(name, node, prbs.pwl(bits, UI, vdd, edge=15e-12, start=TPHASE + skew))


def code_sources(steps, vdd):
    """Sources behind 1 kohm for the trim and select codes.

    steps is a list of (time, codes) with codes a dict of node -> 0 or 1; a node held at one value is a
    DC source, one that changes is a PWL with 10 ps edges."""
    nodes = sorted(steps[0][1])
    lines = []
    for node in nodes:
        levels = [(moment, codes[node]) for moment, codes in steps]
        if all(level == levels[0][1] for _, level in levels):
            lines.append(f"v{node} {node}s 0 {levels[0][1] * vdd:g}")
        else:
            points = [(0.0, levels[0][1] * vdd)]
            for (moment, level), (_, before) in zip(levels[1:], levels[:-1]):
                if level != before:
                    points += [(moment, before * vdd), (moment + 10e-12, level * vdd)]
            lines.append(prbs.pwl_source(f"v{node}", f"{node}s", points))
        lines.append(f"r{node} {node}s {node} 1k")
    return "\n".join(lines) + "\n"


def mux_codes(prefix, position):
    """Select and polarity bits of one tap_mux for a position of the ring (0..15)."""
    codes = {f"s{prefix}{tap}": int(tap == position % 8) for tap in range(8)}
    codes[f"i{prefix}"] = int(position >= 8)
    return codes


def trim_codes(code):
    return {f"trim_{bit}": (code >> bit) & 1 for bit in range(5)}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_deck(deck, folder, name, point, params, probes, stimulus=None, codes=None):
    """Run a bench deck with its stimulus and code files, and return time and probed waveforms."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stimulus.sp").write_text(stimulus or "* no stimulus\n")
    (folder / "codes.sp").write_text(codes or "* no codes\n")
    control = "\n".join([".control", "set wr_singlescale", "run",
                         f"wrdata {name}.wave " + " ".join(probes), "quit", ".endc"])
    spice.run(spice.body(BENCHES / deck) + "\n" + control, folder, name, point, params, minutes=100)
    time, columns = spice.read_wrdata(folder / f"{name}.wave", len(probes), single_scale=True)
    return time, dict(zip(probes, columns))


def receiver_bias(point, folder):
    """Operating point of the clock receiver's self-biased input with the pad at its mean level."""
    deck = "\n".join(["vdd vdd 0 {vdd}", "vpad pad 0 {0.75*vdd}", "xrx pad ck vdd 0 clk_rx", ".op",
                      ".control", "op", "let bias = v(xrx.bias)", 'echo "receiver_bias = $&bias"', "quit", ".endc"])
    values = spice.run(deck, Path(folder), "receiver_bias", point, {}, minutes=5)
    if "receiver_bias" not in values:
        raise spice.SimulationError("the receiver bias run printed no value")
    return {"biasic": f"{values['receiver_bias']:.4f}"}


def trim_sweep(point, folder, params=None):
    """Taps t0..t7 and mid8 at every trim code, the codes stepped in one run of the clock path.

    Each tap is loaded by the input stages of the three tap_mux it drives."""
    steps = [(SETTLE + code * HOLD, trim_codes(code)) for code in range(32)]
    probes = ["v(ph0)"] + [f"v(t{tap})" for tap in range(8)] + ["v(mid8)", "v(up)"]
    stop = SETTLE + 32 * HOLD
    time, wave = run_deck("delay_line.sp", folder, "trim_sweep", point, {"tstop": f"{stop:.4e}"} | (params or {}), probes,
                          codes=code_sources(steps, point["vdd"]))
    level = point["vdd"] / 2
    rows = []
    for code in range(32):
        window = (SETTLE + code * HOLD + 0.2e-9, SETTLE + (code + 1) * HOLD)
        t0_rise = _edges(time, wave["v(t0)"], level, "rise", window)
        t0_fall = _edges(time, wave["v(t0)"], level, "fall", window)
        half_fall = measure.delays(t0_rise, _edges(time, wave["v(mid8)"], level, "fall", (window[0], window[1] + PERIOD)))
        half_rise = measure.delays(t0_fall, _edges(time, wave["v(mid8)"], level, "rise", (window[0], window[1] + PERIOD)))
        taps = [float(np.mean(measure.delays(t0_rise, _edges(time, wave[f"v(t{tap})"], level, "rise", (window[0], window[1] + PERIOD)))))
                for tap in range(1, 8)]
        rows.append({"code": code, "half_period": float(np.mean(np.concatenate([half_fall, half_rise]))), "taps": [0.0] + taps})
    return rows


def position_sweep(point, folder, code, params=None, order=None, early=14, late=2):
    """Delay from the TX phase to the data mux output at each position of order, stepped one at a time."""
    order = order or list(range(16)) + [0]
    steps = [(SETTLE + index * HOLD, trim_codes(code) | mux_codes("d", position) | mux_codes("e", early) | mux_codes("l", late))
             for index, position in enumerate(order)]
    probes = ["v(ph0)", "v(xrx.ckd)", "v(xrx.ckdb)", "v(xrx.cke)", "v(xrx.ckl)"]
    stop = SETTLE + len(order) * HOLD
    time, wave = run_deck("clock.sp", folder, "position_sweep", point, {"tstop": f"{stop:.4e}"} | (params or {}), probes,
                          codes=code_sources(steps, point["vdd"]))
    level = point["vdd"] / 2
    ph0 = measure.crossings(time, wave["v(ph0)"], level, "rise")
    rows = []
    for index, position in enumerate(order[:-1]):
        window = (SETTLE + index * HOLD + 0.2e-9, SETTLE + (index + 1) * HOLD)
        rise = _edges(time, wave["v(xrx.ckd)"], level, "rise", window)
        fall = _edges(time, wave["v(xrx.ckd)"], level, "fall", (window[0], window[1] + PERIOD))
        bar_rise = _edges(time, wave["v(xrx.ckdb)"], level, "rise", window)
        phase = np.mod(rise - ph0[0], PERIOD)
        high = measure.delays(rise, fall)
        if len(high) == 0:
            raise measure.MeasureError(f"no full high phase of ckd at position {position}")
        early_fall = _edges(time, wave["v(xrx.cke)"], level, "fall", window)
        late_rise = _edges(time, wave["v(xrx.ckl)"], level, "rise", window)
        rows.append({"position": position, "delay": float(_circular_mean(phase, PERIOD)),
                     "fall_delay": float(_circular_mean(np.mod(fall - ph0[0], PERIOD), PERIOD)),
                     "bar_delay": float(_circular_mean(np.mod(bar_rise - ph0[0], PERIOD), PERIOD)),
                     "early_fall": float(_circular_mean(np.mod(early_fall - ph0[0], PERIOD), PERIOD)),
                     "late_rise": float(_circular_mean(np.mod(late_rise - ph0[0], PERIOD), PERIOD)),
                     "duty_error": float(np.max(np.abs(high - PERIOD / 2)))})
    pulses = _shortest_pulses(time, wave["v(xrx.ckd)"], level, (SETTLE, stop))
    return rows, pulses


def pulse_response(point, folder):
    """Pad waveform for an isolated one on the victim, then on each aggressor, then a run of ones."""
    count = 112
    victim, first, second = (np.zeros(count, dtype=np.int8) for _ in range(3))
    victim[24] = 1
    victim[90:] = 1
    first[48] = 1
    second[72] = 1
    stimulus = "\n".join(data_lanes(victim, point["vdd"])
                         + [serial_source("vag1", "ag1s", first, point["vdd"]), serial_source("vag2", "ag2s", second, point["vdd"])])
    stop = TPHASE + count * UI
    time, wave = run_deck("pulse.sp", folder, "pulse", point, {"tstop": f"{stop:.4e}"}, ["v(ph0)", "v(drx)"], stimulus=stimulus)
    reference = measure.crossings(time, wave["v(ph0)"], point["vdd"] / 2, "rise")[0]
    return {"time": time - reference, "pad": wave["v(drx)"], "bits": {"victim": 24, "aggressor1": 48, "aggressor2": 72, "ones": 90}}


def aperture(point, folder, span=40e-12, step=2e-12):
    """Sampling instant of the sampler against its clock edge: the input step is moved across the second
    clock edge, for both step directions, and the offset where the decision turns is found."""
    half = point["vdd"] / 2
    vref = 0.75 * point["vdd"]
    count = int(round(2 * span / step)) + 1
    lines = [".control", "let index = 0", f"while index < {count}", f"let offset = {-span:g} + index * {step:g}"]
    for name, direction in (("rise", 1), ("fall", -1)):
        lines += [f"alterparam direction = {direction}", "alterparam toff = $&offset", "reset", "run",
                  f"meas tran tclk when v(clk)={half:g} rise=2", f"meas tran tin when v(in)={vref:g} cross=1",
                  "meas tran qend find v(q) at=640p", "let actual = tin - tclk",
                  f'echo "off_{name}_$&index = $&actual"', f'echo "q_{name}_$&index = $&qend"']
    lines += ["let index = index + 1", "end", "quit", ".endc"]
    values = spice.run(spice.body(BENCHES / "aperture.sp") + "\n" + "\n".join(lines), Path(folder), "aperture", point, {}, minutes=20)
    rising = _flip(values, "rise")
    falling = _flip(values, "fall")
    return (rising + falling) / 2, rising, falling


def _flip(values, direction):
    """The step offset at which the decision changes from the new level to the old one."""
    offsets = sorted({key.split("_")[2] for key in values if key.startswith(f"q_{direction}_")})
    pairs = sorted((float(values[f"off_{direction}_{name}"]), values[f"q_{direction}_{name}"]) for name in offsets)
    if len(pairs) < 3:
        raise measure.MeasureError(f"the aperture run printed {len(pairs)} {direction} samplers")
    seen_new = [value > 0.5 if direction == "rise" else value < 0.5 for _, value in pairs]
    if not seen_new[0] or seen_new[-1]:
        raise measure.MeasureError(f"the {direction} aperture lies outside the swept offsets")
    change = seen_new.index(False)
    if any(seen_new[change:]):
        raise measure.MeasureError(f"the {direction} decisions change more than once across the offsets")
    return (pairs[change - 1][0] + pairs[change][0]) / 2


def _edges(time, values, level, edge, window):
    found = measure.crossings(time, values, level, edge)
    found = found[(found >= window[0]) & (found < window[1])]
    if len(found) == 0:
        raise measure.MeasureError(f"no {edge} edge in {window[0] * 1e9:.2f} to {window[1] * 1e9:.2f} ns")
    return found


def _circular_mean(phases, period):
    angle = np.angle(np.mean(np.exp(2j * np.pi * np.asarray(phases) / period)))
    return np.mod(angle / (2 * np.pi) * period, period)


def _shortest_pulses(time, values, level, window):
    edges = measure.crossings(time, values, level)
    edges = edges[(edges >= window[0]) & (edges < window[1])]
    widths = np.diff(edges)
    return float(widths.min()) if len(widths) else float("nan")


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

def blocks(point, folder, params=None):
    """Block figures at the corner and the first-cut pick of trim code and positions.

    The data mux is measured at positions 0 and 8 only. The other positions add the tap offsets of the
    trim sweep at the picked code; the full ring is the longer sweep of ring()."""
    figures, table = {}, {}
    params = (params or {}) | receiver_bias(point, folder / "bias")
    table["params"] = params
    table["trim"] = trim_sweep(point, folder / "trim", params)
    code = pick.trim_code(table["trim"], PERIOD / 2)
    figures["sch_trim_code"] = code
    figures["sch_half_period_error_ps"] = (table["trim"][code]["half_period"] - PERIOD / 2) * 1e12
    taps = table["trim"][code]["taps"]
    steps = np.diff(taps)
    figures["sch_tap_step_max_ps"] = float(np.max(steps)) * 1e12
    figures["sch_tap_span_ps"] = float(taps[7] - taps[0]) * 1e12

    # the early and late muxes, equally loaded, hold positions 0 and 8 for the polarity skew
    zero = position_sweep(point, folder / "positions", code, params, order=[0, 0], early=0, late=8)[0][0]
    skew = pick.wrap(zero["late_rise"] - zero["early_fall"], PERIOD)
    inverted = {"delay": zero["fall_delay"] + skew, "bar_delay": zero["delay"] + skew}
    table["positions"] = [{"position": position,
                           "delay": (inverted if position >= 8 else zero)["delay"] + taps[position % 8],
                           "bar_delay": (inverted if position >= 8 else zero)["bar_delay"] + taps[position % 8]}
                          for position in range(16)]
    figures["sch_mux_polarity_skew_ps"] = skew * 1e12

    table["pulse"] = pulse_response(point, folder / "pulse")
    table["aperture"], rising, falling = aperture(point, folder / "aperture")
    figures["sch_sampler_aperture_ps"] = table["aperture"] * 1e12
    figures["sch_sampler_aperture_spread_ps"] = abs(rising - falling) * 1e12

    choice = pick.positions(table, point["vdd"], UI, PERIOD)
    choice["code"] = code
    table["choice"] = choice
    figures["sch_data_position"] = choice["data"]
    figures["sch_early_position"] = choice["early"]
    figures["sch_late_position"] = choice["late"]
    figures["model_eye_height_mv"] = choice["eye_height"] * 1e3
    return figures, table


def ring(point, folder, params=None):
    """Every position of the ring stepped forward at the trimmed code: steps, wrap, duty cycle, runts."""
    params = (params or {}) | receiver_bias(point, folder / "bias")
    code = pick.trim_code(trim_sweep(point, folder / "trim", params), PERIOD / 2)
    rows, shortest = position_sweep(point, folder / "positions", code, params)
    steps = pick.ring_steps([row["delay"] for row in rows], PERIOD)
    return {"sch_trim_code": code,
            "sch_ring_tap_step_max_ps": max(steps[:7] + steps[8:15]) * 1e12,
            "sch_ring_step_min_ps": min(steps) * 1e12,
            "sch_ring_step_max_ps": max(steps) * 1e12,
            "sch_ring_wrap_7_8_ps": steps[7] * 1e12,
            "sch_ring_wrap_15_0_ps": steps[15] * 1e12,
            "sch_duty_error_max_ps": max(row["duty_error"] for row in rows) * 1e12,
            "sch_shortest_mux_pulse_ps": shortest * 1e12}


# ----------------------------------------------------------------------------
# Lane
# ----------------------------------------------------------------------------

def lane(point, folder, table, params=None):
    """The whole transistor lane at the picked codes: PRBS7 compared bit for bit, eye and margins."""
    vdd = point["vdd"]
    choice = table["choice"]
    count = 160
    victim = prbs.prbs7(count, SEEDS["victim"])
    stimulus = "\n".join(data_lanes(victim, vdd)
                         + [serial_source("vag1", "ag1s", prbs.prbs7(count, SEEDS["aggressor1"]), vdd),
                            serial_source("vag2", "ag2s", prbs.prbs7(count, SEEDS["aggressor2"]), vdd)])
    codes = trim_codes(choice["code"]) | mux_codes("d", choice["data"]) | mux_codes("e", choice["early"]) | mux_codes("l", choice["late"])
    stop = TPHASE + count * UI
    probes = ["v(drx)", "v(vref)", "v(xrx.ckd)", "v(xrx.ckdb)", "v(clk2g)",
              *[f"v(qr{bit})" for bit in range(4)], *[f"v(qf{bit})" for bit in range(4)], "i(vdd)", "i(vddc)"]
    time, wave = run_deck("lane.sp", folder, "lane", point, {"tstop": f"{stop:.4e}"} | (params or {}), probes,
                          stimulus=stimulus, codes=code_sources([(0.0, codes)], vdd))
    return analyse_lane(time, wave, vdd, table["aperture"], prbs.prbs7(127, SEEDS["victim"]), (2.5e-9, stop - 0.6e-9))


def analyse_lane(time, wave, vdd, aperture_time, pattern, window):
    """Figures of one lane run from its waveforms."""
    level = vdd / 2
    vref = float(np.mean(wave["v(vref)"][(time >= window[0]) & (time <= window[1])]))
    pad = wave["v(drx)"]
    instants = {}
    for name, node in (("rise", "v(xrx.ckd)"), ("fall", "v(xrx.ckdb)")):
        edges = _edges(time, wave[node], level, "rise", window) + aperture_time
        instants[name] = edges[(edges >= window[0]) & (edges <= window[1])]

    # eye at the instants of each data sampler
    both = np.sort(np.concatenate(list(instants.values())))
    shift, agreement = measure.align(measure.at(time, pad, both), pattern, vref)
    sent = pattern[(np.arange(len(both)) + shift) % len(pattern)]
    heights, early, late = [], [], []
    crossings = measure.crossings(time, pad, vref)
    crossings = crossings[(crossings >= window[0] - UI) & (crossings <= window[1] + UI)]
    for name, moments in instants.items():
        mine = np.isin(both, moments)
        heights.append(measure.eye_height(measure.at(time, pad, both[mine]), sent[mine]))
        margin = measure.margins(crossings, moments, UI)
        early.append(margin[0])
        late.append(margin[1])

    # bits at the demux4 outputs, two new from each sampler on every clk2g edge
    captures = _edges(time, wave["v(clk2g)"], level, "rise", window)
    reads = captures[captures + TX_PERIOD / 2 < time[-1]] + TX_PERIOD / 2
    rise = np.stack([measure.logic_levels(time, wave[f"v(qr{bit})"], reads, vdd) for bit in (1, 0)], axis=1).reshape(-1)
    fall = np.stack([measure.logic_levels(time, wave[f"v(qf{bit})"], reads, vdd) for bit in (1, 0)], axis=1).reshape(-1)
    # the falling sampler's demux4 captures on the same ckd falling edge that fires it, so it reports
    # each falling-edge bit one clock period after the rising-edge bit ahead of it
    stream = measure.interleave(rise, fall, 1)
    errors, bits, offset = measure.compare(stream, pattern)

    inside = (time >= window[0]) & (time <= window[1])
    span = time[inside][-1] - time[inside][0]
    power = -vdd * np.trapezoid(wave["i(vdd)"][inside], time[inside]) / span
    power_clock = -vdd * np.trapezoid(wave["i(vddc)"][inside], time[inside]) / span
    return {
        "sch_errors": errors,
        "sch_bits": bits,
        "sch_eye_height_mv": min(heights) * 1e3,
        "sch_margin_early_ps": min(early) * 1e12,
        "sch_margin_late_ps": min(late) * 1e12,
        "sch_eye_height_rise_mv": heights[0] * 1e3,
        "sch_eye_height_fall_mv": heights[1] * 1e3,
        "sch_eye_alignment": agreement,
        "sch_word_offset": offset,
        "sch_energy_pj_per_bit": (power + power_clock / 16) / (1 / UI) * 1e12,
        "sch_power_data_mw": power * 1e3,
        "sch_power_clock_mw": power_clock * 1e3,
    }


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="knitphase command benches")
    parser.add_argument("bench", choices=["blocks", "lane", "lane_wire2x", "ring"])
    parser.add_argument("--corner", default=None, help="a locked corner, outside signoff")
    args = parser.parse_args(argv)
    point = spice.corner(args.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "bench" / f"{args.bench}.{point['name']}")
    params = {"wire_clk": "0.3f"} if args.bench == "lane_wire2x" else {}
    try:
        if args.bench == "ring":
            _print(ring(point, folder / "ring", params))
            return 0
        figures, table = blocks(point, folder / "blocks", params)
        _print(figures)
        if args.bench != "blocks":
            _print(lane(point, folder / "lane", table, table["params"]))
    except (spice.SimulationError, measure.MeasureError, pick.PickError) as error:
        print(f"bench {args.bench} failed: {error}", file=sys.stderr)
        return 1
    return 0


def _print(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    raise SystemExit(main())
