"""Output codes of the encoder RTL for thermometer words sampled from a transistor run."""

import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np

from . import LEVELS, RecordError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "rtl" / "nelta_encoder.sv", ROOT / "benches" / "encoder_replay_tb.sv")
SLICES = LEVELS - 1


def replay(words, folder=None):
    """Codes after each capture edge, for rows of 31 booleans (slice 1 first)."""
    words = np.asarray(words, dtype=bool)
    if words.ndim != 2 or words.shape[1] != SLICES or words.shape[0] == 0:
        raise RecordError(f"thermometer words must be rows of {SLICES} bits")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RecordError(f"{tool} is not installed")
    with tempfile.TemporaryDirectory(dir=folder) as scratch:
        scratch = Path(scratch)
        # $readmemb reads the most significant bit first, which is slice 31.
        (scratch / "words.txt").write_text("".join("".join("1" if bit else "0" for bit in row[::-1]) + "\n" for row in words))
        build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(scratch / "replay.vvp"), "-s", "encoder_replay_tb", *map(str, SOURCES)],
                               capture_output=True, text=True)
        if build.returncode != 0:
            raise RecordError(f"iverilog failed: {(build.stderr or build.stdout).strip()[:300]}")
        run = subprocess.run(["vvp", "-n", str(scratch / "replay.vvp"), f"+words={scratch / 'words.txt'}", f"+count={len(words)}"],
                             capture_output=True, text=True)
    codes = [line.split()[1] for line in run.stdout.splitlines() if line.startswith("code ")]
    if run.returncode != 0 or "error" in run.stdout or len(codes) != len(words):
        raise RecordError(f"the encoder replay gave {len(codes)} codes for {len(words)} words: {(run.stdout + run.stderr).strip()[-300:]}")
    if not all(code.isdigit() for code in codes):
        raise RecordError("the encoder replay gave an unknown output bit")
    return np.array([int(code) for code in codes])
