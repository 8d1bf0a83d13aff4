import math

import numpy as np
import pytest

from nelta import RecordError, params

VDD = 1.8
TAU = 100e-12
GAIN_ERROR = -0.02
OFFSET = 3e-3


def uneven_time(stop, seed=3):
    steps = np.random.default_rng(seed).uniform(5e-12, 40e-12, int(stop / 5e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def step_response(time, start, size, tau):
    return 0.8 + size * (1 - np.exp(-np.clip(time - start, 0, None) / tau))


# SETTLING

@pytest.mark.parametrize("size", [20e-3, -20e-3])
def test_settling_tau_returns_a_known_pole_in_both_directions(size):
    time = uneven_time(1e-9)
    wave = step_response(time, 0.0, size, TAU) + 0.4e-3  # a final value off the step's own
    assert params.settling_tau(time, wave, 0.05e-9, 0.95e-9, size) == pytest.approx(TAU, rel=2e-3)
    slow = step_response(time, 0.0, size, 2 * TAU)
    assert params.settling_tau(time, slow, 0.05e-9, 0.95e-9, size) == pytest.approx(2 * TAU, rel=2e-3)


def test_a_growing_wave_has_no_pole():
    time = uneven_time(1e-9)
    wave = 0.8 + 20e-3 * np.exp(time / TAU) * 1e-3
    with pytest.raises(RecordError):
        params.settling_tau(time, wave, 0.05e-9, 0.95e-9, 20e-3)


def test_a_flat_or_short_record_has_no_pole():
    time = uneven_time(1e-9)
    with pytest.raises(RecordError):
        params.settling_tau(time, np.full(time.size, 0.8), 0.05e-9, 0.95e-9, 20e-3)
    with pytest.raises(RecordError):
        params.settling_tau(time, step_response(time, 0.0, 20e-3, TAU), 0.05e-9, 0.06e-9, 20e-3)


# HELD VALUES

def test_held_line_returns_gain_error_and_offset():
    tracked = np.array(params.LEVELS)
    gain_error, offset = params.held_line(tracked, (1 + GAIN_ERROR) * tracked + OFFSET)
    assert gain_error == pytest.approx(GAIN_ERROR, abs=1e-9)
    assert offset == pytest.approx(OFFSET, abs=1e-12)


@pytest.mark.parametrize("tracked, held", [([0.4, 1.2], [0.4, 1.2]), ([0.4, 0.8, 1.2], [0.4, float("nan"), 1.2]),
                                           ([0.8, 0.8, 0.8], [0.8, 0.8, 0.8]), ([0.4, 0.8, 1.2], [1.2, 0.8, 0.4])])
def test_held_line_refuses_bad_pairs(tracked, held):
    with pytest.raises(RecordError):
        params.held_line(tracked, held)


def record(path, tau=TAU, gain_error=GAIN_ERROR, offset=OFFSET):
    """A one-pole T/H on a 1 ps grid: tracks while CLK is low, holds (1 + gain error) tracked + offset."""
    stop = params.FIRST_EDGE + (len(params.LEVELS) - 1) * params.PERIOD + params.READ_DELAY + 50e-12
    time = np.arange(0, stop, 1e-12)
    points = np.array(params.source_points())
    source = np.interp(time, points[:, 0], points[:, 1])
    corners = np.array(params.clock_points(stop))
    clock = VDD * np.interp(time, corners[:, 0], corners[:, 1])
    bottom = VDD - VDD * np.interp(time - 30e-12, corners[:, 0], corners[:, 1])
    held = np.empty_like(time)
    state, holding = source[0], False
    decay = math.exp(-1e-12 / tau)
    for index in range(time.size):
        if clock[index] >= VDD / 2 and not holding:
            holding, state = True, (1 + gain_error) * state + offset
        elif clock[index] < VDD / 2:
            holding = False
            state = source[index] + (state - source[index]) * decay
        held[index] = state
    np.savetxt(path, np.column_stack([time, held, time, source, time, clock, time, bottom]), fmt="%.12e")


def test_th_figures_return_a_known_pole_gain_and_offset(tmp_path, capsys):
    record(tmp_path / "th.txt")
    bandwidth, gain_error, offset = params.th_figures(tmp_path / "th.txt", VDD)
    assert bandwidth == pytest.approx(1 / (2 * math.pi * TAU) / 1e9, rel=5e-3)
    assert gain_error == pytest.approx(GAIN_ERROR, abs=2e-4)
    assert offset == pytest.approx(OFFSET, abs=0.1e-3)
    record(tmp_path / "slow.txt", tau=2 * TAU, gain_error=-GAIN_ERROR, offset=-OFFSET)
    bandwidth, gain_error, offset = params.th_figures(tmp_path / "slow.txt", VDD)
    assert bandwidth == pytest.approx(1 / (4 * math.pi * TAU) / 1e9, rel=5e-3)
    # 1.1 ns from the step to the edge leaves 0.08 mV of the step at this pole
    assert gain_error == pytest.approx(-GAIN_ERROR, abs=5e-4)
    assert offset == pytest.approx(-OFFSET, abs=0.3e-3)


def test_th_figures_refuse_a_garbled_or_missing_record(tmp_path):
    record(tmp_path / "th.txt")
    lines = (tmp_path / "th.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    (tmp_path / "garbled.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError):
        params.th_figures(tmp_path / "garbled.txt", VDD)
    (tmp_path / "short.txt").write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(RecordError):
        params.th_figures(tmp_path / "short.txt", VDD)
    with pytest.raises(RecordError):
        params.th_figures(tmp_path / "missing.txt", VDD)


# DECISIONS

def delays(tau, swing, overdrives=params.OVERDRIVES):
    return [tau * math.log(swing / overdrive) for overdrive in overdrives]


def test_decision_law_returns_a_known_pair():
    tau, swing = params.decision_law(params.OVERDRIVES, delays(55e-12, 7e4))
    assert tau == pytest.approx(55e-12, rel=1e-9)
    assert swing == pytest.approx(7e4, rel=1e-6)
    tau, swing = params.decision_law([0.5e-3, 8e-3], delays(110e-12, 0.9, [0.5e-3, 8e-3]))
    assert tau == pytest.approx(110e-12, rel=1e-9)
    assert swing == pytest.approx(0.9, rel=1e-6)


def test_decision_law_refuses_a_delay_that_grows_with_the_overdrive():
    with pytest.raises(RecordError):
        params.decision_law(params.OVERDRIVES, delays(55e-12, 7e4)[::-1])


@pytest.mark.parametrize("overdrives, found", [((0.5e-3,), [1e-9]), ((0.5e-3, 0.6e-3), [1e-9, 0.99e-9]),
                                               ((0.5e-3, 8e-3), [1e-9, float("nan")]), ((0.5e-3, 8e-3), [1e-9])])
def test_decision_law_refuses_too_few_or_garbled_delays(overdrives, found):
    with pytest.raises(RecordError):
        params.decision_law(overdrives, found)


def test_the_slower_law_is_kept_in_either_order():
    fast, slow = (40e-12, 5e5), (55e-12, 7e4)
    assert params.slower([fast, slow]) == slow
    assert params.slower([slow, fast]) == slow


def test_the_later_latch_clock_counts():
    assert params.latch_edge(0.1e-9, 1.25e-9, 1.23e-9) == pytest.approx(1.15e-9)
    assert params.latch_edge(0.1e-9, 1.23e-9, 1.25e-9) == pytest.approx(1.15e-9)
    with pytest.raises(RecordError):
        params.latch_edge(1.0e-9, 0.5e-9, 0.6e-9)


# NOISE

NOISE_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
preamp_p_uv = 3.48e+02
preamp_n_uv = 3.77e+02
latch_p_uv = 1.88e+02
latch_n_uv = 2.13e+02
"""


def test_noise_takes_the_noisier_type_in_either_order():
    assert params.noise_figures(NOISE_LOG) == pytest.approx(math.hypot(377e-6, 213e-6))
    swapped = NOISE_LOG.replace("preamp_p", "preamp_x").replace("preamp_n", "preamp_p").replace("preamp_x", "preamp_n")
    swapped = swapped.replace("latch_p", "latch_x").replace("latch_n", "latch_p").replace("latch_x", "latch_n")
    assert params.noise_figures(swapped) == pytest.approx(math.hypot(377e-6, 213e-6))


@pytest.mark.parametrize("text", [NOISE_LOG.replace("latch_n_uv = 2.13e+02\n", ""), NOISE_LOG.replace("2.13e+02", "nan"),
                                  NOISE_LOG.replace("3.77e+02", "****"), ""])
def test_noise_refuses_a_missing_or_garbled_log(text):
    with pytest.raises(RecordError):
        params.noise_figures(text)


# DECKS

def test_source_steps_in_track_with_both_signs():
    points = params.source_points()
    times = [at for at, _ in points]
    assert times == sorted(times)
    for index, level in enumerate(params.LEVELS):
        edge = params.FIRST_EDGE + index * params.PERIOD
        before = np.interp(edge - params.STEP_LEAD - 1e-12, *zip(*points))
        after = np.interp(edge, *zip(*points))
        assert after == pytest.approx(level)
        assert (after - before) * (1 if index % 2 == 0 else -1) == pytest.approx(params.STEP)


def test_decks_include_the_run_and_the_real_load():
    bias = {"vbn": 0.7, "vbp": 0.73}
    deck = params.th_deck("header.spice", "cells.spice", 1.71, bias)
    assert "th_load.inc" in deck and deck.count("th_load_p") == 16 and deck.count("th_load_n") == 15
    assert ".param vdd=1.71" in deck and "header.spice" in deck and "cells.spice" in deck
    deck = params.noise_deck("header.spice", "cells.spice", 1.71, bias, {"p": 400e-12, "n": 200e-12})
    assert "frequency lt 1.25e+09" in deck and "frequency lt 2.5e+09" in deck
    assert "W=0.69 L=23" in deck and "W=0.69 L=12.5" in deck
