# ----------------------------------------------------------------------------
# test_logic.py    measurements of the logic harness
# ----------------------------------------------------------------------------

import pytest

from knitphase import logic
from knitphase.logic import LogicError


# ----------------------------------------------------------------------------
# Codes and streams
# ----------------------------------------------------------------------------

def test_gray_decode_every_position():
    for position in range(16):
        assert logic.gray_to_binary(position ^ (position >> 1)) == position


def test_gray_decode_known_codes():
    # polarity bit set: Gray 0b1100 is position 8, 0b1000 is position 15
    assert logic.gray_to_binary(0b1100) == 8
    assert logic.gray_to_binary(0b1000) == 15
    assert logic.gray_to_binary(0b0100) == 7


def test_gray_decode_rejects_wide_code():
    with pytest.raises(LogicError):
        logic.gray_to_binary(16)


def test_nibbles_put_the_oldest_bit_in_q3():
    assert logic.nibbles([1, 0, 0, 0, 0, 0, 0, 1]) == [0b1000, 0b0001]
    assert logic.nibbles([0, 1, 1, 1, 1, 1, 1, 0]) == [0b0111, 0b1110]


def test_nibbles_reject_partial_and_garbled_bits():
    with pytest.raises(LogicError):
        logic.nibbles([1, 0, 1])
    with pytest.raises(LogicError):
        logic.nibbles([1, 0, 2, 0])


def test_word_puts_the_first_bit_in_bit_15():
    assert logic.word_of([1] + [0] * 15) == 0x8000
    assert logic.word_of([0] * 15 + [1]) == 0x0001
    with pytest.raises(LogicError):
        logic.word_of([0] * 15)


# ----------------------------------------------------------------------------
# Words
# ----------------------------------------------------------------------------

SENT = [0x1111 * (index % 15 + 1) for index in range(12)]


def test_first_good_word_finds_index_and_lag():
    received = [0, 0, 0, 0, SENT[2], SENT[3], SENT[4]]
    valid = [0, 0, 0, 1, 1, 1, 1]
    assert logic.first_good_word(received, valid, SENT[:7]) == (4, 2)


def test_first_good_word_skips_invalid_and_wrong_words():
    received = [SENT[0], 0xDEAD, SENT[0], SENT[1]]
    valid = [0, 1, 1, 1]
    assert logic.first_good_word(received, valid, SENT[:4]) == (2, 2)


def test_first_good_word_none_when_nothing_matches():
    assert logic.first_good_word([0xBEEF] * 4, [1] * 4, SENT[:4]) == (None, None)


def test_first_good_word_rejects_unequal_traces():
    with pytest.raises(LogicError):
        logic.first_good_word([0] * 3, [1] * 4, SENT[:4])


def test_word_errors_count_words_off_the_settled_lag():
    received = [SENT[index - 1] for index in range(1, 10)]
    received = [0] + received
    sent = SENT[:10]
    valid = [1] * 10
    assert logic.word_errors(received, valid, sent, 1) == (0, 1)
    received[6] ^= 0x0100
    assert logic.word_errors(received, valid, sent, 1) == (1, 1)
    received[7] = sent[7]
    assert logic.word_errors(received, valid, sent, 1) == (2, 1)


def test_word_errors_before_start_or_invalid_are_not_counted():
    received = [0xDEAD, SENT[0], SENT[1], 0xBEEF]
    assert logic.word_errors(received, [1, 1, 1, 0], SENT[:4], 1) == (0, 1)
    assert logic.word_errors(received, [1, 1, 1, 1], SENT[:4], 1) == (1, 1)


# ----------------------------------------------------------------------------
# Stages and moves
# ----------------------------------------------------------------------------

def test_stage_word_clocks_counts_each_stage():
    spent = logic.stage_word_clocks([0, 1, 1, 1, 2, 2, 3, 5, 6, 6])
    assert spent == {"reset": 1, "trim": 3, "acquisition": 2, "coarse_lock": 1, "alignment": 1, "data": 2}


def test_stage_word_clocks_rejects_unknown_stage():
    with pytest.raises(LogicError):
        logic.stage_word_clocks([1, 7])


def test_ring_half_steps_count_the_wraps_once():
    assert logic.ring_half_steps(0, 1) == 2
    assert logic.ring_half_steps(6, 8) == 3
    assert logic.ring_half_steps(8, 6) == 27
    assert logic.ring_half_steps(14, 1) == 5
    assert logic.ring_half_steps(3, 3) == 0
    assert sum(logic.HALF_STEPS) == 30


