import numpy as np
import pytest

from nelta import LSB, VREFN, RecordError
from nelta.encoder_replay import replay
from nelta.search import MAGNITUDES_MV, Slice, production_slices, search_deck
from nelta.wiring import judge, pattern, staircase, windows


def level(value):
    return [k <= value for k in range(1, 32)]


def test_replay_gives_the_thermometer_value():
    assert replay([level(value) for value in (0, 1, 15, 16, 31)]).tolist() == [0, 1, 15, 16, 31]


def test_replay_corrects_a_single_bubble():
    word = level(12)
    word[9] = False
    assert replay([word]).tolist() == [12]


def test_replay_refuses_a_short_word():
    with pytest.raises(RecordError):
        replay([[True] * 30])


def test_search_deck_places_every_slice_on_its_own_tap():
    bias = {"vbn": 0.7, "vbp": 0.73, "trp_p": 0.35, "trm_p": 0.3, "trp_n": 1.65, "trm_n": 1.58}
    deck = search_deck("header.spice", "cells.spice", production_slices(), 1.8, bias)
    assert "Xs16 vdda 0 h_s16 tap16 trp_p trm_p" in deck and deck.count("nelta_slice_p\n") == 16
    assert "Xs17 vdda 0 h_s17 tap17 trp_n trm_n" in deck and deck.count("nelta_slice_n\n") == 15
    assert ".param vdd=1.8" in deck and "tran" not in deck
    one = search_deck("header.spice", "cells.spice", [Slice("p", "p", 16)], 1.8, bias)
    assert one.count("nelta_slice_p\n") == 1


def test_pattern_puts_every_code_on_both_slice_types():
    codes = pattern()
    assert len(codes) == 31
    for code in [code for code in range(-7, 8) if code]:
        assert code in codes[16:]
        assert code in codes[:16] or code == -1


def test_windows_lie_on_the_side_of_the_tap_that_the_code_moves_to():
    for k, (code, (low, high)) in enumerate(zip(pattern(), windows(pattern(), [0] * 31)), 1):
        tap = VREFN + k * LSB
        assert (low > tap) if code > 0 else (high < tap)


def test_windows_start_from_the_production_code_threshold():
    production = [0] * 31
    production[2] = -1
    production[5] = 2
    plain, moved = windows(pattern(), [0] * 31), windows(pattern(), production)
    assert moved[2][0] - plain[2][0] == pytest.approx(MAGNITUDES_MV[1] * 1e-3)
    assert moved[5][1] - plain[5][1] == pytest.approx(-MAGNITUDES_MV[2] * 1e-3)
    assert moved[0] == plain[0]


def test_judge_finds_a_threshold_that_moved_the_wrong_way():
    codes = pattern()
    points = staircase(codes, [0] * 31)
    thresholds = [VREFN + k * LSB + np.sign(code) * MAGNITUDES_MV[abs(code)] * 1e-3 for k, code in enumerate(codes, 1)]
    thresholds[4] = VREFN + 5 * LSB - np.sign(codes[4]) * MAGNITUDES_MV[7] * 1e-3
    words = [[volts > threshold for threshold in thresholds] for volts, _, _ in points]
    failed, _ = judge(words, points, codes)
    assert failed == [5]
