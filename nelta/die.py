"""Linearity bench: a die's 31 slices trimmed at 27 C and 1.8 V and measured at the corner, its T/H and
comparators characterized on the same netlists, then the real-number model for code density and SNDR."""

import json
import math
import os
import sys
import time
from dataclasses import asdict
from pathlib import Path

import numpy as np

from . import LEVELS, LSB, VREFN, RecordError
from .bias import MISMATCH_TOLERANCE, TOLERANCE, settled_point
from .linearity import Sine, code_density, sndr, worst
from .model import ModelParameters, run_sine
from .params import measure
from .search import PRODUCTION_STEP, ClockedSearcher, Searcher, open_search, production_slices
from .trim import is_nominal, residual_window

SLICES = LEVELS - 1
# Thresholds to half a millivolt, each from a window of +-12 mV about where the production search left
# it, since a running converter's thresholds lie up to 7 mV from those of single decisions, so six
# clock cycles find it.
RESOLUTION = 0.5e-3
WINDOW = 12e-3

# Largest time step of the clocked transients: the latches' regeneration sets the step, and the
# reset phase runs at this one.
LARGEST_STEP = 100e-12

# Step of the production search's decisions
CODE_STEP = PRODUCTION_STEP

# Model records: 4096 samples of a full-scale sine, near 96.875 MHz and near 20.3125 MHz.
COUNT = 4096
HIGH_CYCLES = 1985
LOW_CYCLES = 417
FULL_SCALE = Sine(amplitude=0.4, center=0.8, cycles=HIGH_CYCLES, count=COUNT)


def ideal_threshold(k):
    return VREFN + k * LSB


def trim_and_measure(folder, header, netlist, vdd, temp, tolerance, codes=None):
    """Production codes of the 31 slices at 27 C and 1.8 V (unless given) and their thresholds at the
    corner, both in one deck, so the die's mismatch holds throughout.

    The codes come from the production search, one transient a decision from the settled operating
    point: a code changed between clock cycles of one running transient takes tens of ns to act in
    full. The thresholds come from successive clock cycles of one transient from the operating point
    with the codes held, so they carry the kicks that a running converter sees."""
    slices = production_slices()
    corner = settled_point(folder, header, netlist, vdd, temp)
    corner_taps = [corner[f"tap{k}"] for k in range(1, SLICES + 1)]
    if codes is None:
        low = settled_point(folder, header, netlist, 1.8, 27)
        start, point = 1.8, low
    else:
        start, point = vdd, corner
    searches, decisions = None, 0
    # Nothing stops on a decision here, so Q need not start low, which makes each operating point cheap.
    with open_search(folder, header, netlist, slices, start, point, name="die", hold_q=False) as session:
        if codes is None:
            production = Searcher(session, slices, start, point, tolerance, step=CODE_STEP)
            production.enter(1.8, 27, low, [low[f"tap{k}"] for k in range(1, SLICES + 1)])
            searches = production.codes_at_taps()
            codes = [searches[piece.name].code for piece in slices]
            decisions = production.transients
        clocked = ClockedSearcher(session, slices, start, point, tolerance, step=PRODUCTION_STEP)
        clocked.largest = LARGEST_STEP
        clocked.enter(vdd, temp, corner, corner_taps)
        windows = {}
        for piece in slices:
            tap = corner_taps[piece.tap - 1]
            if searches is None:
                windows[piece.name] = (tap, WINDOW)
            else:
                # a code at the end of the range leaves the threshold up to 12.8 mV from the tap
                center, reach = residual_window(searches[piece.name], tap, 0)
                windows[piece.name] = (center, max(WINDOW, reach + 3e-3))
        found = clocked.thresholds(dict(zip((piece.name for piece in slices), codes)), windows, RESOLUTION)
        thresholds = [found[piece.name] for piece in slices]
        session.note(f"{decisions} decisions for the codes, {clocked.cycles} clock cycles for the thresholds")
    return codes, thresholds, corner_taps, decisions + clocked.cycles


def model_parameters(thresholds, measured, seed):
    """The model's parameters: each slice's threshold against its ideal one, and the measured T/H and comparators."""
    offsets = tuple((value - ideal_threshold(k)) * 1e3 for k, value in enumerate(thresholds, 1))
    values = measured if isinstance(measured, dict) else asdict(measured)
    return ModelParameters(offsets_mv=offsets, seed=seed, **values)


def model_figures(parameters):
    """DNL and INL by code density, the worse of both records, and SNDR at both frequencies."""
    figures, records = {}, {}
    for label, cycles in (("high", HIGH_CYCLES), ("low", LOW_CYCLES)):
        sine = Sine(FULL_SCALE.amplitude, FULL_SCALE.center, cycles, COUNT)
        codes = run_sine(parameters, sine)
        density = code_density(codes, sine)
        records[label] = {"cycles": cycles, "codes": codes.tolist(), "dnl_lsb": density.dnl.tolist(),
                          "inl_lsb": density.inl.tolist(), "sndr_db": sndr(codes, sine)}
        figures[f"{label}_dnl"] = worst(density.dnl, density.codes)
        figures[f"{label}_inl"] = worst(density.inl, density.slices)
    dnl = max((figures["high_dnl"], figures["low_dnl"]), key=lambda pair: abs(pair[0]))
    inl = max((figures["high_inl"], figures["low_inl"]), key=lambda pair: abs(pair[0]))
    return dnl, inl, records


def main(argv=None):
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    seed_text = os.environ.get("SIGNOFF_SEED", "")
    start = time.monotonic()
    try:
        nominal = is_nominal(seed_text, Path(header).read_text())
        seed = 1 if nominal else int(seed_text)
        codes, thresholds, taps, cycles = trim_and_measure(folder, header, netlist, vdd, temp,
                                                           TOLERANCE if nominal else MISMATCH_TOLERANCE)
        searched = time.monotonic()
        measured = measure(folder, header, netlist, vdd, temp)
        parameters = model_parameters(thresholds, measured, seed)
        characterized = time.monotonic()
        (dnl, dnl_code), (inl, inl_slice), records = model_figures(parameters)
    except (OSError, ValueError, RecordError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    residuals = [(value - tap) * 1e3 for value, tap in zip(thresholds, taps)]
    print("production codes, slices 1 to 31: " + " ".join(str(code) for code in codes))
    print("thresholds at the corner minus the nominal taps (mV): " + " ".join(f"{value:.2f}" for value in residuals))
    print("model parameters: " + ", ".join(f"{name} {value:.4g}" for name, value in asdict(parameters).items() if name != "offsets_mv"))
    print(f"{cycles} decisions in {searched - start:.0f} s, characterization {characterized - searched:.0f} s, "
          f"model {time.monotonic() - characterized:.0f} s")
    print(f"worst DNL {dnl:+.3f} LSB at code {dnl_code}, worst INL {inl:+.3f} LSB at slice {inl_slice}")
    (folder / "linearity.json").write_text(json.dumps({
        "vdd": vdd, "temp": temp, "seed": seed, "codes": codes, "taps_v": taps, "thresholds_v": thresholds,
        "parameters": asdict(parameters), "records": records}, indent=1) + "\n")
    print(f"dnl_max_lsb = {abs(dnl):.4f}")
    print(f"inl_max_lsb = {abs(inl):.4f}")
    print(f"sndr_db = {records['high']['sndr_db']:.3f}")
    print(f"sndr_low_db = {records['low']['sndr_db']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
