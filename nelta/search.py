"""Production trim codes of the 31 nominal slices, each at its own tap, found in one deck at 27 C and 1.8 V."""

import argparse
import re
import sys
from pathlib import Path

from . import LEVELS, RecordError, ngspice

SLICES = LEVELS - 1
STEPS = 4

# Threshold move of each magnitude code (bits 2:0) at 27 C and 1.8 V: the slices' graded finger
# units times the bit-0 step that the trim bench gives its nominal drawn slices at tt (3.57 mV
# PMOS-input, 3.81 mV NMOS-input). The last search decision is taken half the gap between two codes
# above the tap.
UNITS = (0, 1, 2, 3, 4.5, 6.5, 9.5, 11.5)
UNIT_MV = 3.7
MAGNITUDES_MV = tuple(round(units * UNIT_MV, 3) for units in UNITS)


def slice_type(k):
    return "nelta_slice_p" if k <= 16 else "nelta_slice_n"


def code_move(variable, magnitudes):
    """Control-language expression for the threshold move of a vector of signed codes."""
    terms = []
    for magnitude in range(1, len(magnitudes)):
        gap = (magnitudes[magnitude] - magnitudes[magnitude - 1]) * 1e-3
        terms.append(f"{gap:.6g} * (({variable} ge {magnitude}) - ({variable} le -{magnitude}))")
    return " + ".join(terms)


