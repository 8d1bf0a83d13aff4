"""Settled bias, trim references and nominal taps of the converter, from a small deck at one supply and temperature."""

import re
from pathlib import Path

from . import RecordError, VREFN, VREFP, ngspice

TAPS = 31
BIAS_NODES = ("vbn", "vbp", "trp_p", "trm_p", "trp_n", "trm_n")

# Search decks must find the bias within these of the settled values at the first decision of a phase.
# On the nominal die they agree within 0.1 mV. Mismatch moved VBN and VBP by up to 15 mV and the trim
# references by up to 72 mV (trp_p) in the first twelve ss_cold samples of the trim bench, so sample runs
# take the wider tolerance. The low-current state of the PMOS loop moves VBP by about 130 mV and the
# PMOS-input references by about 300 mV.
TOLERANCE = {"vbn": 0.02, "vbp": 0.02, "trp_p": 0.04, "trm_p": 0.04, "trp_n": 0.04, "trm_n": 0.04}
MISMATCH_TOLERANCE = {"vbn": 0.05, "vbp": 0.05, "trp_p": 0.15, "trm_p": 0.15, "trp_n": 0.15, "trm_n": 0.15}

# A replica output this close to a rail means the bias loop did not start.
RAIL_MARGIN = 0.03


def bias_deck(header, netlist, vdd, temp, name="bias"):
    """Bias, trim reference and ladder with nominal devices, so every sample of a corner starts from one point."""
    taps = " ".join(f"tap{k}" for k in range(1, TAPS + 1))
    return "\n".join([
        f"NELTA {name}: settled bias, trim references and nominal taps",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f".param vdd={vdd}",
        "* The nominal die, so that the ladder's own mismatch still counts as offset in the slices' benches.",
        ".param MC_MM_SWITCH=0",
        "",
        "* SUPPLY, BIAS AND TRIM REFERENCE",
        "Vdda vdda 0 {vdd}",
        "Xbias vdda 0 vbn vbp nelta_bias",
        "Xtrimref vdda 0 vbn vbp tap7 tap8 tap23 tap24 trp_p trm_p trp_n trm_n nelta_trimref",
        "",
        "* LADDER",
        f"Vrefp vrefp_source 0 {VREFP}",
        f"Vrefn vrefn_source 0 {VREFN}",
        "Rrefp vrefp_source vrefp 1",
        "Rrefn vrefn_source vrefn 1",
        f"Xladder vrefp vrefn 0 {taps} nelta_ladder",
        "",
        "* OPERATING POINT",
        "* Both loops start from their high-current side.",
        ".nodeset v(vbn)=0.7 v(vbp)={vdd-1.05} v(trp_p)=0.35 v(trm_p)=0.3 v(trp_n)={vdd-0.15} v(trm_n)={vdd-0.22}",
        ".options klu",
        "",
        ".control",
        "set num_threads=1",
        f"option temp={temp}",
        "op",
        *(f"print v({node})" for node in BIAS_NODES),
        *(f"print v(tap{k})" for k in range(1, TAPS + 1)),
        ".endc",
        ".end",
    ]) + "\n"


def read_point(text):
    """{node: volts} of every `v(node) = number` line of the log."""
    found = {}
    for node, value in re.findall(r"(?m)^v\((\w+)\)\s*=\s*(\S+)", text):
        try:
            found[node.lower()] = float(value)
        except ValueError:
            raise RecordError(f"v({node}) reads '{value}'") from None
    missing = [node for node in (*BIAS_NODES, *(f"tap{k}" for k in range(1, TAPS + 1))) if node not in found]
    if missing:
        raise RecordError(f"the bias deck printed no {', '.join(missing[:4])}")
    return found


def check_started(point, vdd):
    """Raises RecordError when a replica output sits at a rail, as in the bias loop's low-current state."""
    for node in BIAS_NODES[2:]:
        if not RAIL_MARGIN < point[node] < vdd - RAIL_MARGIN:
            raise RecordError(f"{node} settles at {point[node]:.4f} V, at a rail, so a bias loop did not start")


def settled_point(folder, header, netlist, vdd, temp):
    """Runs the small deck in `folder` and returns {node: volts} for the bias nodes and tap1 to tap31."""
    folder = Path(folder)
    stem = f"bias_{vdd:g}v_{temp:g}c".replace("-", "m")
    deck = folder / f"{stem}.sp"
    deck.write_text(bias_deck(Path(header).resolve(), Path(netlist).resolve(), vdd, temp))
    point = read_point(ngspice.run(deck, folder / f"{stem}.log"))
    check_started(point, vdd)
    return point


def settled_bias(folder, header, netlist, vdd, temp):
    """VBN, VBP and the four trim references (volts) of the nominal die at `vdd` and `temp`."""
    point = settled_point(folder, header, netlist, vdd, temp)
    return {node: point[node] for node in BIAS_NODES}


def nominal_taps(folder, header, netlist, vdd, temp):
    """Tap voltages T1 to T31 of the nominal ladder, T1 first."""
    point = settled_point(folder, header, netlist, vdd, temp)
    return [point[f"tap{k}"] for k in range(1, TAPS + 1)]


def bias_errors(seen, settled, tolerance=TOLERANCE):
    """The nodes whose voltage in a search deck lies further from the settled value than its tolerance."""
    errors = []
    for node in BIAS_NODES:
        if node not in seen or node not in settled:
            raise RecordError(f"no value of {node} to check against the settled bias")
        value = seen[node]
        if value != value or abs(value - settled[node]) > tolerance[node]:
            errors.append(f"{node} {value:.4f} V against {settled[node]:.4f} V settled")
    return errors
