# ----------------------------------------------------------------------------
# test_logiccases.py    pass rules of the logic bench's cases
# ----------------------------------------------------------------------------

from knitphase import logic, logiccases


def result_of(trace, **fields):
    result = {"train_word_clocks": 100, "word_errors": 0, "trained": True, "train_timeout": False, "trace": trace}
    result.update(fields)
    return result


def resting_trace(d, e, l, count=8, stage=6):
    return {"d": [d] * count, "e": [e] * count, "l": [l] * count, "stage": [stage] * count}


# ----------------------------------------------------------------------------
# Training
# ----------------------------------------------------------------------------

def test_trained_cleanly_holds_the_limit():
    assert logiccases.trained_cleanly(result_of({}, train_word_clocks=256)) == []
    assert len(logiccases.trained_cleanly(result_of({}, train_word_clocks=257))) == 1
    assert len(logiccases.trained_cleanly(result_of({}, train_word_clocks=logic.UNTRAINED, trained=False))) == 2
    assert len(logiccases.trained_cleanly(result_of({}, word_errors=1))) == 1


# ----------------------------------------------------------------------------
# Early and late spacing
# ----------------------------------------------------------------------------

def test_spacing_accepts_two_steps_and_three_across_a_wrap():
    assert logiccases.spacing(result_of(resting_trace(2, 0, 4))) == []
    assert logiccases.spacing(result_of(resting_trace(8, 5, 10))) == []
    assert logiccases.spacing(result_of(resting_trace(0, 13, 2))) == []
    assert logiccases.spacing(result_of(resting_trace(7, 5, 10))) == []


def test_spacing_catches_two_positions_across_a_wrap_on_either_side():
    assert len(logiccases.spacing(result_of(resting_trace(8, 6, 10)))) == 1
    assert len(logiccases.spacing(result_of(resting_trace(7, 5, 9)))) == 1
    assert len(logiccases.spacing(result_of(resting_trace(0, 14, 2)))) == 1
    assert len(logiccases.spacing(result_of(resting_trace(15, 13, 1)))) == 1


def test_spacing_ignores_other_stages_and_moving_positions():
    assert logiccases.spacing(result_of(resting_trace(8, 6, 10, stage=4))) == []
    trace = {"d": [8, 8, 8, 9], "e": [6, 6, 6, 7], "l": [10, 10, 10, 11], "stage": [6] * 4}
    assert logiccases.spacing(result_of(trace)) == []


# ----------------------------------------------------------------------------
# Wrap, confidence, time-out, retrain
# ----------------------------------------------------------------------------

def test_wrapped_needs_a_crossing_after_the_first_good_word_and_a_steady_offset():
    run = {"wrap": [7, 8]}
    trace = {"d": [6, 7, 7, 8, 8], "offset": [3] * 5, "aligned": [0, 1, 1, 1, 1]}
    assert logiccases.wrapped(run, result_of(trace, train_word_clocks=1)) == []
    backward = dict(trace, d=[8, 8, 8, 7, 7])
    assert logiccases.wrapped(run, result_of(backward, train_word_clocks=1)) == []
    assert len(logiccases.wrapped(run, result_of(trace, train_word_clocks=4))) == 1
    elsewhere = dict(trace, d=[4, 5, 5, 6, 6])
    assert len(logiccases.wrapped(run, result_of(elsewhere, train_word_clocks=1))) == 1
    shifted = dict(trace, offset=[3, 3, 3, 4, 4])
    assert len(logiccases.wrapped(run, result_of(shifted, train_word_clocks=1))) == 1


def confidence_trace(moves_early, moves_late):
    count = 40
    d = [5] * count
    if moves_early:
        for index in range(14, count):
            d[index] = 6
    if moves_late:
        for index in range(32, count):
            d[index] = d[31] + moves_late
    return {"d": d, "trained": [0, 0] + [1] * (count - 2)}


def test_counted_passes_one_later_step_after_four_votes():
    run = {"votes": [[4, 8, "LLLELLLE"], [28, 1, "LLLL...."]]}
    assert logiccases.counted(run, result_of(confidence_trace(False, 1))) == []


def test_counted_catches_a_move_on_three_votes_a_missing_move_and_a_wrong_way_move():
    run = {"votes": [[4, 8, "LLLELLLE"], [28, 1, "LLLL...."]]}
    assert len(logiccases.counted(run, result_of(confidence_trace(True, 1)))) == 1
    assert len(logiccases.counted(run, result_of(confidence_trace(False, 0)))) == 1
    assert len(logiccases.counted(run, result_of(confidence_trace(False, -1)))) == 1


def test_timed_out_needs_the_flag_and_no_training():
    phase = [1] * 10 + [2] * 140
    raised = [0] * 130 + [1] * 20
    trace = {"stage": phase, "timeout": raised, "trained": [0] * 150}
    assert logiccases.timed_out(result_of(trace, train_timeout=True, trained=False)) == []
    assert len(logiccases.timed_out(result_of(trace, train_timeout=False, trained=False))) == 1
    trained = dict(trace, trained=[0] * 149 + [1])
    assert len(logiccases.timed_out(result_of(trained, train_timeout=True))) == 1
    late = dict(trace, timeout=[0] * 145 + [1] * 5)
    assert len(logiccases.timed_out(result_of(late, train_timeout=True, trained=False))) == 1


def test_retrained_reads_the_second_training():
    words = [0x1000 + index for index in range(60)]
    trained = [0] * 5 + [1] * 10 + [0] * 20 + [1] * 25
    received = [0] * 36 + words[35:59]
    received = [0] * 6 + words[5:14] + received[15:]
    trace = {"trained": trained, "d": [12] * 60, "rx_word": received, "valid": trained, "sent": words}
    run = {"retrain_after": 4}
    assert logiccases.retrained(run, result_of(trace)) == []
    moved = dict(trace, d=[11] * 60)
    assert len(logiccases.retrained(run, result_of(moved))) == 1
    never = dict(trace, trained=[0] * 5 + [1] * 55)
    assert len(logiccases.retrained(run, result_of(never))) == 1


def test_search_end_is_the_first_unforced_word_after_the_force():
    trace = {"d": [0] * 6, "duty_code": [30] * 6, "applied_duty": [30, 33, 33, 33, 30, 30]}
    assert logiccases.search_end(result_of(trace)) == 4
    assert logiccases.search_end(result_of(dict(trace, applied_duty=[30] * 6))) is None
