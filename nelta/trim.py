"""Trim bench: one PMOS-input and one NMOS-input slice, production codes at 27 C and 1.8 V, thresholds at the corner."""

import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

from . import RecordError
from .bias import MISMATCH_TOLERANCE, TOLERANCE, settled_point
from .search import UNITS, TYPE_UNIT_MV, Loads, Searcher, Slice, open_search

# The worst headroom cases: the PMOS-input slice on the highest tap below 0.8 V and the NMOS-input
# slice on the lowest tap above it.
SLICES = [Slice("p", "p", 16), Slice("n", "n", 17)]

# The other 15 PMOS-input and 14 NMOS-input slices load the phases, and the encoder input loads Q.
LOADS = Loads(absent_p=15, absent_n=14, q="5f")

FINE = 0.1e-3    # offset after trim and the nominal spans
COARSE = 0.2e-3  # code-0 offsets and the production code's threshold at 27 C
SPAN = 0.4e-3    # the thresholds at +7 and -7 that set a die's step and spans, and the transfer

# Window allowances: the corner's drift of the code-0 threshold, and the share of a code's move by
# which a die's step can differ from the nominal one (the replica spreads it by 12 % to 14 % sigma).
DRIFT = 2.5e-3
STEP_SPREAD = 0.4

# Span at -7 over the span at +7 from code 0 (nominal drawn slices at ss_cold, 40.5/44.8 and 45.8/46.5).
# On a sample die the ratio spread from 0.82 to 1.21, and the spans at ss_cold reached 1.27 and 1.42 times
# their 27 C values (trim_diagnostics at ss_cold, samples 2, 8 and 9), so the windows allow for both.
MINUS_RATIO = {"p": 0.9, "n": 0.985}
ASYMMETRY = 0.2
SPAN_DRIFT = 0.15

# Half-width of the transfer windows, about the nominal move scaled to the span at +7 or -7: four
# decisions at SPAN. A code's move strayed from that scaling by up to 1.7 mV on the nominal drawn
# slices (NMOS-input, code -3, ss_cold).
TRANSFER_WINDOW = 3.2e-3


def nominal_shift(piece, code):
    return math.copysign(UNITS[abs(code)] * TYPE_UNIT_MV[piece.kind], code) * 1e-3


def residual_window(search, tap, allowance):
    """Where the production code's threshold lies at 27 C and 1.8 V, plus an allowance. With Q high at the
    fifth decision it lies between the tap and half the gap above it. With Q low the lower code was kept,
    whose threshold lies below the tap by at most half the nominal gap plus the die's share of it."""
    gap = abs(search.gap)
    if search.high > 7 or search.low < -7:
        return tap, 12.8e-3 + allowance
    if search.last:
        return tap + gap / 4, gap / 4 + allowance
    reach = gap / 2 + STEP_SPREAD * gap
    return tap - reach / 2, reach / 2 + allowance


def thresholds(searcher, codes, windows, resolution):
    found = searcher.thresholds(codes, windows, resolution)
    searcher.session.note("thresholds " + " ".join(f"{name} {value * 1e3:.3f} mV at code {codes[name]}" for name, value in found.items()))
    return found


def production(searcher, point):
    """Production codes at 27 C and 1.8 V, with the searches that found them."""
    taps = [point[f"tap{k}"] for k in range(1, 32)]
    searcher.enter(1.8, 27, point, taps)
    searches = searcher.codes_at_taps()
    codes = {name: search.code for name, search in searches.items()}
    print("production codes: " + " ".join(f"{name} {code}" for name, code in codes.items()))
    return searches, codes


