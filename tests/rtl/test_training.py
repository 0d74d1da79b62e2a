# ----------------------------------------------------------------------------
# test_training.py    training logic on the behavioural lane of train_tb.sv
# ----------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

from knitphase.clockmodel import binary_search, mean_up

ROOT  = Path(__file__).resolve().parents[2]
BENCH = Path(__file__).parent / "train_tb.sv"

# an 80 ps eye: 22.5 ps either side of each crossing is random
CLOSED = 180


def train(folder, **parameters):
    """Figures the bench prints at its end, as name -> int."""
    image = folder / "train.vvp"
    options = [f"-Ptrain_tb.{name}={value}" for name, value in parameters.items()]
    subprocess.run(["iverilog", "-g2012", *options, "-o", str(image), str(BENCH)]
                   + [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))], check=True, capture_output=True)
    run = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    lines = [line for line in run.stdout.splitlines() if not line.startswith("violation")]
    assert len(lines) == 4, run.stdout[-2000:]
    figures = {name: int(value) for name, value in re.findall(r"([a-z_0-9]+) (-?\d+)", " ".join(lines))}
    assert {"trained_at", "violations", "errors_after_40", "timeout"} <= figures.keys()
    return figures


# centre of the eye at 0.5 UI steps of a quarter UI, and on the crossing of the start position
@pytest.mark.parametrize("skew", [0, 33, 250, 500, 750, 1000, 1250, 1500, 1750, 1875])
def test_cold_training_with_an_80_ps_eye(tmp_path, skew):
    found = train(tmp_path, SKEW=skew, CLOSED=CLOSED)
    assert found["timeout"] == 0
    assert 0 < found["trained_at"] <= 256
    assert found["errors_after_40"] == 0
    assert found["violations"] == 0


def test_trim_codes_follow_the_searches(tmp_path):
    # searches end at 36 and 40 (duty) and 27 and 33 (races), so 38 and 30, then duty tracks 36..41
    found = train(tmp_path, SKEW=500, CLOSED=CLOSED, DUTY_FLIP0=37, DUTY_FLIP1=41, RISE_FLIP=28, FALL_FLIP=34)
    assert found["trim"] == 30
    assert 36 <= found["duty"] <= 41
    assert found["trim_at"] <= 80


@pytest.mark.parametrize("flips", [(37, 41, 28, 34), (41, 37, 34, 28), (0, 64, 1, 63), (64, 0, 63, 1), (32, 33, 32, 32)])
def test_searches_match_the_model_emulation(tmp_path, flips):
    # a detector votes up while the code lies below its flip
    duty0, duty1, rise, fall = flips
    found = train(tmp_path, SKEW=500, TRANSITIONS=0, WORDS=100,
                  DUTY_FLIP0=duty0, DUTY_FLIP1=duty1, RISE_FLIP=rise, FALL_FLIP=fall)
    searched = [binary_search(lambda code, flip=flip: code < flip, 6)["code"] for flip in flips]
    assert found["searched_duty"] == mean_up(searched[:2])
    assert found["searched_delay"] == mean_up(searched[2:])


def test_no_transitions_times_out_with_the_trims_converged(tmp_path):
    found = train(tmp_path, SKEW=500, TRANSITIONS=0, WORDS=400)
    assert found["timeout"] == 1
    assert found["trained_at"] == -1
    assert found["trim"] == 30
    assert found["trim_at"] <= 80


@pytest.mark.parametrize("drift", [300, -300])
def test_tracking_through_both_wraps_keeps_the_word(tmp_path, drift):
    # three thousandths of a UI a word clock, past several wraps in 2200 word clocks
    found = train(tmp_path, SKEW=300, CLOSED=CLOSED, DRIFT=drift, WORDS=2500)
    assert found["errors"] == 0
    assert found["violations"] == 0
    assert abs(found["skew"] - 300) > 6000


def test_retraining_from_position_12_moves_in_single_steps(tmp_path):
    found = train(tmp_path, SKEW=1533, CLOSED=60, START=12, RETRAIN_AT=300, WORDS=700)
    assert found["violations"] == 0
    assert found["timeout"] == 0
    assert found["data"] in (11, 12, 13)
    assert found["errors_after_40"] == 0


# races flip at 28 and 34, so the delay code rests at 30 with a zone of six codes
@pytest.mark.parametrize("shift, expected", [(3, 33), (-4, 27), (-3, 30)])
def test_delay_tracking_steps_half_the_zone(tmp_path, shift, expected):
    found = train(tmp_path, SKEW=500, TRANSITIONS=0, WORDS=600, RACE_SHIFT=shift, SHIFT_AT=300)
    assert found["trim"] == expected


# the phases flip at 37 and 41, so the mean rests at 38 or 39
@pytest.mark.parametrize("shift, expected", [(0, (38, 39)), (3, (41, 42)), (-3, (35, 36))])
def test_duty_tracking_follows_each_phase(tmp_path, shift, expected):
    found = train(tmp_path, SKEW=500, TRANSITIONS=0, WORDS=600, DUTY_SHIFT=shift, SHIFT_AT=300)
    assert found["duty_mean"] in expected


def test_fifteen_slips_stay_in_budget(tmp_path):
    # a receiver 74 bits behind the transmitter needs the last word offset
    found = train(tmp_path, SKEW=125, CLOSED=CLOSED, LAG=74)
    assert found["offset"] == 15
    assert found["trained_at"] <= 256
    assert found["errors_after_40"] == 0
