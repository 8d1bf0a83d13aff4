"""Spectra of coherently sampled records."""

import math

import numpy as np

from . import RecordError


def _power(samples, cycles):
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if count < 16:
        raise RecordError(f"a spectrum needs at least 16 samples, not {count}")
    if not np.all(np.isfinite(samples)):
        raise RecordError("a sample is not finite")
    if not 0 < cycles < count / 2 or int(cycles) != cycles:
        raise RecordError(f"{cycles} cycles can't be coherent in {count} samples")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    power[1:] *= 2
    if count % 2 == 0:
        power[-1] /= 2
    return power, int(cycles)


def sfdr_db(samples, cycles):
    """Carrier over the largest other bin (DC excluded), in dB."""
    power, carrier = _power(samples, cycles)
    spurs = np.delete(power[1:], carrier - 1)
    if power[carrier] <= 0:
        raise RecordError("the record holds no carrier")
    largest = spurs.max()
    return math.inf if largest <= 0 else 10 * math.log10(power[carrier] / largest)


def sndr_db(samples, cycles):
    """Carrier over all other bins together (DC excluded), in dB."""
    power, carrier = _power(samples, cycles)
    rest = power[1:].sum() - power[carrier]
    if power[carrier] <= 0:
        raise RecordError("the record holds no carrier")
    return math.inf if rest <= 0 else 10 * math.log10(power[carrier] / rest)
