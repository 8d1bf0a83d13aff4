"""Codes of a converter bench against an ideal quantizer of the same samples."""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import LEVELS, RecordError
from .codes import code_errors, fit_aperture, max_error_lsb, missing_codes
from .encoder_replay import replay
from .records import read_wrdata, rising_crossings, value_at
from .spectrum import sndr_db


def capture_words(time, clock, lines, skip, count):
    """Sampling edges, and T1 to T31 as the encoder's register rank sees them at the edge after each.

    Sample k is taken at rising edge skip + k and captured at edge skip + k + 1, the fixed
    latency of one cycle. A line counts as high above half the clock's swing."""
    high = clock.max()
    edges = rising_crossings(time, clock, high / 2)
    if edges.size < skip + count + 1:
        raise RecordError(f"the record holds {edges.size} rising clock edges, not {skip + count + 1}")
    sampling = edges[skip:skip + count]
    capture = edges[skip + 1:skip + count + 1]
    words = np.column_stack([value_at(time, line, capture) > high / 2 for line in lines])
    return sampling, capture, words


def measure(time, source, clock, lines, skip, count, cycles=None):
    sampling, _, words = capture_words(time, clock, lines, skip, count)
    codes = replay(words)

    def voltage(instants):
        return value_at(time, source, instants)

    delay = fit_aperture(codes, sampling, voltage)
    volts = voltage(sampling + delay)
    figures = {
        "aperture_ps": delay * 1e12,
        "code_errors": code_errors(codes, volts),
        "missing_codes": missing_codes(codes),
        "max_error_lsb": max_error_lsb(codes, volts),
    }
    if cycles is not None:
        figures["sndr_db"] = sndr_db(codes, cycles)
    return figures, codes, volts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nelta.converter_post")
    parser.add_argument("record", help="wrdata file with v(source), v(clk) and T1 to T31")
    parser.add_argument("--skip", type=int, required=True, help="rising clock edges before the first sample")
    parser.add_argument("--count", type=int, default=128)
    parser.add_argument("--cycles", type=int, help="input cycles in the record, for SNDR")
    options = parser.parse_args(argv)
    try:
        time, (source, clock, *lines) = read_wrdata(options.record, 1 + LEVELS)
        figures, codes, volts = measure(time, source, clock, lines, options.skip, options.count, options.cycles)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    table = Path(options.record).with_name("codes.txt")
    table.write_text("".join(f"{index} {volt:.6f} {code}\n" for index, (volt, code) in enumerate(zip(volts, codes))))
    print("codes: " + " ".join(str(code) for code in codes))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
