"""Codes of a converter bench against an ideal quantizer of the same samples."""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import BITS, RecordError
from .codes import code_errors, fit_aperture, max_error_lsb, missing_codes
from .records import read_wrdata, rising_crossings, value_at
from .spectrum import sndr_db


def converter_codes(time, clock, bits, skip, count):
    """Sampling edges and output codes.

    Sample k is taken at rising edge skip + k; its code is D half a period after the next
    rising edge, the fixed latency of one cycle."""
    high = clock.max()
    edges = rising_crossings(time, clock, high / 2)
    if edges.size < skip + count + 1:
        raise RecordError(f"the record holds {edges.size} rising clock edges, not {skip + count + 1}")
    period = float(np.median(np.diff(edges)))
    sampling = edges[skip:skip + count]
    reading = edges[skip + 1:skip + count + 1] + period / 2
    if reading[-1] > time[-1]:
        raise RecordError("the record ends before the last code can be read")
    codes = np.zeros(count, dtype=int)
    for weight, wave in enumerate(bits):
        codes += (value_at(time, wave, reading) > high / 2).astype(int) << weight
    return sampling, codes


def measure(time, source, clock, bits, skip, count, cycles=None):
    sampling, codes = converter_codes(time, clock, bits, skip, count)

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
    parser.add_argument("record", help="wrdata file with v(source), v(clk) and D[0] to D[4]")
    parser.add_argument("--skip", type=int, required=True, help="rising clock edges before the first sample")
    parser.add_argument("--count", type=int, default=128)
    parser.add_argument("--cycles", type=int, help="input cycles in the record, for SNDR")
    options = parser.parse_args(argv)
    try:
        time, (source, clock, *bits) = read_wrdata(options.record, 2 + BITS)
        figures, codes, volts = measure(time, source, clock, bits, options.skip, options.count, options.cycles)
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
