"""A converter bench with production trim codes: the search, then the record, then its codes and figures."""

import argparse
import os
import sys
from pathlib import Path

from . import LEVELS, RecordError, ngspice
from .bias import BIAS_NODES, TOLERANCE, bias_errors, settled_bias
from .converter_post import measure
from .records import read_wrdata
from .search import run_search
from .spectrum import sndr_db

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"


def bias_nodesets(settled):
    """Nodesets that start the core's bias loops and trim references from their settled values."""
    return [f".nodeset v(xcore.vbn)={settled['vbn']:.5f} v(xcore.vbp)={settled['vbp']:.5f}",
            ".nodeset " + " ".join(f"v(xcore.{node})={settled[node]:.5f}" for node in BIAS_NODES[2:])]


def expand(deck_path, header, netlist, codes, settled=None):
    """The bench deck with its includes from benches/ inlined, the run's models and cells, and the codes.

    With `settled`, the nodesets of the bias and trim references take those values.
    """
    deck_path = Path(deck_path)
    title, *body = deck_path.read_text().splitlines()
    lines = [title, f'.include "{header}"', f'.include "{netlist}"']
    for line in body:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and (BENCHES / words[1]).is_file():
            for shared in (BENCHES / words[1]).read_text().splitlines():
                if shared.strip().lower() == ".include ../spice/nelta_core.spice":
                    shared = f'.include "{ROOT / "spice" / "nelta_core.spice"}"'
                if settled and shared.lower().startswith(".nodeset v(xcore.vbn)"):
                    lines += bias_nodesets(settled)
                    continue
                if settled and shared.lower().startswith(".nodeset v(xcore.trp_p)"):
                    continue
                lines.append(shared)
            if words[1] == "converter.inc":
                lines.append(".param " + " ".join(f"code{k}={code}" for k, code in enumerate(codes, 1)))
        else:
            lines.append(line)
    if not any(line.startswith(".param code1=") for line in lines):
        raise RecordError(f"{deck_path} does not include converter.inc")
    if settled and not any(line.startswith(".nodeset v(xcore.vbn)=") for line in lines):
        raise RecordError(f"{deck_path} has no nodeset for the bias to start from")
    return "\n".join(lines) + "\n"


def corner_bias(folder, header, netlist):
    """The settled bias of the nominal die at the run's corner."""
    try:
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise RecordError("SIGNOFF_VDD and SIGNOFF_TEMP must give the corner's supply and temperature") from None
    return settled_bias(folder, header, netlist, vdd, temp)


# A bias loop in its low-current state leaves VBP 0.3 V and the trim references 0.2 V or more
# from their settled values. The slices' kicks raise the mean of the PMOS-input references in
# the first sample's cycle by 40 mV to 50 mV (sine at tt, ss_cold and ff_hot), and they take
# about 100 ns to settle.
RECORD_TOLERANCE = {"vbn": 0.02, "vbp": 0.02, "trp_p": 0.1, "trm_p": 0.1, "trp_n": 0.1, "trm_n": 0.1}


def check_start(text, settled):
    """Fails a record whose bias and trim references at the first sample are away from the settled values."""
    seen = {node: ngspice.printed(text, f"first_{node}") for node in BIAS_NODES}
    errors = bias_errors(seen, settled, RECORD_TOLERANCE)
    if errors:
        raise RecordError("the record did not start from the settled bias: " + "; ".join(errors))
    return seen


def model_agreement(folder, header, netlist, codes, volts, cycles, transistor_sndr):
    """The model on the record's own samples, with the production codes' thresholds and the T/H and
    comparator parameters measured at the corner, against the transistors' SNDR."""
    from .die import model_parameters, trim_and_measure
    from .model import run_samples
    from .params import measure as characterize

    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    _, thresholds, taps, _ = trim_and_measure(folder, header, netlist, vdd, temp, TOLERANCE, codes=codes)
    print("nominal thresholds at the corner minus the taps (mV): "
          + " ".join(f"{(value - tap) * 1e3:.2f}" for value, tap in zip(thresholds, taps)))
    measured = characterize(folder, header, netlist, vdd, temp)
    parameters = model_parameters(thresholds, measured, seed=1)
    model_codes = run_samples(parameters, volts)
    (folder / "model_codes.txt").write_text("".join(f"{code}\n" for code in model_codes))
    print("model codes: " + " ".join(str(code) for code in model_codes))
    model_sndr = sndr_db(model_codes, cycles)
    return {"model_sndr_db": model_sndr, "sndr_delta_db": abs(model_sndr - transistor_sndr)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nelta.convert")
    parser.add_argument("deck", help="converter bench deck that includes converter.inc")
    parser.add_argument("--skip", type=int, default=4, help="rising clock edges before the first sample")
    parser.add_argument("--count", type=int, default=128)
    parser.add_argument("--cycles", type=int, help="input cycles in the record, for SNDR")
    parser.add_argument("--model", action="store_true", help="also run the model on the record's samples, with the "
                        "nominal slices' thresholds and the T/H and comparator parameters measured at the corner")
    options = parser.parse_args(argv)
    if options.model and options.cycles is None:
        parser.error("--model compares SNDR, so it needs --cycles")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        settled = corner_bias(folder, header, netlist)
        codes = run_search(folder, header, netlist)
        print("production codes, slices 1 to 31: " + " ".join(str(code) for code in codes))
        deck = folder / "converter.sp"
        deck.write_text(expand(options.deck, header, netlist, codes, settled))
        text = ngspice.run(deck, folder / "converter.log")
        seen = check_start(text, settled)
        print("bias in the first sample's cycle against settled (V): "
              + ", ".join(f"{node} {seen[node]:.4f}/{settled[node]:.4f}" for node in BIAS_NODES))
        power = ngspice.printed(text, "analog_power_mw")
        time, (source, clock, *lines) = read_wrdata(folder / "converter.txt", 1 + LEVELS)
        figures, output, volts = measure(time, source, clock, lines, options.skip, options.count, options.cycles)
        if options.model:
            figures.update(model_agreement(folder, header, netlist, codes, volts, options.cycles, figures["sndr_db"]))
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    (folder / "codes.txt").write_text("".join(f"{index} {volt:.6f} {code}\n" for index, (volt, code) in enumerate(zip(volts, output))))
    print("codes: " + " ".join(str(code) for code in output))
    figures["analog_power_mw"] = power
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
