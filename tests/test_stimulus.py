import importlib.util
from pathlib import Path

import numpy as np
import pytest

from nelta import LSB, VREFN, RecordError
from nelta.codes import GUARD_LSB, ideal_codes
from nelta.stimulus import best_phase, code_margins, phase_score, ramp_samples, stepped_pairs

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


def test_ramp_samples_lie_outside_the_guard_band():
    volts = np.array(ramp_samples())
    assert volts.size == 128
    assert np.array_equal(ideal_codes(volts), np.repeat(np.arange(32), 4))
    distance = (volts - VREFN) / LSB - np.floor((volts - VREFN) / LSB)
    assert np.all(np.minimum(distance, 1 - distance) > GUARD_LSB)


def test_stepped_source_is_flat_over_the_aperture_range():
    volts = ramp_samples()
    times, values = zip(*stepped_pairs(volts))
    edges = FIRST + 5e-9 * np.arange(len(volts))
    for delay in (0, 0.25e-9, 0.5e-9):
        assert np.allclose(np.interp(edges + delay, times, values), volts, atol=1e-9)


def test_ramp_deck_matches_its_generator():
    root = Path(__file__).resolve().parent.parent
    spec = importlib.util.spec_from_file_location("make_ramp", root / "scripts" / "make_ramp.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert (root / "benches" / "ramp.sp").read_text() == module.deck()