def trim_run(searcher, low, corner, vdd, temp, nominal):
    figures = {}
    searches, codes = production(searcher, low)
    tap = {piece.name: corner[f"tap{piece.tap}"] for piece in SLICES}
    searcher.enter(vdd, temp, corner, [corner[f"tap{k}"] for k in range(1, 32)])

    # OFFSET AFTER TRIM
    windows = {}
    for piece in SLICES:
        shift = abs(nominal_shift(piece, codes[piece.name]))
        windows[piece.name] = residual_window(searches[piece.name], tap[piece.name], DRIFT + 0.1 * shift)
    after = thresholds(searcher, codes, windows, FINE)

    # OFFSET BEFORE TRIM
    zero = {piece.name: 0 for piece in SLICES}
    windows = {}
    for piece in SLICES:
        shift = nominal_shift(piece, codes[piece.name])
        windows[piece.name] = (after[piece.name] - shift, 2e-3 + STEP_SPREAD * abs(shift))
    before = thresholds(searcher, zero, windows, COARSE)

    for piece in SLICES:
        figures[f"offset_after_{piece.name}_mv"] = (after[piece.name] - tap[piece.name]) * 1e3
        figures[f"offset_before_{piece.name}_mv"] = (before[piece.name] - tap[piece.name]) * 1e3
        figures[f"code_{piece.name}"] = codes[piece.name]

    # RANGE, NOMINAL DIE
    if nominal:
        spans = []
        moved = {0: before}
        for code in (7, -7):
            windows = {piece.name: (before[piece.name] + nominal_shift(piece, code), 2e-3 + 0.15 * abs(nominal_shift(piece, code)))
                       for piece in SLICES}
            found = moved[code] = thresholds(searcher, {piece.name: code for piece in SLICES}, windows, FINE)
            for piece in SLICES:
                # signed, so a trim sign that moves the wrong way reads as a negative span
                span = (found[piece.name] - before[piece.name]) * math.copysign(1e3, code)
                searcher.session.note(f"span of {piece.name} at code {code}: {span:.3f} mV")
                print(f"span of slice {piece.name} at code {code:+d}: {span:.2f} mV")
                spans.append(span)
        figures["range_mv"] = min(spans)

        # TRANSFER, NOMINAL DIE
        # Printed without an equals sign, so these lines stay out of the figures.
        for code in range(-6, 7):
            if code:
                end = 7 if code > 0 else -7
                windows = {}
                for piece in SLICES:
                    scale = (moved[end][piece.name] - before[piece.name]) / nominal_shift(piece, end)
                    windows[piece.name] = (before[piece.name] + scale * nominal_shift(piece, code), TRANSFER_WINDOW)
                moved[code] = thresholds(searcher, {piece.name: code for piece in SLICES}, windows, SPAN)
        for piece in SLICES:
            for code in range(-7, 8):
                print(f"transfer {piece.kind} {code:+d}: {(moved[code][piece.name] - before[piece.name]) * 1e3:.2f} mV")
    return figures


