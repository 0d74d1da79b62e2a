# ----------------------------------------------------------------------------
# muxwrap.py    tap_mux forward wraps around the capturing edge
# ----------------------------------------------------------------------------

import argparse
from pathlib import Path

from knitphase import spice

DECK = spice.ROOT / "benches" / "dev" / "tap_mux_wrap.sp"
WRAPS = {7: "7 to 8", 15: "15 to 0"}
OFFSETS = range(-5, 6)

SHORTEST_PULSE = 100.0      # ps, ck and ckb
CLK2G_PERIOD   = 500.0      # ps, twice the clock period
CLK2G_SLACK    = 62.5       # ps, a step shifts clk2g, a lost ck edge shifts it by a period
SETTLED        = 0.5        # ps, drift of the ck edge over one period in the probe
PLACED         = 1.0        # ps, measured offset against the intended one
TAKEN          = 2.0        # ps, least shift of the ck edge after a forward wrap


# ----------------------------------------------------------------------------
# Probe
# ----------------------------------------------------------------------------

def edges(values):
    """Phase of each mux's rising ck edge from the probe run, in seconds."""
    found = {}
    for position in WRAPS:
        edge, drift = values.get(f"edge{position}_ps"), values.get(f"drift{position}_ps")
        if edge is None or drift is None:
            raise spice.SimulationError(f"probe printed no edge or drift for mux {position}")
        if abs(drift) > SETTLED:
            raise spice.SimulationError(f"mux {position} ck still drifts {drift:.2f} ps a period at the first move")
        found[position] = edge * 1e-12
    return found


# ----------------------------------------------------------------------------
# Moves
# ----------------------------------------------------------------------------

def table(values):
    """One row a move: wrap, intended and measured offset, ck shift and shortest pulses (ps)."""
    rows = []
    for position in WRAPS:
        for move, offset in enumerate(OFFSETS):
            keys = [f"wrap{position}_{name}{move}{tail}" for name, tail in
                    (("offset", "_ps"), ("shift", "_ps"), ("forward", "_pulse_ps"), ("back", "_pulse_ps"))]
            if missing := [key for key in keys if key not in values]:
                raise spice.SimulationError(f"the run printed no {missing[0]}")
            rows.append({"wrap": position, "intended": offset, "offset": values[keys[0]], "shift": values[keys[1]],
                         "forward": values[keys[2]], "back": values[keys[3]]})
    return rows


def failures(rows, values):
    """Every way the run misses the move rows; an empty list is a pass."""
    found = []
    for row in rows:
        name = f"wrap {WRAPS[row['wrap']]} at {row['intended']:+d} ps"
        if abs(row["offset"] - row["intended"]) > PLACED:
            found.append(f"{name}: the code crossed {row['offset']:+.2f} ps from the edge")
        if row["shift"] < TAKEN:
            found.append(f"{name}: ck moved {row['shift']:+.2f} ps, so the wrap was not taken")
        for part in ("forward", "back"):
            if row[part] < SHORTEST_PULSE:
                found.append(f"{name}: {row[part]:.2f} ps pulse after the {part} move")
    for position in WRAPS:
        low, high = values.get(f"wrap{position}_clk2g_min_ps"), values.get(f"wrap{position}_clk2g_max_ps")
        if low is None or high is None:
            raise spice.SimulationError(f"the run printed no clk2g period for mux {position}")
        if low < CLK2G_PERIOD - CLK2G_SLACK or high > CLK2G_PERIOD + CLK2G_SLACK:
            found.append(f"mux {position}: clk2g period {low:.1f} to {high:.1f} ps, count lost")
    return found


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="tap_mux forward wraps in 1 ps steps around the mux clock's rising edge")
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--code", type=int, required=True, help="delay line trim code")
    parser.add_argument("--dir", default=None)
    args = parser.parse_args(argv)
    point = spice.corner(args.corner)
    folder = Path(args.dir or spice.ROOT / "build" / "dev" / f"tap_mux_wrap.{point['name']}").resolve()
    body = spice.body(DECK)
    try:
        probe = spice.run(body, folder / "probe", "tap_mux_wrap", point, {"code": args.code, "probe": 1})
        found = edges(probe)
        params = {"code": args.code, **{f"edge{position}": f"{edge:.4e}" for position, edge in found.items()}}
        values = spice.run(body, folder / "moves", "tap_mux_wrap", point, params)
        rows = table(values)
        missed = failures(rows, values)
    except spice.SimulationError as error:
        print(f"failed: {error}")
        return 1
    cpu = spice.cpu_seconds(folder / "probe", "tap_mux_wrap") + spice.cpu_seconds(folder / "moves", "tap_mux_wrap")

    print(f"tap_mux_wrap at {point['name']}, code {args.code}, ck rises at "
          + ", ".join(f"{edge * 1e12:.2f} ps (mux {position})" for position, edge in found.items()))
    print(f"{'wrap':>8} {'offset':>7} {'measured':>9} {'shift':>7} {'forward':>8} {'back':>8}")
    for row in rows:
        print(f"{WRAPS[row['wrap']]:>8} {row['intended']:>+7d} {row['offset']:>+9.2f} {row['shift']:>+7.2f} "
              f"{row['forward']:>8.2f} {row['back']:>8.2f}")
    for position in WRAPS:
        print(f"clk2g_period_ps_{position} = {values[f'wrap{position}_clk2g_min_ps']:.2f} to "
              f"{values[f'wrap{position}_clk2g_max_ps']:.2f}")
    print(f"shortest_pulse_ps = {min(min(row['forward'], row['back']) for row in rows):.2f}")
    print(f"cpu_seconds = {cpu:.1f}")
    for line in missed:
        print(f"failed: {line}")
    print("pass" if not missed else "fail")
    return 1 if missed else 0


if __name__ == "__main__":
    raise SystemExit(main())
