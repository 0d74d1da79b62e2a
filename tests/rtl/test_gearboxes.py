# ----------------------------------------------------------------------------
# test_gearboxes.py    TX and RX gearboxes under Icarus against the lane's bit order
# ----------------------------------------------------------------------------

import subprocess
from pathlib import Path

import numpy as np
import pytest

from knitphase import measure, prbs

ROOT  = Path(__file__).resolve().parents[2]
BENCH = Path(__file__).parent
RTL   = ROOT / "rtl"


def simulate(folder, bench, sources, parameters=(), plusargs=()):
    image = folder / f"{bench}.vvp"
    options = [f"-P{bench}.{name}={value}" for name, value in parameters]
    subprocess.run(["iverilog", "-g2012", *options, "-o", str(image), str(BENCH / f"{bench}.sv")]
                   + [str(RTL / name) for name in sources], check=True, capture_output=True)
    run = subprocess.run(["vvp", "-n", str(image), *plusargs], check=True, capture_output=True, text=True)
    return run.stdout.splitlines()


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def find(stream, window):
    """Start of window in stream, where it must occur exactly once."""
    starts = [start for start in range(len(stream) - len(window) + 1)
              if np.array_equal(stream[start:start + len(window)], window)]
    if len(starts) != 1:
        raise AssertionError(f"window found {len(starts)} times")
    return starts[0]


# ----------------------------------------------------------------------------
# TX gearbox
# ----------------------------------------------------------------------------

def tx_lanes(folder, **parameters):
    lines = simulate(folder, "tx_gearbox_tb", ["tx_gearbox.sv", "prbs.sv", "reset_sync.sv"], parameters.items())
    nibbles = [int(line.split()[1], 16) for line in lines if line.startswith("q ")]
    assert len(nibbles) == len(lines)
    return np.array([[(nibble >> lane) & 1 for lane in range(4)] for nibble in nibbles], dtype=np.int8)


def test_tx_prbs7_lanes_match_quarter_rate(tmp_path):
    lanes = tx_lanes(tmp_path, SEND=1, PREAMBLE="16'h0000")
    first = int(np.flatnonzero(lanes.any(axis=1))[0])
    sent = lanes[first:]
    expected = prbs.quarter_rate(prbs.prbs7(4 * len(sent)))
    for lane in range(4):
        assert np.array_equal(sent[:, lane], expected[lane]), f"lane d{lane}"


def test_tx_preamble_goes_out_msb_first(tmp_path):
    lanes = tx_lanes(tmp_path, SEND=0, PREAMBLE="16'hF350")
    serial = lanes.reshape(-1)
    first = int(np.flatnonzero(serial)[0])
    expected = np.tile(bits(0xF350, 16), 8)
    assert np.array_equal(serial[first:first + len(expected)], expected)


def test_tx_swapped_lanes_would_differ():
    # the check above must see a swap of d0 and d1
    stream = prbs.prbs7(400)
    lanes = prbs.quarter_rate(stream)
    assert not np.array_equal(lanes[0], lanes[1])


# ----------------------------------------------------------------------------
# RX gearbox
# ----------------------------------------------------------------------------

# PRBS11 data, so that every 16-bit window of the stimulus is unique
NIBBLES = 240


def rx_stimulus(folder):
    """Nibble file and the streams behind it: serial data s, and early and late of its rising bits."""
    serial = prbs.prbs(11, 8 * NIBBLES + 8, 0x5A5)
    rise = serial[0::2]
    # the falling stream runs one bit of its own late: fall[i + 1] is serial bit 2i + 1
    fall = np.concatenate([[0], serial[1::2]])
    early = prbs.prbs(9, len(rise), 0x1A5)
    late = prbs.prbs(7, len(rise), 0x2C)
    lines = []
    for index in range(NIBBLES):
        group = slice(4 * index, 4 * index + 4)
        values = [int("".join(str(bit) for bit in stream[group]), 2) for stream in (rise, fall, early, late)]
        lines.append("".join(f"{value:x}" for value in values))
    path = folder / "nibbles.hex"
    path.write_text("\n".join(lines) + "\n")
    return path, serial, rise, fall, early, late


def rx_words(folder, offset):
    path, serial, rise, fall, early, late = rx_stimulus(folder)
    lines = simulate(folder, "rx_gearbox_tb", ["rx_gearbox.sv", "reset_sync.sv"], [("OFFSET", offset), ("NIBBLES", NIBBLES)],
                     [f"+stimulus={path}"])
    words = []
    for line in lines:
        fields = line.split()
        assert fields[0::2] == ["word", "rise", "early", "late"], line
        words.append([int(value, 16) for value in fields[1::2]])
    # drop the words that still hold reset zeros
    return words[4:], serial, rise, fall, early, late


def test_rx_interleave_matches_measure(tmp_path):
    _, serial, rise, fall, *_ = rx_stimulus(tmp_path)
    assert np.array_equal(measure.interleave(rise, fall, 1), serial)


@pytest.mark.parametrize("offset", [0, 1, 7, 15])
def test_rx_words_are_consecutive_serial_windows(tmp_path, offset):
    words, serial, *_ = rx_words(tmp_path, offset)
    start = find(serial, bits(words[0][0], 16))
    for index, fields in enumerate(words[1:20], 1):
        assert np.array_equal(bits(fields[0], 16), serial[start + 16 * index:start + 16 * index + 16]), index


def test_rx_offset_takes_older_bits(tmp_path):
    starts = {}
    for offset in (0, 5):
        words, serial, *_ = rx_words(tmp_path, offset)
        # the word just after the same number of word clocks at both offsets
        starts[offset] = find(serial, bits(words[10][0], 16))
    assert starts[0] - starts[5] == 5


def test_rx_early_and_late_hold_the_rising_slots(tmp_path):
    words, serial, rise, fall, early, late = rx_words(tmp_path, 0)
    first = [fields for fields in words[:1]][0]
    starts = [start for start in range(len(rise) - 8)
              if np.array_equal(bits(first[1], 8), rise[start:start + 8])
              and np.array_equal(bits(first[2], 8), early[start:start + 8])
              and np.array_equal(bits(first[3], 8), late[start:start + 8])]
    assert len(starts) == 1
    for index, fields in enumerate(words[:40]):
        start = starts[0] + 8 * index
        assert np.array_equal(bits(fields[1], 8), rise[start:start + 8]), index
        assert np.array_equal(bits(fields[2], 8), early[start:start + 8]), index
        assert np.array_equal(bits(fields[3], 8), late[start:start + 8]), index
