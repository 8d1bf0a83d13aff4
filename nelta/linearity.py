"""Code-density linearity and SNDR of coherent sine records."""

import math
from dataclasses import dataclass

import numpy as np

from . import LEVELS, LSB, VREFN, RecordError
from .codes import checked_codes
from .spectrum import sndr_db

# The sine seen by the converter may differ from the stated one by the front end's gain and
# offset, but not by the factor of two or the sign of a wrong input scale.
AMPLITUDE_TOLERANCE = 0.1
CENTER_TOLERANCE_LSB = 2.0
THRESHOLDS = VREFN + LSB * np.arange(1, LEVELS)  # slice 1 to 31
INNER_CODES = np.arange(1, LEVELS - 1)


@dataclass(frozen=True)
class Sine:
    """Sample n is center + amplitude sin(2 pi cycles n / count + phase), in volts."""

    amplitude: float
    center: float
    cycles: int
    count: int
    phase: float = 0.0

    def volts(self):
        return self.center + self.amplitude * np.sin(2 * np.pi * self.cycles * np.arange(self.count) / self.count + self.phase)


@dataclass(frozen=True)
class Linearity:
    dnl: np.ndarray       # LSB, codes 1 to 30
    inl: np.ndarray       # LSB, end-point, thresholds 1 to 31
    amplitude: float      # V, from the end codes
    center: float         # V, from the end codes

    @property
    def codes(self):
        return INNER_CODES

    @property
    def slices(self):
        return np.arange(1, LEVELS)


def checked_record(codes, sine):
    codes = checked_codes(codes)
    if codes.ndim != 1 or codes.size != sine.count:
        raise RecordError(f"the record holds {codes.size} codes, not the {sine.count} stated")
    return codes


def _below(volts, amplitude, center):
    """Fraction of a sine's samples below each voltage."""
    return 0.5 + np.arcsin(np.clip((np.asarray(volts) - center) / amplitude, -1.0, 1.0)) / np.pi


def _sine_from_end_codes(codes):
    count = codes.size
    bottom = np.count_nonzero(codes == 0) / count
    top = np.count_nonzero(codes == LEVELS - 1) / count
    if bottom == 0 or top == 0:
        raise RecordError("the sine does not reach both end codes")
    spread = math.cos(math.pi * top) + math.cos(math.pi * bottom)
    if spread <= 0:
        raise RecordError("the end codes hold more than the whole record")
    amplitude = (THRESHOLDS[-1] - THRESHOLDS[0]) / spread
    return amplitude, THRESHOLDS[0] + amplitude * math.cos(math.pi * bottom)


def _check_against_stated(codes, sine, amplitude, center):
    """Fails a record whose sine is not the stated one within the front end's gain and offset."""
    if not sine.amplitude > 0:
        raise RecordError(f"a stated amplitude of {sine.amplitude} V")
    problems = []
    if abs(amplitude / sine.amplitude - 1) > AMPLITUDE_TOLERANCE:
        problems.append(f"the end codes give an amplitude of {amplitude:.4f} V against {sine.amplitude:.4f} V stated")
    if abs(center - sine.center) > CENTER_TOLERANCE_LSB * LSB:
        problems.append(f"the end codes give a center of {center:.4f} V against {sine.center:.4f} V stated")

    # The part of the codes in phase with the stated sine carries its sign.
    angle = 2 * np.pi * sine.cycles * np.arange(sine.count) / sine.count + sine.phase
    in_phase = 2 * np.mean((codes - codes.mean()) * np.sin(angle)) * LSB
    if abs(in_phase / sine.amplitude - 1) > 2 * AMPLITUDE_TOLERANCE:
        problems.append(f"the codes follow the stated sine with an amplitude of {in_phase:.4f} V against {sine.amplitude:.4f} V")
    if problems:
        raise RecordError("the record does not fit the stated sine: " + "; ".join(problems))


def code_density(codes, sine):
    """DNL of codes 1 to 30 and end-point INL of thresholds 1 to 31 from a sine histogram.

    The sine's amplitude and center at the converter are taken from the counts of codes 0 and
    31, which puts thresholds 1 and 31 where they belong, so the INL is end-point. The sine must
    reach both end codes, and it must agree with the stated one in amplitude, center and sign.
    The sign is read from the codes' part in phase with the stated sine, so the stated phase
    must hold within about 0.6 rad at the sampling instants."""
    codes = checked_record(codes, sine)
    amplitude, center = _sine_from_end_codes(codes)
    _check_against_stated(codes, sine, amplitude, center)

    expected = np.diff(_below(THRESHOLDS, amplitude, center))
    measured = np.bincount(codes, minlength=LEVELS)[INNER_CODES] / codes.size
    dnl = measured / expected - 1
    inl = np.concatenate(([0.0], np.cumsum(dnl)))
    return Linearity(dnl=dnl, inl=inl, amplitude=amplitude, center=center)


def sndr(codes, sine):
    return sndr_db(checked_record(codes, sine), sine.cycles)


def worst(values, places=None):
    """The value of largest magnitude, sign kept, and its place (its index unless places are given)."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise RecordError("no finite values to take the worst of")
    index = int(np.argmax(np.abs(values)))
    place = index if places is None else np.asarray(places)[index].item()
    return float(values[index]), place
