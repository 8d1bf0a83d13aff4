from dataclasses import asdict

import numpy as np
import pytest

from nelta import LSB, VREFN, RecordError
from nelta.die import model_figures, model_parameters
from nelta.model import ModelParameters

IDEAL = {name: value for name, value in asdict(ModelParameters.ideal()).items() if name not in ("offsets_mv", "seed")}


def ideal_thresholds():
    return [VREFN + k * LSB for k in range(1, 32)]


def test_offsets_are_thresholds_against_the_ideal_ones():
    thresholds = ideal_thresholds()
    thresholds[4] += 2e-3    # slice 5 high
    thresholds[20] -= 3e-3   # slice 21 low
    parameters = model_parameters(thresholds, IDEAL, seed=3)
    assert parameters.offsets_mv[4] == pytest.approx(2.0)
    assert parameters.offsets_mv[20] == pytest.approx(-3.0)
    assert np.allclose(np.delete(parameters.offsets_mv, [4, 20]), 0, atol=1e-9)
    assert parameters.seed == 3


def test_unknown_parameter_fails():
    with pytest.raises(TypeError):
        model_parameters(ideal_thresholds(), {**IDEAL, "gain": 1.0}, seed=1)


def test_ideal_die_has_no_linearity_error():
    (dnl, _), (inl, _), records = model_figures(model_parameters(ideal_thresholds(), IDEAL, seed=1))
    assert abs(dnl) < 0.05 and abs(inl) < 0.05
    assert records["high"]["sndr_db"] == pytest.approx(31.9, abs=0.3)
    assert records["low"]["cycles"] == 417 and len(records["low"]["codes"]) == 4096


def test_high_threshold_widens_the_code_below_it():
    thresholds = ideal_thresholds()
    thresholds[11] += 0.3 * LSB   # slice 12: code 11 wider, code 12 narrower
    (dnl, code), (inl, slice), _ = model_figures(model_parameters(thresholds, IDEAL, seed=1))
    assert abs(dnl) == pytest.approx(0.3, abs=0.05) and code in (11, 12)
    assert inl == pytest.approx(0.3, abs=0.05) and slice == 12


def test_low_threshold_reads_negative_inl():
    thresholds = ideal_thresholds()
    thresholds[19] -= 0.3 * LSB   # slice 20
    _, (inl, slice), _ = model_figures(model_parameters(thresholds, IDEAL, seed=1))
    assert inl == pytest.approx(-0.3, abs=0.05) and slice == 20


def test_threshold_outside_the_range_fails():
    thresholds = ideal_thresholds()
    thresholds[30] += 0.5   # slice 31 never decides high, so code 31 never shows
    with pytest.raises(RecordError):
        model_figures(model_parameters(thresholds, IDEAL, seed=1))
