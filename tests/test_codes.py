import numpy as np
import pytest

from nelta import LSB, VREFN, RecordError
from nelta.codes import code_errors, fit_aperture, ideal_codes, matches, max_error_lsb, missing_codes

FREQUENCY = 96.875e6
PERIOD = 5e-9


def threshold(code):
    return VREFN + code * LSB


def sine(times, phase=0.7):
    return 0.8 + 0.4 * np.sin(2 * np.pi * FREQUENCY * times + phase)


def test_ideal_codes_at_and_around_thresholds():
    volts = [0.0, threshold(1) - 1e-6, threshold(1), threshold(16) + 1e-6, threshold(31), 2.0]
    assert ideal_codes(volts).tolist() == [0, 0, 1, 16, 31, 31]


@pytest.mark.parametrize("code, offset, expected", [
    (4, 0.20, True),    # just above the threshold of 5, code one low
    (5, -0.20, True),   # just below it, code one high
    (4, 0.30, False),
    (5, -0.30, False),
    (3, 0.10, False),   # two codes away
])
def test_guard_band_around_the_threshold(code, offset, expected):
    volts = np.array([threshold(5) + offset * LSB])
    assert matches([code], volts).tolist() == [expected]


def test_a_record_delayed_by_one_cycle_is_reported():
    times = np.arange(128) * PERIOD
    volts = sine(times)
    codes = ideal_codes(volts)
    assert code_errors(codes, volts) == 0
    assert code_errors(np.roll(codes, 1), volts) > 60


def test_an_inverted_record_is_reported():
    times = np.arange(128) * PERIOD
    volts = sine(times)
    assert code_errors(31 - ideal_codes(volts), volts) > 100


def test_missing_codes_counts_absent_codes():
    assert missing_codes(list(range(32))) == 0
    assert missing_codes([0, 1, 2, 2, 31]) == 28


@pytest.mark.parametrize("errors", [(2, 1), (1, 2)])
def test_max_error_takes_the_larger_in_either_order(errors):
    volts = np.array([threshold(10) + LSB / 2, threshold(20) + LSB / 2])
    codes = [10 + errors[0], 20 - errors[1]]
    assert max_error_lsb(codes, volts) == 2


def test_aperture_fit_finds_the_delay():
    edges = np.arange(128) * PERIOD
    codes = ideal_codes(sine(edges + 0.2e-9))
    delay = fit_aperture(codes, edges, sine)
    assert abs(delay - 0.2e-9) < 30e-12
    assert code_errors(codes, sine(edges + delay)) == 0


def test_aperture_fit_cannot_hide_a_late_record():
    edges = np.arange(128) * PERIOD
    codes = np.roll(ideal_codes(sine(edges + 0.2e-9)), 1)
    delay = fit_aperture(codes, edges, sine)
    assert 0 <= delay <= 0.5e-9
    assert code_errors(codes, sine(edges + delay)) > 60


@pytest.mark.parametrize("codes", [[1.5], [-1], [32], [np.nan], []])
def test_garbled_codes_fail(codes):
    with pytest.raises(RecordError):
        missing_codes(codes)


def test_codes_and_samples_must_agree_in_number():
    with pytest.raises(RecordError):
        code_errors([1, 2], np.array([0.45]))
