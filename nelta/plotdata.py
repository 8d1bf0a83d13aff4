"""Data of the datasheet's plots, read from the run folders of a sign-off."""

import json
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import LEVELS, RecordError

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
KINDS = ("p", "n")
TRIM_CODES = tuple(range(-7, 8))
TRIM_SAMPLES = 40
LINEARITY_SAMPLES = 6
LINEARITY_CORNER = "tt"
RECORD_LENGTH = 4096
RECORD_CYCLES = {"high": 1985, "low": 417}
PARAMETERS = ("bandwidth_ghz", "held_gain_error", "held_offset_mv", "offsets_mv", "noise_mv", "tau_ps",
              "swing_v", "latch_delay_ns", "seed")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TRANSFER = re.compile(rf"transfer ([pn]) ([-+]\d+): ({NUMBER}) mV")


@dataclass(frozen=True)
class Record:
    cycles: int
    codes: np.ndarray   # 4096 output codes
    dnl: np.ndarray     # LSB, codes 1 to 30
    inl: np.ndarray     # LSB, thresholds 1 to 31
    sndr_db: float


# RUN FOLDERS

def run_folder(out, bench, corner, sample=None):
    name = corner if sample is None else f"{corner}_sample_{sample}"
    folder = Path(out) / "spec" / bench / name
    if not folder.is_dir():
        raise RecordError(f"no run folder {folder}")
    return folder


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise RecordError(f"can't read {path}: {error.strerror}") from None


def check_samples(out, bench, corner, count):
    """Samples 1 to count, and no others, so a change of the sample count is not read as a partial run."""
    folder = Path(out) / "spec" / bench
    if not folder.is_dir():
        raise RecordError(f"no bench folder {folder}")
    found = set()
    for entry in folder.glob(f"{corner}_sample_*"):
        number = entry.name[len(corner) + len("_sample_"):]
        if not number.isdigit():
            raise RecordError(f"a run folder {entry} with no sample number")
        found.add(int(number))
    missing = sorted(set(range(1, count + 1)) - found)
    extra = sorted(found - set(range(1, count + 1)))
    if missing or extra:
        raise RecordError(f"{bench} at {corner} should hold samples 1 to {count}: "
                          + "; ".join(part for part in (missing and f"missing {missing}", extra and f"unexpected {extra}") if part))


# COMMAND LOGS

def figure(text, name):
    """The one `name = number` line of a command log."""
    lines = re.findall(rf"(?m)^{re.escape(name)} = (.*?)\s*$", text)
    if len(lines) != 1:
        raise RecordError(f"{len(lines)} lines of {name}, not one")
    if not re.fullmatch(NUMBER, lines[0]):
        raise RecordError(f"{name} reads '{lines[0]}'")
    return float(lines[0])


def transfer(text):
    """Threshold move from code 0 in mV of both slice types, {kind: {code: mV}}, every code from -7 to +7."""
    moves = {kind: {} for kind in KINDS}
    for line in text.splitlines():
        if not line.startswith("transfer"):
            continue
        match = TRANSFER.fullmatch(line.strip())
        if not match:
            raise RecordError(f"a garbled transfer line: '{line}'")
        kind, code, value = match.group(1), int(match.group(2)), float(match.group(3))
        if code not in TRIM_CODES:
            raise RecordError(f"a transfer line at code {code}")
        if code in moves[kind]:
            raise RecordError(f"two transfer lines of slice type {kind} at code {code:+d}")
        moves[kind][code] = value
    for kind in KINDS:
        missing = [code for code in TRIM_CODES if code not in moves[kind]]
        if missing:
            raise RecordError(f"no transfer line of slice type {kind} at code{'s' if len(missing) > 1 else ''} "
                              + " ".join(f"{code:+d}" for code in missing))
    return {kind: [moves[kind][code] for code in TRIM_CODES] for kind in KINDS}


def trim_transfer(out):
    """Nominal trim runs' transfer, {corner: {kind: [mV at codes -7 to +7]}}."""
    result = {}
    for corner in CORNERS:
        log = run_folder(out, "trim", corner) / "command.log"
        try:
            result[corner] = transfer(read_text(log))
        except RecordError as error:
            raise RecordError(f"{log}: {error}") from None
    return result


def trim_offsets(out, samples=TRIM_SAMPLES):
    """Offsets of the trim samples, {corner: {(kind, 'before' or 'after'): array of mV}}."""
    result = {}
    for corner in CORNERS:
        check_samples(out, "trim", corner, samples)
        values = {(kind, when): [] for kind in KINDS for when in ("before", "after")}
        for sample in range(1, samples + 1):
            log = run_folder(out, "trim", corner, sample) / "command.log"
            text = read_text(log)
            for kind, when in values:
                try:
                    values[kind, when].append(figure(text, f"offset_{when}_{kind}_mv"))
                except RecordError as error:
                    raise RecordError(f"{log}: {error}") from None
        result[corner] = {key: np.array(series) for key, series in values.items()}
    return result


# LINEARITY RUNS

def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RecordError(f"{where} reads {value!r}, not a number")
    return float(value)