def search_deck(header, netlist, magnitudes=MAGNITUDES_MV):
    ks = range(1, SLICES + 1)
    taps = " ".join(f"tap{k}" for k in ks)
    lines = [
        "NELTA production trim search of the 31 slices",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        "* SUPPLY, BIAS AND TRIM REFERENCE",
        "Vdda vdda 0 {vdd}",
        "Xbias vdda 0 vbn vbp nelta_bias",
        "Xtrimref vdda 0 vbn vbp tap7 tap8 tap23 tap24 trp_p trm_p trp_n trm_n nelta_trimref",
        "",
        "* CLOCK",
        "* One cycle from the reset phase, rising 50 % point at 0.1 ns.",
        "Vclk clk_source 0 pulse(0 {vdd} 0.05n 0.1n 0.1n 2.4n 5n)",
        "Rclk clk_source clk 50",
        "Xclkgen vdda 0 clk phi_b phi_t phi_r phi_rb phi_l phi_lb nelta_clkgen",
        "Cphi_b phi_b 0 100f $ T/H and wire",
        "Cphi_t phi_t 0 100f $ T/H and wire",
        "Cphi_r phi_r 0 100f $ wire, as in the core",
        "Cphi_rb phi_rb 0 100f",
        "Cphi_l phi_l 0 100f",
        "Cphi_lb phi_lb 0 100f",
        "",
        "* LADDER",
        "Vrefp vrefp_source 0 1.2",
        "Vrefn vrefn_source 0 0.4",
        "Rrefp vrefp_source vrefp 1",
        "Rrefn vrefn_source vrefn 1",
        f"Xladder vrefp vrefn 0 {taps} nelta_ladder",
        *(f"Ctap{k} tap{k} 0 5f" for k in ks),
        "",
        "* SLICES",
        "* Each slice has its own held input from 50 ohm on 1 pF, and drives the encoder's input load.",
    ]
    for k in ks:
        side = "p" if k <= 16 else "n"
        bits = " ".join(f"b{k}_{bit}" for bit in (3, 2, 1, 0))
        lines += [
            f"Vh{k} h{k}_source 0 0.8",
            f"Rh{k} h{k}_source h{k} 50",
            f"Ch{k} h{k} 0 1p",
            *(f"Vb{k}_{bit} b{k}_{bit} 0 0" for bit in (3, 2, 1, 0)),
            f"Xs{k} vdda 0 h{k} tap{k} trp_{side} trm_{side} vbn vbp phi_r phi_rb phi_l phi_lb {bits} q{k} {slice_type(k)}",
            f"Cq{k} q{k} 0 10f",
        ]
    lines += [
        "",
        "* OPERATING POINT",
        "* Each Q is held low for the operating point, so that a decision shows as Q rising.",
        ".nodeset v(vbn)=0.704 v(vbp)=0.729 v(trp_p)=0.352 v(trm_p)=0.303 v(trp_n)=1.652 v(trm_n)=1.582",
        ".nodeset v(phi_b)={vdd} v(phi_t)={vdd} v(phi_r)={vdd} v(phi_lb)={vdd} v(phi_l)=0 v(phi_rb)=0",
        *(f".ic v(q{k})=0 v(xs{k}.qb)={{vdd}}" for k in ks),
        ".options klu",
        "",
        ".control",
        "set num_threads=1",
        "",
        "* 27 C AND 1.8 V",
        "* The temperature must follow the reset, which returns it to the corner's.",
        "alterparam vdd = 1.8",
        "reset",
        "option temp=27",
        "let level = 1.8",
        "",
        "* NOMINAL TAPS",
        "setplot const",
        f"let tap = vector({SLICES})",
        "op",
    ]
    for k in ks:
        lines += [f"let value = v(tap{k})", f'set tap{k} = "$&value"']
    lines += ["destroy all", "setplot const"]
    lines += [f"let tap[{k - 1}] = $tap{k}" for k in ks]
    lines += [
        "echo nominal taps $&tap",
        "",
        "* PRODUCTION SEARCH",
        "* Four decisions at the tap bisect -8 .. 8 for the lowest code that leaves Q low, and never",
        "* apply a code outside -7 .. 7. The fifth applies that code half the gap to the code below it",
        "* above the tap, and Q high there keeps it as the nearer of the two.",
        f"let low = vector({SLICES}) * 0 - 8",
        f"let high = vector({SLICES}) * 0 + 8",
        f"let decision = vector({SLICES}) * 0",
        "let n = 0",
        f"while n < {STEPS + 1}",
        f"  if n < {STEPS}",
        "    let code = floor((low + high) / 2)",
        "    let held = tap",
        "  else",
        "    let code = high - (high gt 7)",
        f"    let held = tap + 0.5 * ({code_move('high', magnitudes)} - ({code_move('low', magnitudes)}))",
        "  end",
    ]
    for k in ks:
        index = f"code[{k - 1}]"
        lines += [
            f"  alter vb{k}_3 dc = level * ({index} gt 0)",
            f"  alter vb{k}_2 dc = level * floor(abs({index}) / 4)",
            f"  alter vb{k}_1 dc = level * (floor(abs({index}) / 2) - 2 * floor(abs({index}) / 4))",
            f"  alter vb{k}_0 dc = level * (abs({index}) - 2 * floor(abs({index}) / 2))",
            f"  alter vh{k} dc = held[{k - 1}]",
        ]
    lines += [
        "  save " + " ".join(f"q{k}" for k in ks),
        "  tran 10p 4.5n 0 10p",
        "  if length(v(q1)) < 3",
        "    echo Error: a search transient failed",
        "    quit 1",
        "  end",
    ]
    for k in ks:
        lines += [f"  let value = v(q{k})[length(v(q{k})) - 1]", f'  set q{k} = "$&value"']
    lines += ["  destroy all", "  setplot const"]
    lines += [f"  let decision[{k - 1}] = $q{k} gt level / 2" for k in ks]
    lines += [
        "  echo decision $&n codes $&code",
        "  echo decision $&n q high $&decision",
        f"  if n < {STEPS}",
        "    let low = decision * code + (1 - decision) * low",
        "    let high = decision * high + (1 - decision) * code",
        "  end",
        "  let n = n + 1",
        "end",
        "let final = decision * high + (1 - decision) * low",
        "let final = final - (final gt 7) * (final - 7)",
        "let final = final + (final lt -7) * (-7 - final)",
        "echo production codes $&final",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def codes_from_log(text):
    found = re.findall(r"(?m)^production codes (.*)$", text)
    if not found:
        raise RecordError("the search printed no production codes")
    try:
        codes = [float(word) for word in found[-1].split()]
    except ValueError:
        raise RecordError(f"unreadable production codes: {found[-1][:80]}") from None
    if len(codes) != SLICES or any(code != round(code) or abs(code) > 7 for code in codes):
        raise RecordError(f"the search gave {len(codes)} codes, not {SLICES} whole codes from -7 to 7")
    return [int(round(code)) for code in codes]


def run_search(folder, header, netlist, magnitudes=MAGNITUDES_MV):
    """Writes and runs the search deck in `folder`, and returns the 31 codes, slice 1 first."""
    folder = Path(folder)
    deck = folder / "search.sp"
    deck.write_text(search_deck(header, netlist, magnitudes))
    return codes_from_log(ngspice.run(deck, folder / "search.log"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nelta.search")
    parser.add_argument("folder")
    parser.add_argument("header")
    parser.add_argument("netlist")
    options = parser.parse_args(argv)
    try:
        codes = run_search(options.folder, options.header, options.netlist)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("production codes: " + " ".join(str(code) for code in codes))
    return 0


if __name__ == "__main__":
    sys.exit(main())
