import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from nelta import RecordError, trim
from nelta.plotdata import (CORNERS, TRIM_CODES, bound, check_runs, figure, limits, linearity_file, linearity_runs, spectrum_dbfs,
                            symmetric_bound, transfer, trim_offsets, trim_transfer)
from nelta.search import CodeSearch, run_parallel

CASES = Path(__file__).parent / "cases"
RUNS = CASES / "plot_runs"
LIMITS = Path(__file__).parent.parent / "signoff" / "nelta.limits.toml"


def copied(tmp_path):
    out = tmp_path / "runs"
    shutil.copytree(RUNS, out)
    return out


# TRIM LOGS

def test_transfer_reads_every_code_in_order():
    moves = transfer((RUNS / "spec/trim/tt/command.log").read_text())
    assert moves["p"][TRIM_CODES.index(3)] == 10.5
    assert moves["p"][TRIM_CODES.index(-3)] == -10.5
    assert moves["n"][TRIM_CODES.index(-7)] == -43.7
    assert moves["n"][TRIM_CODES.index(0)] == 0.0
    assert len(moves["p"]) == len(moves["n"]) == 15


def test_transfer_of_every_corner():
    moves = trim_transfer(RUNS)
    assert list(moves) == list(CORNERS)
    assert moves["tt"]["p"][-1] == pytest.approx(40.25)
    assert moves["ff_hot"]["p"][-1] == pytest.approx(43.7)
    assert moves["ss_cold"]["n"][-1] == pytest.approx(44.85)


@pytest.mark.parametrize("case", ["transfer_garbled.log", "transfer_missing_code.log"])
def test_a_garbled_or_missing_transfer_line_fails(case):
    with pytest.raises(RecordError):
        transfer((CASES / case).read_text())


def test_a_repeated_transfer_line_fails():
    text = (RUNS / "spec/trim/tt/command.log").read_text()
    with pytest.raises(RecordError):
        transfer(text + "transfer n +2: 7.60 mV\n")


def test_offsets_keep_sample_order_and_slice_type():
    offsets = trim_offsets(RUNS, samples=2)
    assert offsets["tt"]["p", "before"].tolist() == [3.6729, -9.5]
    assert offsets["tt"]["n", "after"].tolist() == [0.0955, -2.5]
    assert offsets["ss_hot"]["n", "before"].tolist() == [-3.25, -20.5]
    assert offsets["ff_hot"]["p", "after"].tolist() == [-2.0, 3.5]


def test_a_missing_or_unexpected_sample_fails():
    with pytest.raises(RecordError, match="missing"):
        trim_offsets(RUNS, samples=3)
    with pytest.raises(RecordError, match="unexpected"):
        trim_offsets(RUNS, samples=1)


def test_a_missing_corner_fails(tmp_path):
    out = copied(tmp_path)
    shutil.rmtree(out / "spec/trim/ss_hot")
    with pytest.raises(RecordError, match="ss_hot"):
        trim_transfer(out)


def test_a_garbled_offset_fails(tmp_path):
    out = copied(tmp_path)
    shutil.copy(CASES / "offset_garbled.log", out / "spec/trim/tt_sample_2/command.log")
    with pytest.raises(RecordError, match="offset_after_n_mv"):
        trim_offsets(out, samples=2)


def test_a_figure_must_stand_once():
    assert figure("a = 1\nb_mv = -2.5e-1\n", "b_mv") == -0.25
    with pytest.raises(RecordError):
        figure("b_mv = 1\nb_mv = 2\n", "b_mv")
    with pytest.raises(RecordError):
        figure("b_mv = nan\n", "b_mv")


# LINEARITY FILES

def test_linearity_file_gives_both_records():
    runs = linearity_runs(RUNS, samples=1, length=8)
    high, low = runs[0]["high"], runs[0]["low"]
    assert (high.cycles, low.cycles) == (1985, 417)
    assert high.codes.tolist() == [16, 31, 0, 30, 2, 27, 5, 22]
    assert low.dnl.size == 30 and low.inl.size == 31
    assert low.dnl[0] == high.dnl[-1] and low.dnl[0] != low.dnl[-1]
    assert (high.sndr_db, low.sndr_db) == (29.37, 30.12)


