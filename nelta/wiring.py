"""Trim-wiring run of the core: a fixed code pattern, each slice's moved threshold bracketed on its own T line."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import LEVELS, LSB, RecordError, VREFN, ngspice
from .bias import BIAS_NODES
from .convert import check_start, corner_bias, expand
from .converter_post import capture_words
from .records import read_wrdata
from .search import MAGNITUDES_MV, run_search
from .stimulus import stepped_source

SLICES = LEVELS - 1
SKIP = 4

# Each moved threshold must lie between 0.35 and 1.65 times its code's nominal move from the slice's
# own origin, and a window this wide still tells code 7 from code 3. The origin is the threshold
# under the production code, which the ramp holds within 0.25 LSB of the ideal one. The drawn
# PMOS-input slices sit one code high at code 0, so windows about the ideal threshold failed them.
TOLERANCE = 0.65


# Codes of slices 1 to 16 (PMOS-input) and 17 to 31 (NMOS-input). A swap of neighbouring trim bits
# changes a code only where those bits differ, and a window of 0.35 to 1.65 moves catches it as
# follows: bits 0 and 1 at codes +1 and -1 alone, bits 1 and 2 at +2, +3, -2 and -3, bits 2 and 3 at
# +1 to +3 and -4 to -7. Every code but 0 lands on both slice types, except -1 on the PMOS-input side.
# Codes +1, -1 and +2 have windows of 2.4 mV and 4.8 mV either way, so they must go on slices whose
# threshold under the production code lies close to the ideal one. Slices 3 and 4 read high below their
# windows at +2 and +1 (signoff sim of the wiring bench at tt, commit 9536497), which puts them more
# than 4.4 mV and 2.1 mV below their ideal thresholds with nominal steps, so they carry -7 and +7. The
# PMOS-input slices take -1 as their production code at tt, where -1 would check the origin alone.
PATTERN = (
    4, -6, -7, 7, -4, 1, 5, -2, 6, -5, 3, -7, 7, -3, 2, -2,
    -4, 6, -5, 5, -2, 1, -6, 2, -1, 4, -3, 7, -7, 3, 2,
)


def pattern():
    return list(PATTERN)


def expected_move(code, magnitudes=MAGNITUDES_MV):
    return float(np.sign(code)) * magnitudes[abs(code)] * 1e-3


def windows(codes, production, magnitudes=MAGNITUDES_MV):
    """For each slice, the input below which T must stay low and above which it must be high."""
    result = []
    for k, (code, origin) in enumerate(zip(codes, production), 1):
        move = expected_move(code, magnitudes)
        center = VREFN + k * LSB + move - expected_move(origin, magnitudes)
        width = TOLERANCE * abs(move)
        result.append((center - width, center + width))
    return result


def staircase(codes, production, magnitudes=MAGNITUDES_MV):
    """Sample voltages in rising order, with the slice and edge (0 below, 1 above) that each one checks."""
    edges = windows(codes, production, magnitudes)
    points = [(volts, k, side) for k, pair in enumerate(edges, 1) for side, volts in enumerate(pair)]
    return sorted(points)


def source_line(volts, skip=SKIP):
    """A PWL source that steps to each sample's value early in the track phase before its sampling edge."""
    return stepped_source(volts, skip)


def judge(words, points, codes):
    """Slices whose T line is high below its window or low above it."""
    failed = set()
    rows = []
    for row, (volts, k, side) in zip(words, points):
        high = bool(row[k - 1])
        good = high if side else not high
        if not good:
            failed.add(k)
        rows.append((k, codes[k - 1], side, volts, high, good))
    return sorted(failed), rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nelta.wiring")
    parser.add_argument("deck", help="wiring deck that includes converter.inc")
    options = parser.parse_args(argv)
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    codes = pattern()
    try:
        settled = corner_bias(folder, header, netlist)
        production = run_search(folder, header, netlist)
        points = staircase(codes, production)
        volts = [volts for volts, _, _ in points]
        text = expand(options.deck, header, netlist, codes, settled)
        text = text.replace("* INPUT\n", "* INPUT\n" + source_line(volts) + "\n", 1)
        deck = folder / "wiring.sp"
        deck.write_text(text)
        seen = check_start(ngspice.run(deck, folder / "wiring.log"), settled)
        time, (source, clock, *lines) = read_wrdata(folder / "wiring.txt", 1 + LEVELS)
        _, _, words = capture_words(time, clock, lines, SKIP, len(points))
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    failed, rows = judge(words, points, codes)
    print("production codes, slices 1 to 31: " + " ".join(str(code) for code in production))
    print("bias in the first sample's cycle against settled (V): "
          + ", ".join(f"{node} {seen[node]:.4f}/{settled[node]:.4f}" for node in BIAS_NODES))
    print("pattern, slices 1 to 31: " + " ".join(str(code) for code in codes))
    print(f"expected moves from the trim bench's nominal magnitudes (mV): {' '.join(f'{m:g}' for m in MAGNITUDES_MV)}")
    print("slice code edge  input_mV  T")
    for k, code, side, value, high, good in sorted(rows):
        print(f"{k:5d} {code:4d} {'above' if side else 'below'} {value * 1e3:9.2f}  {int(high)}{'' if good else '  wrong'}")
    print(f"failing slices: {' '.join(map(str, failed)) or 'none'}")
    print(f"failures = {len(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
