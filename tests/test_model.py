from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from nelta import LSB, VREFN, RecordError
from nelta.codes import ideal_codes
from nelta.linearity import Sine, code_density, sndr, worst
from nelta.model import ModelParameters, read_codes, run_samples, run_sine

CASES = Path(__file__).parent / "cases"
IDEAL = ModelParameters.ideal()


def threshold(slice):
    return VREFN + slice * LSB


def test_ideal_model_is_the_ideal_quantizer():
    sine = Sine(amplitude=0.4, center=0.8, cycles=1985, count=4096, phase=0.3)
    codes = run_sine(IDEAL, sine)
    assert np.array_equal(codes, ideal_codes(sine.volts()))
    assert sndr(codes, sine) == pytest.approx(31.9, abs=0.3)


def test_slice_offset_moves_its_own_codes():
    offsets = [0.0] * 31
    offsets[9] = 0.4 * LSB * 1e3  # slice 10
    sine = Sine(amplitude=0.41, center=0.8, cycles=993, count=2048, phase=0.3)
    result = code_density(run_sine(replace(IDEAL, offsets_mv=tuple(offsets)), sine), sine)
    assert result.dnl[9 - 1] == pytest.approx(+0.4, abs=0.05)
    assert result.dnl[10 - 1] == pytest.approx(-0.4, abs=0.05)
    assert worst(result.inl, result.slices) == (pytest.approx(0.4, abs=0.05), 10)
    assert np.max(np.abs(np.delete(result.dnl, [8, 9]))) < 0.05


def test_late_slice_keeps_its_previous_output():
    # Slice 5 sees 10 fV of overdrive, which takes tau ln(0.9 V / 10 fV), about 5.9 ns, to resolve.
    volts = [threshold(2) + LSB / 2, threshold(5) + 1e-14, threshold(5) + LSB / 2]
    parameters = replace(IDEAL, tau_ps=184.0)
    assert run_samples(parameters, volts).tolist() == [2, 4, 5]
    assert run_samples(IDEAL, volts).tolist() == [2, 5, 5]


def test_codes_file_must_hold_every_code():
    assert read_codes(CASES / "model_codes_good.txt", 8).tolist() == [12, 13, 15, 16, 18, 19, 20, 21]
    with pytest.raises(RecordError):
        read_codes(CASES / "model_codes_short.txt", 8)
    with pytest.raises(RecordError):
        read_codes(CASES / "model_codes_unknown_bit.txt", 8)
    with pytest.raises(RecordError):
        read_codes(CASES / "model_codes_good.txt", 9)


def test_front_end_gain_offset_and_bandwidth_reach_the_codes():
    sine = Sine(amplitude=0.41, center=0.8, cycles=993, count=2048, phase=0.3)
    parameters = replace(IDEAL, bandwidth_ghz=1.0, held_gain_error=-0.02, held_offset_mv=5.0)
    result = code_density(run_sine(parameters, sine), sine)
    frequency = sine.cycles / sine.count * 200e6
    pole = 1 / np.sqrt(1 + (frequency / 1e9) ** 2)
    # The track phase's 250 ps steps leave the amplitude about 0.3 mV high.
    assert result.amplitude == pytest.approx(0.41 * 0.98 * pole, abs=0.6e-3)
    assert result.center == pytest.approx(0.8 * 0.98 + 0.005, abs=0.5e-3)


def test_noise_follows_its_seed():
    volts = [threshold(10) + 0.1e-3] * 64
    noisy = replace(IDEAL, noise_mv=0.5, seed=7)
    first = run_samples(noisy, volts)
    assert set(first.tolist()) == {9, 10}
    assert np.array_equal(run_samples(noisy, volts), first)
    assert not np.array_equal(run_samples(replace(noisy, seed=8), volts), first)


def test_track_steps_must_be_whole_picoseconds():
    with pytest.raises(RecordError):
        run_sine(IDEAL, Sine(amplitude=0.4, center=0.8, cycles=7, count=64), substeps=3)
