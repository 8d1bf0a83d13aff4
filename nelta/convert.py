"""A converter bench with production trim codes: the search, then the record, then its codes and figures."""

import argparse
import os
import sys
from pathlib import Path

from . import LEVELS, RecordError, ngspice
from .converter_post import measure
from .records import read_wrdata
from .search import run_search

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"


def expand(deck_path, header, netlist, codes):
    """The bench deck with its includes from benches/ inlined, the run's models and cells, and the codes."""
    deck_path = Path(deck_path)
    title, *body = deck_path.read_text().splitlines()
    lines = [title, f'.include "{header}"', f'.include "{netlist}"']
    for line in body:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and (BENCHES / words[1]).is_file():
            for shared in (BENCHES / words[1]).read_text().splitlines():
                if shared.strip().lower() == ".include ../spice/nelta_core.spice":
                    shared = f'.include "{ROOT / "spice" / "nelta_core.spice"}"'
                lines.append(shared)
            if words[1] == "converter.inc":
                lines.append(".param " + " ".join(f"code{k}={code}" for k, code in enumerate(codes, 1)))
        else:
            lines.append(line)
    if not any(line.startswith(".param code1=") for line in lines):
        raise RecordError(f"{deck_path} does not include converter.inc")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nelta.convert")
    parser.add_argument("deck", help="converter bench deck that includes converter.inc")
    parser.add_argument("--skip", type=int, default=4, help="rising clock edges before the first sample")
    parser.add_argument("--count", type=int, default=128)
    parser.add_argument("--cycles", type=int, help="input cycles in the record, for SNDR")
    options = parser.parse_args(argv)
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        codes = run_search(folder, header, netlist)
        print("production codes, slices 1 to 31: " + " ".join(str(code) for code in codes))
        deck = folder / "converter.sp"
        deck.write_text(expand(options.deck, header, netlist, codes))
        text = ngspice.run(deck, folder / "converter.log")
        power = ngspice.printed(text, "analog_power_mw")
        time, (source, clock, *lines) = read_wrdata(folder / "converter.txt", 1 + LEVELS)
        figures, output, volts = measure(time, source, clock, lines, options.skip, options.count, options.cycles)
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
