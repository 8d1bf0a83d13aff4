"""Output codes against an ideal quantizer of the same samples."""

import numpy as np

from . import LEVELS, LSB, VREFN, RecordError

GUARD_LSB = 0.25


def ideal_codes(volts):
    """Number of taps (VREFN + k LSB, k = 1..31) that lie at or below each voltage."""
    volts = np.asarray(volts, dtype=float)
    # The small term keeps a voltage exactly on a tap from rounding below it.
    return np.clip(np.floor((volts - VREFN) / LSB + 1e-9), 0, LEVELS - 1).astype(int)


def checked_codes(codes):
    codes = np.asarray(codes, dtype=float)
    if codes.size == 0:
        raise RecordError("the record holds no codes")
    if np.any(~np.isfinite(codes)) or np.any(codes != np.round(codes)) or codes.min() < 0 or codes.max() > LEVELS - 1:
        raise RecordError("a code is not a whole number from 0 to 31")
    return codes.astype(int)


def matches(codes, volts, guard=GUARD_LSB):
    """True where the code is the ideal one, or its neighbour with the sample within `guard` LSB of the threshold between them."""
    codes = checked_codes(codes)
    volts = np.asarray(volts, dtype=float)
    if volts.shape != codes.shape:
        raise RecordError(f"{codes.size} codes for {volts.size} samples")
    ideal = ideal_codes(volts)
    threshold = VREFN + LSB * np.maximum(codes, ideal)
    near = (np.abs(codes - ideal) == 1) & (np.abs(volts - threshold) <= guard * LSB)
    return (codes == ideal) | near


def code_errors(codes, volts, guard=GUARD_LSB):
    return int(np.count_nonzero(~matches(codes, volts, guard)))


def missing_codes(codes):
    return LEVELS - len(set(checked_codes(codes).tolist()))


def max_error_lsb(codes, volts):
    """Largest distance in codes from the ideal quantizer."""
    return int(np.max(np.abs(checked_codes(codes) - ideal_codes(volts))))


def fit_aperture(codes, instants, source, earliest=0.0, latest=0.5e-9, step=1e-12):
    """The delay after the clock crossings, within [earliest, latest], that best explains the codes.

    The fewest code errors win, then the smallest squared distance from each sample to the
    centre of its own code. `source(times)` gives the source voltage at those times."""
    codes = checked_codes(codes)
    instants = np.asarray(instants, dtype=float)
    best = None
    for delay in np.arange(earliest, latest + step / 2, step):
        volts = source(instants + delay)
        errors = code_errors(codes, volts)
        spread = float(np.sum((volts - (VREFN + LSB * (codes + 0.5))) ** 2))
        if best is None or (errors, spread) < best[:2]:
            best = (errors, spread, float(delay))
    return best[2]
