"""Stimuli of the converter benches: the sine's phase and stepped sources for the ramp and trim-wiring runs."""

import argparse

import numpy as np

from . import LEVELS, LSB, VREFN, RecordError
from .codes import ideal_codes

FREQUENCY = 96.875e6
PERIOD = 5e-9
COUNT = 128
FIRST_EDGE = 2.5e-9
SKIP = 4

# Ramp samples sit outside the 0.25 LSB guard band of the ideal quantizer on both sides.
RAMP_FRACTIONS = (0.26, 0.42, 0.58, 0.74)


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


def stepped_pairs(volts, skip=SKIP):
    """PWL time and value pairs that step to each sample's value early in the track phase before its sampling edge.

    Each step starts 0.2 ns after the middle of the preceding period and takes 100 ps, so the
    source is flat from 2.2 ns before the sampling edge to 2.7 ns after it."""
    pairs = [(0.0, volts[0])]
    for n, value in enumerate(volts):
        edge = FIRST_EDGE + (skip + n) * PERIOD
        start = edge - PERIOD / 2 + 0.2e-9
        if n:
            pairs += [(start, volts[n - 1]), (start + 0.1e-9, value)]
    return pairs


def stepped_source(volts, skip=SKIP, width=100):
    """The PWL voltage source `VSOURCE source 0`, continued over lines of at most `width` characters."""
    words = [f"{time * 1e9:.4f}n {value:.6f}" for time, value in stepped_pairs(volts, skip)]
    words[0] = "pwl(" + words[0]
    words[-1] += ")"
    lines, line = [], "VSOURCE source 0"
    for word in words:
        if len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line += " " + word
    return "\n".join(lines + [line])


def ramp_samples(fractions=RAMP_FRACTIONS):
    """One sample at each fraction of the LSB in every code, rising."""
    return [VREFN + LSB * (code + fraction) for code in range(LEVELS) for fraction in fractions]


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
