"""Batch ngspice runs whose failures end the bench."""

import re
import subprocess
from pathlib import Path

from . import RecordError

FAILURE = re.compile(r"(?m)^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                     r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file")


def run(deck, log):
    """Runs `deck` in its own folder and returns the log, or raises RecordError on any failure."""
    deck, log = Path(deck), Path(log)
    with log.open("w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    failure = FAILURE.search(text)
    if done.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit status {done.returncode}"
        raise RecordError(f"{deck.name} failed ({reason}); see {log}")
    return text


def printed(text, name):
    """The last value that the log prints as `name = number`."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise RecordError(f"the log prints no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise RecordError(f"{name} reads '{found[-1]}'") from None
