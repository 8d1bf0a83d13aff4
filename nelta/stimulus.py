"""Phase of the 128-sample sine, chosen so that every code holds a sample clear of the guard band."""

import argparse

import numpy as np

from . import LEVELS, LSB, VREFN
from .codes import ideal_codes

FREQUENCY = 96.875e6
PERIOD = 5e-9
COUNT = 128


def codes_held(phase_deg, first_sample, aperture):
    """Codes that the ideal quantizer gives the record, and those of them with a sample clear of the guard band."""
    instants = first_sample + aperture + PERIOD * np.arange(COUNT)
    volts = 0.8 + 0.4 * np.sin(2 * np.pi * FREQUENCY * instants + np.radians(phase_deg))
    codes = ideal_codes(volts)
    inside = (volts - VREFN) / LSB - codes
    clear = ((inside > 0.25) | (codes == 0)) & ((inside < 0.75) | (codes == LEVELS - 1))
    return len(set(codes.tolist())), len(set(codes[clear].tolist()))


def best_phase(first_sample, apertures, step_deg=0.05):
    """The phase whose record holds every code over the whole aperture range, most codes clear."""
    best = None
    for phase in np.arange(0, 360, step_deg):
        counts = [codes_held(phase, first_sample, aperture) for aperture in apertures]
        score = (min(held for held, _ in counts), min(clear for _, clear in counts))
        if best is None or score > best[0]:
            best = (score, float(phase))
    return best[1], best[0]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nelta.stimulus")
    parser.add_argument("--first", type=float, required=True, help="CLK crossing of the first sample, seconds")
    parser.add_argument("--aperture", type=float, required=True, help="expected delay of the sampling instant, seconds")
    parser.add_argument("--window", type=float, default=30e-12, help="aperture error to allow either way, seconds")
    options = parser.parse_args(argv)
    apertures = np.linspace(options.aperture - options.window, options.aperture + options.window, 7)
    phase, (held, clear) = best_phase(options.first, apertures)
    print(f"phase_deg = {phase:.2f}")
    print(f"codes_held = {held}")
    print(f"codes_clear = {clear}")


if __name__ == "__main__":
    main()
