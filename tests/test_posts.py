import numpy as np
import pytest

from nelta import LSB, VREFN, converter_post, th_post
from nelta.codes import ideal_codes

PERIOD = 5e-9
STEP = 10e-12
FREQUENCY = 96.875e6
HIGH = 1.8


def clock_wave(time, first_edge=1e-9):
    """50 % duty clock with 100 ps edges whose rising crossings fall at first_edge + k PERIOD."""
    phase = np.mod(time - first_edge + 50e-12, PERIOD)
    rising = np.clip(phase / 100e-12, 0, 1)
    falling = np.clip((phase - PERIOD / 2) / 100e-12, 0, 1)
    return HIGH * (rising - falling)


def write_record(path, time, *waves):
    columns = []
    for wave in waves:
        columns += [time, wave]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")


def converter_record(path, latency=1, invert=False, aperture=0.15e-9, skip=4, count=128, step=50e-12):
    """Source, clock and T1 to T31, each line settling 1.3 ns after its sampling edge."""
    time = np.arange(0, (skip + count + 3) * PERIOD, step)
    source = 0.8 + 0.4 * np.sin(2 * np.pi * FREQUENCY * time + 0.3)
    clock = clock_wave(time)
    edges = 1e-9 + np.arange(skip + count + 3) * PERIOD
    codes = ideal_codes(0.8 + 0.4 * np.sin(2 * np.pi * FREQUENCY * (edges + aperture) + 0.3))
    if invert:
        codes = 31 - codes
    shown = np.zeros(time.size, dtype=int)
    for index, code in enumerate(codes):
        shown[time >= edges[index] + (latency - 1) * PERIOD + 1.3e-9] = code
    lines = [HIGH * (shown >= k) for k in range(1, 32)]
    write_record(path, time, source, clock, *lines)
    return skip, count


def run_converter(path, skip, count, capsys):
    status = converter_post.main([str(path), "--skip", str(skip), "--count", str(count), "--cycles", "62"])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return status, figures


def test_converter_post_on_a_correct_record(tmp_path, capsys):
    skip, count = converter_record(tmp_path / "run.txt")
    status, figures = run_converter(tmp_path / "run.txt", skip, count, capsys)
    assert status == 0
    assert figures["code_errors"] == 0
    assert figures["missing_codes"] == 0
    assert figures["max_error_lsb"] == 0
    assert figures["aperture_ps"] == pytest.approx(150, abs=30)
    assert figures["sndr_db"] > 25


def test_converter_post_reports_a_late_record(tmp_path, capsys):
    skip, count = converter_record(tmp_path / "run.txt", latency=2)
    status, figures = run_converter(tmp_path / "run.txt", skip, count, capsys)
    assert status == 0
    assert figures["code_errors"] > 60


def test_converter_post_reports_an_inverted_record(tmp_path, capsys):
    skip, count = converter_record(tmp_path / "run.txt", invert=True)
    status, figures = run_converter(tmp_path / "run.txt", skip, count, capsys)
    assert figures["code_errors"] > 100


def test_converter_post_fails_on_a_short_record(tmp_path, capsys):
    skip, count = converter_record(tmp_path / "run.txt", count=20)
    status, _ = run_converter(tmp_path / "run.txt", skip, 128, capsys)
    assert status == 1


def test_converter_post_fails_on_a_missing_record(tmp_path, capsys):
    status, _ = run_converter(tmp_path / "absent.txt", 4, 128, capsys)
    assert status == 1


def test_converter_post_fails_on_a_garbled_line(tmp_path, capsys):
    skip, count = converter_record(tmp_path / "run.txt")
    lines = (tmp_path / "run.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    (tmp_path / "run.txt").write_text("\n".join(lines) + "\n")
    status, _ = run_converter(tmp_path / "run.txt", skip, count, capsys)
    assert status == 1


def th_record(path, distortion):
    time = np.arange(0, 70 * PERIOD, STEP)
    phase = 2 * np.pi * FREQUENCY * time
    held = 0.8 + 0.4 * np.sin(phase) + distortion * np.sin(3 * phase)
    write_record(path, time, held, clock_wave(time))


def run_th(path, capsys):
    status = th_post.main([str(path), "--delay", "0.8n", "--count", "64"])
    out = capsys.readouterr().out
    return status, {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


def test_th_post_known_third_harmonic(tmp_path, capsys):
    th_record(tmp_path / "th.txt", 0.4 * 10 ** (-50 / 20))
    status, figures = run_th(tmp_path / "th.txt", capsys)
    assert status == 0
    assert figures["sfdr_db"] == pytest.approx(50.0, abs=0.2)


def test_th_post_fails_on_a_short_record(tmp_path, capsys):
    time = np.arange(0, 20 * PERIOD, STEP)
    write_record(tmp_path / "th.txt", time, np.sin(time), clock_wave(time))
    status, _ = run_th(tmp_path / "th.txt", capsys)
    assert status == 1


def test_th_post_fails_on_a_missing_column(tmp_path, capsys):
    time = np.arange(0, 70 * PERIOD, STEP)
    np.savetxt(tmp_path / "th.txt", np.column_stack([time, np.sin(time), time]))
    status, _ = run_th(tmp_path / "th.txt", capsys)
    assert status == 1
