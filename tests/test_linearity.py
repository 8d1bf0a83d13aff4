import numpy as np
import pytest

from nelta import RecordError
from nelta.codes import ideal_codes
from nelta.linearity import Sine, code_density, sndr, worst

FULL_SCALE = Sine(amplitude=0.4, center=0.8, cycles=1985, count=4096, phase=0.3)
OVERDRIVEN = Sine(amplitude=0.41, center=0.8, cycles=1985, count=4096, phase=0.3)


def exchanged(codes, first, second):
    swapped = codes.copy()
    swapped[codes == first] = second
    swapped[codes == second] = first
    return swapped


def test_ideal_quantizer_sndr():
    assert sndr(ideal_codes(FULL_SCALE.volts()), FULL_SCALE) == pytest.approx(31.9, abs=0.3)


@pytest.mark.parametrize("sine", [FULL_SCALE, OVERDRIVEN])
def test_ideal_quantizer_is_linear(sine):
    result = code_density(ideal_codes(sine.volts()), sine)
    assert np.max(np.abs(result.dnl)) < 0.03
    assert np.max(np.abs(result.inl)) < 0.03
    assert result.amplitude == pytest.approx(sine.amplitude, abs=0.002)
    assert result.center == pytest.approx(sine.center, abs=0.002)


# Near the ends the sine visits the lower code of a pair more often than the upper one or
# the other way round, so an exchange shows. At mid-scale the two counts are nearly equal.
@pytest.mark.parametrize("low, high, sign", [(1, 2, -1), (29, 30, +1)])
def test_exchanged_codes_show_in_dnl_and_inl(low, high, sign):
    result = code_density(exchanged(ideal_codes(OVERDRIVEN.volts()), low, high), OVERDRIVEN)
    assert result.dnl[low - 1] * sign > 0.15
    assert result.dnl[high - 1] * sign < -0.15
    value, slice = worst(result.inl, result.slices)
    assert slice == high
    assert value * sign > 0.15
    others = np.delete(result.dnl, [low - 1, high - 1])
    assert np.max(np.abs(others)) < 0.03


def test_truncated_record_fails():
    codes = ideal_codes(FULL_SCALE.volts())[:-1]
    with pytest.raises(RecordError):
        code_density(codes, FULL_SCALE)
    with pytest.raises(RecordError):
        sndr(codes, FULL_SCALE)


@pytest.mark.parametrize("bad", [32, -1, 3.5, np.nan])
def test_garbled_record_fails(bad):
    codes = ideal_codes(FULL_SCALE.volts()).astype(float)
    codes[100] = bad
    with pytest.raises(RecordError):
        code_density(codes, FULL_SCALE)
    with pytest.raises(RecordError):
        sndr(codes, FULL_SCALE)


@pytest.mark.parametrize("taken, stated", [
    (OVERDRIVEN, Sine(0.82, 0.8, 1985, 4096, 0.3)),   # amplitude stated twice the real one
    (Sine(0.82, 0.8, 1985, 4096, 0.3), OVERDRIVEN),   # input at twice the stated scale
    (Sine(0.41, 0.8, 1985, 4096, 0.3 + np.pi), OVERDRIVEN),   # input of reversed sign
])
def test_wrong_input_scale_fails(taken, stated):
    with pytest.raises(RecordError):
        code_density(ideal_codes(taken.volts()), stated)


def test_mirrored_codes_fail():
    with pytest.raises(RecordError):
        code_density(31 - ideal_codes(OVERDRIVEN.volts()), OVERDRIVEN)


def test_sine_missing_an_end_code_fails():
    small = Sine(0.3, 0.8, 1985, 4096, 0.3)
    with pytest.raises(RecordError):
        code_density(ideal_codes(small.volts()), small)


@pytest.mark.parametrize("values, expected", [
    ([+0.3, -0.5], (-0.5, 1)),
    ([-0.5, +0.3], (-0.5, 0)),
    ([-0.3, +0.5], (+0.5, 1)),
    ([+0.5, -0.3], (+0.5, 0)),
])
def test_worst_keeps_sign_and_place(values, expected):
    assert worst(values) == expected


def test_worst_names_the_code():
    assert worst([0.1, -0.2, 0.05], places=[7, 8, 9]) == (-0.2, 8)