def diagnostics_run(searcher, low, corner, vdd, temp, nominal):
    figures = {}
    searches, codes = production(searcher, low)
    low_tap = {piece.name: low[f"tap{piece.tap}"] for piece in SLICES}
    tap = {piece.name: corner[f"tap{piece.tap}"] for piece in SLICES}
    seven = {piece.name: 7 for piece in SLICES}
    minus = {piece.name: -7 for piece in SLICES}
    zero = {piece.name: 0 for piece in SLICES}

    # 27 C AND 1.8 V
    windows = {piece.name: residual_window(searches[piece.name], low_tap[piece.name], 0.5e-3) for piece in SLICES}
    residual = thresholds(searcher, codes, windows, COARSE)
    windows = {}
    for piece in SLICES:
        shift = nominal_shift(piece, codes[piece.name])
        windows[piece.name] = (residual[piece.name] - shift, 1.5e-3 + STEP_SPREAD * abs(shift))
    zero_low = thresholds(searcher, zero, windows, COARSE)
    windows = {}
    for piece in SLICES:
        code = codes[piece.name]
        full = nominal_shift(piece, 7)
        if abs(code) >= 3:
            # the die's own step, from the production code's move
            full = (residual[piece.name] - zero_low[piece.name]) * UNITS[7] / math.copysign(UNITS[abs(code)], code)
            windows[piece.name] = (zero_low[piece.name] + full, 2e-3 + 0.1 * abs(full))
        else:
            windows[piece.name] = (zero_low[piece.name] + full, 2e-3 + STEP_SPREAD * abs(full))
    seven_low = thresholds(searcher, seven, windows, SPAN)
    windows = {}
    for piece in SLICES:
        span = seven_low[piece.name] - zero_low[piece.name]
        windows[piece.name] = (zero_low[piece.name] - MINUS_RATIO[piece.kind] * span, 2e-3 + ASYMMETRY * abs(span))
    minus_low = thresholds(searcher, minus, windows, SPAN)

    # CORNER
    searcher.enter(vdd, temp, corner, [corner[f"tap{k}"] for k in range(1, 32)])
    windows = {name: (zero_low[name] - low_tap[name] + tap[name], DRIFT) for name in zero_low}
    zero_corner = thresholds(searcher, zero, windows, COARSE)
    windows = {name: (zero_corner[name] + seven_low[name] - zero_low[name], 2e-3 + SPAN_DRIFT * abs(seven_low[name] - zero_low[name]))
               for name in zero_low}
    seven_corner = thresholds(searcher, seven, windows, SPAN)
    windows = {name: (zero_corner[name] + minus_low[name] - zero_low[name], 2e-3 + SPAN_DRIFT * abs(minus_low[name] - zero_low[name]))
               for name in zero_low}
    minus_corner = thresholds(searcher, minus, windows, SPAN)

    spans = []
    for piece in SLICES:
        name = piece.name
        figures[f"step_{name}_mv"] = (seven_low[name] - minus_low[name]) * 1e3 / (2 * UNITS[7])
        figures[f"residual_{name}_mv"] = (residual[name] - low_tap[name]) * 1e3
        figures[f"drift_{name}_mv"] = (zero_corner[name] - tap[name] - (zero_low[name] - low_tap[name])) * 1e3
        if nominal:
            figures[f"step_ratio_{name}"] = (seven_corner[name] - minus_corner[name]) / (seven_low[name] - minus_low[name])
        spans += [(seven_corner[name] - zero_corner[name]) * 1e3, (zero_corner[name] - minus_corner[name]) * 1e3]
    figures["die_range_mv"] = min(spans)
    return figures


def is_nominal(seed, header):
    """signoff leaves the seed empty on the nominal die, and its header then turns the mismatch off."""
    switches = re.findall(r"(?im)^\.param\s+mc_mm_switch\s*=\s*(\S+)", header)
    if not switches:
        raise RecordError("the header sets no MC_MM_SWITCH")
    if (seed == "") != (float(switches[-1]) == 0):
        raise RecordError(f"seed '{seed}' and MC_MM_SWITCH={switches[-1]} disagree on whether this is a mismatch sample")
    return seed == ""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nelta.trim")
    parser.add_argument("--diagnostics", action="store_true", help="steps, drift and residual in place of the offsets")
    options = parser.parse_args(argv)
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    try:
        nominal = is_nominal(os.environ.get("SIGNOFF_SEED", ""), Path(header).read_text())
    except (OSError, RecordError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    start = time.monotonic()
    try:
        low = settled_point(folder, header, netlist, 1.8, 27)
        corner = settled_point(folder, header, netlist, vdd, temp)
        name = "diagnostics" if options.diagnostics else "trim"
        with open_search(folder, header, netlist, SLICES, 1.8, low, LOADS, name) as session:
            searcher = Searcher(session, SLICES, 1.8, low, TOLERANCE if nominal else MISMATCH_TOLERANCE)
            run = diagnostics_run if options.diagnostics else trim_run
            figures = run(searcher, low, corner, vdd, temp, nominal)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"decisions: {searcher.transients} transients in {time.monotonic() - start:.1f} s")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
