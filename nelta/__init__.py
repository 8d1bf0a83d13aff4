"""Measurement code of the NELTA converter benches."""

VREFN = 0.4
VREFP = 1.2
BITS = 5
LEVELS = 2 ** BITS
LSB = (VREFP - VREFN) / LEVELS


class RecordError(ValueError):
    """A record that is missing, garbled or too short to measure."""