@pytest.mark.parametrize("path, value", [
    (("records", "low", "sndr_db"), None),
    (("parameters", "tau_ps"), None),
    (("taps_v",), None),
    (("records", "high", "dnl_lsb", 4), "0.1"),
    (("records", "high", "codes", 2), 32),
    (("records", "low", "cycles"), 1985),
])
def test_a_missing_key_or_garbled_value_fails(tmp_path, path, value):
    data = json.loads((RUNS / "spec/linearity/tt_sample_1/linearity.json").read_text())
    table = data
    for key in path[:-1]:
        table = table[key]
    if value is None:
        del table[path[-1]]
    else:
        table[path[-1]] = value
    broken = tmp_path / "linearity.json"
    broken.write_text(json.dumps(data))
    with pytest.raises(RecordError):
        linearity_file(broken, length=8)


def test_a_short_record_fails():
    with pytest.raises(RecordError, match="codes"):
        linearity_file(RUNS / "spec/linearity/tt_sample_1/linearity.json")


# SPECTRUM AND LIMITS

@pytest.mark.parametrize("amplitude, expected", [(16, 0.0), (8, -6.02)])
def test_spectrum_in_dbfs(amplitude, expected):
    codes = 15.5 + amplitude * np.sin(2 * np.pi * 417 * np.arange(4096) / 4096 + 0.3)
    level, carrier = spectrum_dbfs(codes, 417)
    assert carrier == 417
    assert level[carrier] == pytest.approx(expected, abs=0.01)
    assert np.argmax(level) == carrier


def test_limits_of_the_plots():
    rows = limits(LIMITS)
    assert symmetric_bound(rows, ["offset_after_p", "offset_after_n"]) == 6
    assert bound(rows, "dnl", "max") == 0.5
    rows["offset_after_n"] = dict(rows["offset_after_n"], min=-5)
    with pytest.raises(RecordError):
        symmetric_bound(rows, ["offset_after_p", "offset_after_n"])


def test_the_runs_read_are_those_the_limits_ask_for():
    rows = limits(LIMITS)
    check_runs(rows)
    rows["dnl"] = dict(rows["dnl"], samples=10)
    with pytest.raises(RecordError, match="dnl"):
        check_runs(rows)


# TRIM BENCH LINES

class Die:
    """A searcher stand-in whose slices move by their nominal step times `scale`, off by up to 1.7 mV between the
    end codes, and which checks that every window holds the threshold."""

    def __init__(self, scale):
        self.scale = scale
        self.session = self
        self.transients = 0

    def note(self, text):
        pass

    def enter(self, vdd, temp, bias, taps):
        self.taps = taps

    def threshold(self, piece, code):
        return self.taps[piece.tap - 1] + 2e-3 + self.scale * trim.nominal_shift(piece, code) + self.stray(code)

    @staticmethod
    def stray(code):
        return 1.7e-3 * math.sin(code) if abs(code) < 7 else 0.0

    def codes_at_taps(self):
        searches = {}
        for piece in trim.SLICES:
            search = searches[piece.name] = CodeSearch(self.taps[piece.tap - 1])
            run_parallel({piece.name: search}, lambda held, codes: {piece.name: held[piece.name] > self.threshold(piece, codes[piece.name])})
        return searches

    def thresholds(self, codes, windows, resolution):
        found = {}
        for piece in trim.SLICES:
            value = self.threshold(piece, codes[piece.name])
            center, width = windows[piece.name]
            assert abs(value - center) < width
            found[piece.name] = value
        return found


@pytest.mark.parametrize("scale", [0.92, 1.09])
def test_the_trim_bench_prints_a_transfer_that_reads_back(capsys, scale):
    point = {f"tap{k}": 0.4 + 0.025 * k for k in range(1, 32)}
    die = Die(scale)
    figures = trim.trim_run(die, point, point, 1.8, 27, nominal=True)
    moves = transfer(capsys.readouterr().out)
    for piece in trim.SLICES:
        expected = [(scale * trim.nominal_shift(piece, code) + Die.stray(code)) * 1e3 for code in TRIM_CODES]
        assert moves[piece.kind] == pytest.approx(expected, abs=0.006)
    assert figures["range_mv"] == pytest.approx(scale * 11.5 * 3.6, abs=0.01)