def _numbers(value, count, where):
    if not isinstance(value, list) or len(value) != count:
        raise RecordError(f"{where} should hold {count} numbers")
    return np.array([_number(item, f"{where}[{index}]") for index, item in enumerate(value)])


def _key(table, key, where):
    if not isinstance(table, dict):
        raise RecordError(f"{where} is not a table")
    if key not in table:
        raise RecordError(f"{where} has no '{key}'")
    return table[key]


def record(table, name, length=RECORD_LENGTH):
    where = f"records.{name}"
    cycles = _key(table, "cycles", where)
    if cycles != RECORD_CYCLES[name] or isinstance(cycles, bool):
        raise RecordError(f"{where}.cycles reads {cycles!r}, not {RECORD_CYCLES[name]}")
    codes = _numbers(_key(table, "codes", where), length, f"{where}.codes")
    if np.any(codes != np.round(codes)) or codes.min() < 0 or codes.max() > LEVELS - 1:
        raise RecordError(f"{where}.codes holds a value that is not a code from 0 to {LEVELS - 1}")
    return Record(cycles=cycles, codes=codes.astype(int),
                  dnl=_numbers(_key(table, "dnl_lsb", where), LEVELS - 2, f"{where}.dnl_lsb"),
                  inl=_numbers(_key(table, "inl_lsb", where), LEVELS - 1, f"{where}.inl_lsb"),
                  sndr_db=_number(_key(table, "sndr_db", where), f"{where}.sndr_db"))


def linearity_file(path, length=RECORD_LENGTH):
    """The two records of one linearity run, {'high': Record, 'low': Record}, after checking every key."""
    try:
        data = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise RecordError(f"{path}: not JSON ({error})") from None
    try:
        for key in ("vdd", "temp", "seed"):
            _number(_key(data, key, "the file"), key)
        _numbers(_key(data, "codes", "the file"), LEVELS - 1, "codes")
        _numbers(_key(data, "taps_v", "the file"), LEVELS - 1, "taps_v")
        _numbers(_key(data, "thresholds_v", "the file"), LEVELS - 1, "thresholds_v")
        parameters = _key(data, "parameters", "the file")
        for key in PARAMETERS:
            value = _key(parameters, key, "parameters")
            if key == "offsets_mv":
                _numbers(value, LEVELS - 1, "parameters.offsets_mv")
            else:
                _number(value, f"parameters.{key}")
        records = _key(data, "records", "the file")
        return {name: record(_key(records, name, "records"), name, length) for name in RECORD_CYCLES}
    except RecordError as error:
        raise RecordError(f"{path}: {error}") from None


def linearity_runs(out, corner=LINEARITY_CORNER, samples=LINEARITY_SAMPLES, length=RECORD_LENGTH):
    """The linearity samples at a corner, sample 1 first."""
    check_samples(out, "linearity", corner, samples)
    return [linearity_file(run_folder(out, "linearity", corner, sample) / "linearity.json", length)
            for sample in range(1, samples + 1)]


# SPECTRUM

def spectrum_dbfs(codes, cycles):
    """One FFT of a coherent record without a window, DC removed, in dB against a full-scale sine
    (32 LSB peak to peak), and the carrier's bin."""
    codes = np.asarray(codes, dtype=float)
    if not 0 < cycles < codes.size / 2:
        raise RecordError(f"{cycles} cycles can't be coherent in {codes.size} samples")
    amplitude = 2 * np.abs(np.fft.rfft(codes - codes.mean())) / codes.size
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(amplitude / (LEVELS / 2))
    return level, cycles


# LIMITS

def limits(path):
    """Rows of a limits file by name."""
    try:
        rows = tomllib.loads(read_text(path)).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path}: {error}") from None
    return {row["name"]: row for row in rows if "name" in row}


def bound(rows, name, key):
    row = rows.get(name)
    if row is None or key not in row:
        raise RecordError(f"the limits give no {key} for {name}")
    return _number(row[key], f"{name}.{key}")


def symmetric_bound(rows, names):
    """The one limit L of rows that each run from -L to L."""
    values = {bound(rows, name, "max") for name in names} | {-bound(rows, name, "min") for name in names}
    if len(values) != 1:
        raise RecordError(f"the limits of {', '.join(names)} are not one symmetric pair")
    return values.pop()


def check_runs(rows):
    """The runs read here against the rows of the limits, so a change of their samples or corners stops the plots."""
    expected = {"offset_after_p": TRIM_SAMPLES, "offset_after_n": TRIM_SAMPLES, "offset_before_p": TRIM_SAMPLES,
                "offset_before_n": TRIM_SAMPLES, "dnl": LINEARITY_SAMPLES, "inl": LINEARITY_SAMPLES, "sndr": LINEARITY_SAMPLES}
    for name, samples in expected.items():
        row = rows.get(name)
        if row is None:
            raise RecordError(f"the limits have no row {name}")
        if row.get("samples") != samples or tuple(row.get("corners", ())) != CORNERS:
            raise RecordError(f"row {name} asks for {row.get('samples')} samples at {row.get('corners')}, "
                              f"where the plots read {samples} at {list(CORNERS)}")
