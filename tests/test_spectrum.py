import math

import numpy as np
import pytest

from nelta import LEVELS, LSB, VREFN, RecordError
from nelta.codes import ideal_codes
from nelta.spectrum import sfdr_db, sndr_db


def tone(count, cycles, amplitude=1.0, phase=0.0):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count + phase)


def test_sfdr_of_a_known_third_harmonic():
    record = tone(64, 31) + tone(64, 3 * 31 % 64, 10 ** (-50 / 20))
    assert sfdr_db(record, 31) == pytest.approx(50.0, abs=0.01)


def test_sfdr_sees_a_factor_of_two():
    record = tone(64, 31) + tone(64, 2 * 31 % 64, 2 * 10 ** (-50 / 20))
    assert sfdr_db(record, 31) == pytest.approx(50.0 - 20 * math.log10(2), abs=0.01)


@pytest.mark.parametrize("second, third", [(-45.0, -55.0), (-55.0, -45.0)])
def test_sfdr_takes_the_larger_spur_in_either_order(second, third):
    record = tone(64, 31) + tone(64, 62 % 64, 10 ** (second / 20)) + tone(64, 93 % 64, 10 ** (third / 20))
    assert sfdr_db(record, 31) == pytest.approx(45.0, abs=0.01)


def test_sndr_adds_every_spur():
    record = tone(64, 31) + tone(64, 5, 10 ** (-40 / 20)) + tone(64, 9, 10 ** (-40 / 20))
    assert sndr_db(record, 31) == pytest.approx(40.0 - 10 * math.log10(2), abs=0.01)


def test_carrier_on_the_wrong_bin_is_not_the_carrier():
    record = tone(64, 31)
    assert sfdr_db(record, 29) < -100


def test_ideal_quantizer_sndr_on_the_odd_cycle_record():
    count, cycles = 4096, 1985
    volts = VREFN + LEVELS * LSB / 2 * (1 + np.sin(2 * np.pi * cycles * np.arange(count) / count + 0.3))
    assert sndr_db(ideal_codes(volts), cycles) == pytest.approx(31.9, abs=0.3)


@pytest.mark.parametrize("record, cycles", [
    (np.ones(8), 1),
    (np.append(tone(64, 31)[:-1], np.nan), 31),
    (tone(64, 31), 40),
    (tone(64, 31), 0),
    (np.zeros(64), 31),
])
def test_unusable_records_fail(record, cycles):
    with pytest.raises(RecordError):
        sfdr_db(record, cycles)
