"""An interactive ngspice run driven through a pipe, so that one deck and its mismatch draw serve a whole search."""

import re
import subprocess
from pathlib import Path

from . import RecordError
from .ngspice import FAILURE

# ngspice finishes an operating point that failed by a transient, which leaves the latches metastable.
FALLBACK = re.compile(r"(?m)^.*(Transient op started|transient operating point|gmin stepping failed.*\n.*source stepping failed).*$", re.I)
VALUE = re.compile(r"(?m)^(\S+) = (\S+)\s*$")
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")


class Session:
    """One ngspice process in pipe mode. Every command's output is checked for errors and written to the log."""

    def __init__(self, deck, log):
        self.deck, self.log = Path(deck), Path(log)
        self.count = 0
        self.transcript = self.log.open("w")
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", self.deck.name], cwd=self.deck.parent, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, bufsize=1)
        self.command("echo deck loaded")

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
                self.transcript.write(self.process.stdout.read())
                self.process.wait(timeout=60)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.transcript.close()

    def command(self, *lines):
        """Sends the lines and returns what ngspice printed for them, or raises RecordError on any error."""
        self.count += 1
        marker = f"@@end of command {self.count}"
        try:
            self.process.stdin.write("\n".join([*lines, f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except OSError:
            raise RecordError(f"ngspice ended before '{lines[0]}'; see {self.log}") from None
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.transcript.write("".join(output))
                raise RecordError(f"ngspice ended during '{lines[0]}'; see {self.log}")
            if line.strip() == marker:
                break
            output.append(line)
        text = "".join(output)
        self.transcript.write(text)
        self.transcript.flush()
        failure = FAILURE.search(text) or FALLBACK.search(text)
        if failure:
            raise RecordError(f"ngspice failed in '{lines[0]}' ({failure.group(0).strip()[:120]}); see {self.log}")
        return text

    def values(self, expressions):
        """The values of control-language expressions, in order."""
        text = self.command(*(f"print {expression}" for expression in expressions))
        return read_values(text, expressions)

    def note(self, text):
        self.transcript.write(f"** {text}\n")


def read_values(text, expressions):
    """Reads `expression = number` lines back into floats, in the order asked for."""
    found = {}
    for name, value in VALUE.findall(text):
        found[name.lower()] = value
    result = []
    for expression in expressions:
        key = expression.lower().replace(" ", "")
        word = found.get(key)
        if word is None:
            raise RecordError(f"ngspice printed no value of {expression}")
        try:
            number = float(word.rstrip(","))
        except ValueError:
            raise RecordError(f"{expression} reads '{word}'") from None
        if number != number:
            raise RecordError(f"{expression} is not a number")
        result.append(number)
    return result


def temperatures(text):
    return [float(value) for value in TEMPERATURE.findall(text)]
