import numpy as np
import pytest

from nelta import LSB, VREFN, RecordError
from nelta.stimulus import best_phase, code_margins, phase_score

FIRST = 22.5e-9


def level(code, fraction):
    return VREFN + LSB * (code + fraction)


def test_depth_is_the_distance_to_the_nearer_threshold():
    margins = code_margins([level(5, 0.25), level(6, 0.5), level(7, 0.9)])
    assert margins[5] == pytest.approx(0.25)
    assert margins[6] == pytest.approx(0.5)
    assert margins[7] == pytest.approx(0.1)


def test_end_codes_count_their_inner_threshold_only():
    margins = code_margins([level(0, 0.1), level(31, 0.9)])
    assert margins[0] == pytest.approx(0.9)
    assert margins[31] == pytest.approx(0.9)


def test_a_code_with_no_sample_reads_minus_one():
    margins = code_margins([level(code, 0.5) for code in range(32) if code != 17])
    assert margins[17] == -1
    assert np.count_nonzero(margins >= 0) == 31


def test_the_deepest_sample_of_a_code_counts_in_either_order():
    shallow, deep = level(9, 0.05), level(9, 0.4)
    assert code_margins([shallow, deep])[9] == pytest.approx(0.4)
    assert code_margins([deep, shallow])[9] == pytest.approx(0.4)


@pytest.mark.parametrize("volts", [[], [0.5, float("nan")], [float("inf")]])
def test_empty_or_garbled_samples_fail(volts):
    with pytest.raises(RecordError):
        code_margins(volts)


def test_a_phase_that_misses_codes_scores_below_the_chosen_one():
    apertures = [36e-12, 46e-12, 56e-12]
    held, depth = phase_score(11.15, FIRST, apertures)
    assert held == 32 and depth > 0.1
    assert phase_score(0.70, FIRST, apertures)[0] < 32


def test_best_phase_holds_every_code_over_its_window():
    phase, (held, depth) = best_phase(FIRST, [40e-12, 52e-12], step_deg=0.5)
    assert held == 32
    assert depth == pytest.approx(phase_score(phase, FIRST, [40e-12, 52e-12])[1], abs=1e-6)