def test_moves_accept_single_steps_and_wraps():
    assert logic.moves([4, 4, 4, 5, 5, 5, 6], 3) == []
    assert logic.moves([15, 15, 15, 0, 0, 0, 15], 3) == []
    assert logic.moves([7, 7, 7, 8, 8, 8, 7], 3) == []


def test_moves_catch_a_jump_and_a_short_gap():
    assert len(logic.moves([4, 6], 3)) == 1
    assert len(logic.moves([12, 4], 3)) == 1
    assert len(logic.moves([4, 5, 6], 3)) == 1
    assert len(logic.moves([4, 5, 5, 6], 3)) == 1
    assert logic.moves([4, 5, 5, 6], 2) == []


def test_summarise_fails_on_a_missing_field():
    trace = {name: [0] for name in ("stage", "d", "e", "l", "duty", "trim", "offset", "rx_word", "valid", "sent",
                                    "trained", "timeout")}
    with pytest.raises(LogicError):
        logic.summarise({"name": "short"}, trace)


def test_summarise_reads_first_word_and_last_codes():
    count = 12
    trace = {
        "stage": [1] * 4 + [5] * 4 + [6] * 4, "d": [4] * 6 + [5] * 6, "e": [2] * 6 + [3] * 6,
        "l": [6] * 6 + [7] * 6, "duty": [31] * 11 + [30], "trim": [20] * count, "offset": [0] * 8 + [3] * 4,
        "rx_word": [0] * 6 + [SENT[index - 2] for index in range(6, count)], "valid": [0] * 6 + [1] * 6,
        "sent": SENT, "trained": [0] * 7 + [1] * 5, "timeout": [0] * count, "locked": [0] * 5 + [1] * 7,
    }
    result = logic.summarise({"name": "known"}, trace)
    assert result["train_word_clocks"] == 6
    assert result["word_errors"] == 0 and result["lag"] == 2
    assert (result["d"], result["e"], result["l"], result["duty"], result["offset"]) == (5, 3, 7, 30, 3)
    assert result["stage_word_clocks"] == {"trim": 4, "alignment": 4, "data": 4}
    assert result["move_faults"] == []
    assert result["trained"] and not result["train_timeout"]


def test_summarise_without_a_good_word_is_untrained():
    count = 4
    trace = {name: [0] * count for name in ("stage", "d", "e", "l", "duty", "trim", "offset", "trained", "timeout",
                                            "locked")}
    trace.update({"rx_word": [0xDEAD] * count, "valid": [1] * count, "sent": SENT[:count]})
    assert logic.summarise({}, trace)["train_word_clocks"] == logic.UNTRAINED


# ----------------------------------------------------------------------------
# Forced votes
# ----------------------------------------------------------------------------

def vote(data, early, late):
    """The phase logic's rule for one rising bit."""
    if early != data and late == data:
        return "L"
    if late != data and early == data:
        return "E"
    return "."


def test_forced_votes_give_the_pattern_under_the_vote_rule():
    rise = [0, 1, 1, 0, 1, 0, 0, 1]
    for pattern in ("LLLELLLE", "LLLL....", "EEEE....", "........"):
        early, late = logic.forced_votes(rise, pattern)
        assert "".join(vote(*bits) for bits in zip(rise, early, late)) == pattern


def test_forced_votes_reject_a_garbled_pattern():
    with pytest.raises(LogicError):
        logic.forced_votes([0] * 8, "LLL")
    with pytest.raises(LogicError):
        logic.forced_votes([0] * 8, "LLLXLLLE")


# ----------------------------------------------------------------------------
# Build check
# ----------------------------------------------------------------------------

def test_check_build_fails_without_a_model(tmp_path):
    with pytest.raises(LogicError):
        logic.check_build(tmp_path)


def test_check_build_fails_on_a_stale_model(tmp_path):
    (tmp_path / logic.TOP).write_text("")
    (tmp_path / logic.DIGEST).write_text("0" * 64 + "\n")
    with pytest.raises(LogicError):
        logic.check_build(tmp_path)


def test_digest_follows_content_and_name(tmp_path):
    first = tmp_path / "a.sv"
    first.write_text("module a; endmodule\n")
    before = logic.digest([first])
    first.write_text("module a; wire w; endmodule\n")
    assert logic.digest([first]) != before
    second = tmp_path / "b.sv"
    second.write_text("module a; wire w; endmodule\n")
    assert logic.digest([second]) != logic.digest([first])


def test_sources_need_the_top(tmp_path):
    (tmp_path / "other.sv").write_text("module other; endmodule\n")
    with pytest.raises(LogicError):
        logic.sources(tmp_path)
