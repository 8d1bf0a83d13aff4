"""Runs of the converter's real-number model in Icarus Verilog."""

import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import LEVELS, RecordError
from .codes import checked_codes

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "model" / "nelta_model.sv", ROOT / "model" / "nelta_model_tb.sv", ROOT / "rtl" / "nelta_encoder.sv")
BUILD = ROOT / "build" / "model"
SLICES = LEVELS - 1


@dataclass(frozen=True)
class ModelParameters:
    bandwidth_ghz: float = 2.2
    held_gain_error: float = -0.02
    held_offset_mv: float = 0.0
    offsets_mv: tuple = field(default=(0.0,) * SLICES)  # slice 1 first
    noise_mv: float = 0.5
    tau_ps: float = 184.0
    swing_v: float = 0.9
    latch_delay_ns: float = 0.86
    seed: int = 1

    @classmethod
    def ideal(cls):
        """No offset, noise or gain error, a pole far above the clock and slices that decide at once."""
        return cls(bandwidth_ghz=1e6, held_gain_error=0.0, noise_mv=0.0, tau_ps=1e-3)

    def text(self):
        if len(self.offsets_mv) != SLICES:
            raise ValueError(f"{len(self.offsets_mv)} slice offsets, not {SLICES}")
        # float() first, since a NumPy scalar's repr is not a number
        lines = [f"bandwidth_ghz {float(self.bandwidth_ghz)!r}", f"held_gain_error {float(self.held_gain_error)!r}",
                 f"held_offset_mv {float(self.held_offset_mv)!r}", f"noise_mv {float(self.noise_mv)!r}",
                 f"tau_ps {float(self.tau_ps)!r}", f"swing_v {float(self.swing_v)!r}",
                 f"latch_delay_ns {float(self.latch_delay_ns)!r}", f"seed {int(self.seed)}"]
        lines += [f"offset_mv {slice} {float(offset)!r}" for slice, offset in enumerate(self.offsets_mv, start=1)]
        return "\n".join(lines) + "\n"


def compiled():
    """The model's testbench, compiled again only when a source is newer."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RecordError(f"{tool} is not installed")
    target = BUILD / "nelta_model.vvp"
    if target.exists() and target.stat().st_mtime >= max(source.stat().st_mtime for source in SOURCES):
        return target
    BUILD.mkdir(parents=True, exist_ok=True)
    # Build beside the target and rename, so a run never picks up a half-written file.
    partial = target.with_suffix(".partial")
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(partial), "-s", "nelta_model_tb", *map(str, SOURCES)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise RecordError(f"iverilog failed: {(build.stderr or build.stdout).strip()[:300]}")
    partial.replace(target)
    return target


def read_codes(path, count):
    """The codes of a model run, one a line, which must be exactly `count` whole numbers from 0 to 31."""
    try:
        words = Path(path).read_text().split()
    except OSError as error:
        raise RecordError(f"no codes from the model: {error}") from None
    if len(words) != count:
        raise RecordError(f"the model wrote {len(words)} codes for {count} samples")
    if not all(word.isdigit() for word in words):
        raise RecordError("the model wrote a code that is not a whole number")
    return checked_codes([int(word) for word in words])


def _run(parameters, count, stimulus, files=()):
    program = compiled()
    with tempfile.TemporaryDirectory(dir=BUILD) as scratch:
        scratch = Path(scratch)
        (scratch / "nelta_model.par").write_text(parameters.text())
        for name, text in files:
            (scratch / name).write_text(text)
        run = subprocess.run(["vvp", "-n", str(program), f"+parameters={scratch / 'nelta_model.par'}",
                              f"+output={scratch / 'codes.txt'}", f"+count={count}", *stimulus],
                             capture_output=True, text=True, cwd=scratch)
        if run.returncode != 0 or "FATAL" in run.stdout or "ERROR" in run.stdout:
            raise RecordError(f"the model run failed: {(run.stdout + run.stderr).strip()[-300:]}")
        return read_codes(scratch / "codes.txt", count)


def run_sine(parameters, sine, substeps=10):
    """Codes of a coherent sine (a `linearity.Sine`), sample n taken at the rising edge n."""
    stimulus = [f"+amplitude={sine.amplitude!r}", f"+center={sine.center!r}", f"+cycles={int(sine.cycles)}",
                f"+phase={sine.phase!r}", f"+substeps={int(substeps)}"]
    return _run(parameters, sine.count, stimulus)


def run_samples(parameters, volts):
    """Codes of one voltage a cycle, each applied as a step at the start of its track phase."""
    volts = np.asarray(volts, dtype=float)
    if volts.ndim != 1 or volts.size == 0 or not np.all(np.isfinite(volts)):
        raise RecordError("the samples must be a non-empty row of finite voltages")
    text = "".join(f"{value!r}\n" for value in volts.tolist())
    return _run(parameters, volts.size, ["+samples=samples.txt"], files=[("samples.txt", text)])
