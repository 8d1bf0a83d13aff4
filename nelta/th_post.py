"""SFDR of the held samples of the track-and-hold bench."""

import argparse
import sys

import numpy as np

from . import RecordError
from .records import read_wrdata, rising_crossings, value_at
from .spectrum import sfdr_db, sndr_db


def seconds(text):
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def held_samples(time, held, clock, delay, count):
    """`held` at `delay` after each of the last `count` rising clock crossings that leave room for it."""
    level = (clock.max() + clock.min()) / 2
    edges = rising_crossings(time, clock, level)
    edges = edges[edges + delay <= time[-1]]
    if edges.size < count:
        raise RecordError(f"the record holds {edges.size} sampling edges, not {count}")
    return value_at(time, held, edges[-count:] + delay)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nelta.th_post")
    parser.add_argument("record", help="wrdata file with v(h) and v(clk)")
    parser.add_argument("--delay", default="0.8n", help="read H this long after each rising CLK crossing")
    parser.add_argument("--count", type=int, default=64)
    parser.add_argument("--cycles", type=int, default=31, help="input cycles in the record")
    options = parser.parse_args(argv)
    try:
        time, (held, clock) = read_wrdata(options.record, 2)
        samples = held_samples(time, held, clock, seconds(options.delay), options.count)
        print(f"sfdr_db = {sfdr_db(samples, options.cycles):.3f}")
        print(f"sndr_db = {sndr_db(samples, options.cycles):.3f}")
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
