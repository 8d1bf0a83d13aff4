"""Phase of the 128-sample sine, chosen so that every code holds a sample well inside it."""

import argparse

import numpy as np

from . import LEVELS, LSB, VREFN, RecordError
from .codes import ideal_codes

FREQUENCY = 96.875e6
PERIOD = 5e-9
COUNT = 128


def code_margins(volts):
    """For each code, the depth in LSB of its deepest sample, or -1 where no sample falls in it.

    Depth is the distance to the nearer threshold of the code. Codes 0 and 31 have one
    threshold only, so their depth is taken from that one."""
    volts = np.asarray(volts, dtype=float)
    if volts.size == 0 or not np.all(np.isfinite(volts)):
        raise RecordError("the samples are empty or not finite")
    position = (volts - VREFN) / LSB
    codes = ideal_codes(volts)
    above = np.where(codes > 0, position - codes, np.inf)
    below = np.where(codes < LEVELS - 1, codes + 1 - position, np.inf)
    depth = np.minimum(above, below)
    margins = np.full(LEVELS, -1.0)
    for code, value in zip(codes, depth):
        margins[code] = max(margins[code], value)
    return margins


def sine_samples(phase_deg, first_sample, aperture):
    instants = first_sample + aperture + PERIOD * np.arange(COUNT)
    return 0.8 + 0.4 * np.sin(2 * np.pi * FREQUENCY * instants + np.radians(phase_deg))


def phase_score(phase_deg, first_sample, apertures):
    """Codes held and the shallowest code's depth, each at the worst aperture of the range."""
    held, depth = [], []
    for aperture in apertures:
        margins = code_margins(sine_samples(phase_deg, first_sample, aperture))
        held.append(int(np.count_nonzero(margins >= 0)))
        depth.append(float(margins.min()))
    return min(held), min(depth)


def best_phase(first_sample, apertures, step_deg=0.05):
    """The phase that holds the most codes over the whole aperture range, then the deepest."""
    best = None
    for phase in np.arange(0, 360, step_deg):
        held, depth = phase_score(phase, first_sample, apertures)
        # Depths equal to 1e-6 LSB count as ties, so the lowest such phase wins on every machine.
        score = (held, round(depth, 6))
        if best is None or score > best[0]:
            best = (score, round(float(phase), 4))
    return best[1], best[0]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nelta.stimulus")
    parser.add_argument("--first", type=float, required=True, help="CLK crossing of the first sample, seconds")
    parser.add_argument("--aperture", type=float, required=True, help="expected delay of the sampling instant, seconds")
    parser.add_argument("--window", type=float, default=10e-12, help="aperture error to allow either way, seconds")
    options = parser.parse_args(argv)
    if options.window < 0:
        parser.error("the window must not be negative")
    apertures = np.linspace(options.aperture - options.window, options.aperture + options.window, 5)
    phase, (held, depth) = best_phase(options.first, apertures)
    print(f"phase_deg = {phase:.2f}")
    print(f"codes_held = {held}")
    print(f"depth_lsb = {depth:.3f}")


if __name__ == "__main__":
    main()
