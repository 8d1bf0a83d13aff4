"""Parameters of the converter's real-number model, measured at one corner on one die."""

import argparse
import math
import os
import re
import resource
import sys
import time
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from . import RecordError, ngspice
from .bias import MISMATCH_TOLERANCE, TOLERANCE, settled_point
from .records import read_wrdata, rising_crossings, value_at
from .search import Loads, Searcher, Slice, open_search

ROOT = Path(__file__).resolve().parent.parent
TAPS = 31


@dataclass(frozen=True)
class Parameters:
    bandwidth_ghz: float
    held_gain_error: float  # held = (1 + gain error) tracked + offset
    held_offset_mv: float
    noise_mv: float         # rms at the comparator input
    tau_ps: float
    swing_v: float
    latch_delay_ns: float


# TRACK AND HOLD
# The operating point is a track phase, and a first sampling edge at 1 ns and its hold phase set up
# the bootstrap and the trim drive. An operating point in hold was 3 s faster, but its fully charged
# bootstrap capacitor left the next held value 0.25 mV low (tt). Each level is applied in the hold
# phase before its sample, less a step 1.4 ns into the track phase, whose settling gives the pole.
LEVELS = (0.4, 0.4 + 0.8 / 3, 0.4 + 1.6 / 3, 1.2)
STEP = 20e-3
PERIOD = 5e-9
WARM_UP = 1e-9      # first sampling edge, not read
FIRST_EDGE = WARM_UP + PERIOD
STEP_LEAD = 1.1e-9   # step before the sampling edge
CHANGE_AFTER = 1e-9  # next level after the sampling edge, once H has been read
EDGE = 100e-12
READ_DELAY = 0.8e-9  # as the th bench reads its held values
FIT_GAP = 50e-12     # kept clear of the input's edge and of the sampling edge

# COMPARATOR DECISIONS
# One slice of each type on the taps of the least headroom, at code 0, with the other slices'
# phase loads, as in the trim bench. Each threshold is found first, so the overdrives hold on a
# mismatch sample too.
SLICES = [Slice("p", "p", 16), Slice("n", "n", 17)]
LOADS = Loads(absent_p=15, absent_n=14, q="5f")
OVERDRIVES = (0.5e-3, 2e-3, 8e-3)
WINDOW = 12e-3
RESOLUTION = 0.05e-3

# The latch integrates until the common mode of its outputs is this far from its reset level.
LATCH_TURN = 0.45


# FITS

def settling_tau(time, wave, start, stop, step):
    """Time constant of `wave` settling as a + b exp(-t / tau) between `start` and `stop` after an
    input step of signed size `step`. The final value is fitted too, so a held error does not bend the fit."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 6:
        raise RecordError(f"{inside.sum()} points between {start * 1e9:.3f} ns and {stop * 1e9:.3f} ns, too few for the pole")
    t, y = time[inside] - time[inside][0], wave[inside]
    if not np.all(np.isfinite(y)):
        raise RecordError("the settling record holds a value that is not finite")
    span = t[-1]

    def residual(log_tau):
        basis = np.column_stack([np.ones_like(t), np.exp(-t / math.exp(log_tau))])
        coefficients = np.linalg.lstsq(basis, y, rcond=None)[0]
        return float(np.sum((basis @ coefficients - y) ** 2)), coefficients

    # golden-section search on log tau, from a fiftieth to five times the window
    low, high = math.log(span / 50), math.log(span * 5)
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(80):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if residual(left)[0] < residual(right)[0]:
            high = right
        else:
            low = left
    log_tau = (low + high) / 2
    if log_tau < math.log(span / 50) + 0.01 or log_tau > math.log(span * 5) - 0.01:
        raise RecordError(f"no exponential settling between {start * 1e9:.3f} ns and {stop * 1e9:.3f} ns")
    # On a slow T/H the last level's acquisition settles with the same pole, so the amplitude
    # can exceed the step or take the other sign; it must only show.
    amplitude = residual(log_tau)[1][1]
    if abs(amplitude) < 0.02 * abs(step):
        raise RecordError(f"H settles by {-amplitude * 1e3:.3f} mV after a step of {step * 1e3:.3f} mV")
    return math.exp(log_tau)


def held_line(tracked, held):
    """Gain error and offset (V) of held = (1 + gain error) tracked + offset, by least squares."""
    tracked, held = np.asarray(tracked, dtype=float), np.asarray(held, dtype=float)
    if tracked.size < 3 or tracked.size != held.size:
        raise RecordError(f"{held.size} held values for {tracked.size} inputs, at least three pairs needed")
    if not (np.all(np.isfinite(tracked)) and np.all(np.isfinite(held))):
        raise RecordError("a held value is not finite")
    if np.ptp(tracked) < 0.1:
        raise RecordError("the inputs span less than 0.1 V")
    slope, offset = np.polyfit(tracked, held, 1)
    if not 0.5 < slope < 1.5:
        raise RecordError(f"the held gain is {slope:.4f}")
    return slope - 1, offset


def decision_law(overdrives, delays):
    """(tau, swing) of delay = tau ln(swing / overdrive), by least squares on ln(overdrive)."""
    overdrives, delays = np.asarray(overdrives, dtype=float), np.asarray(delays, dtype=float)
    if overdrives.size < 2 or overdrives.size != delays.size:
        raise RecordError(f"{delays.size} delays for {overdrives.size} overdrives, at least two pairs needed")
    if not (np.all(np.isfinite(overdrives)) and np.all(np.isfinite(delays))):
        raise RecordError("a decision delay is not finite")
    if np.any(overdrives <= 0) or np.any(delays <= 0):
        raise RecordError("overdrives and delays must be positive")
    if np.ptp(np.log(overdrives)) < math.log(2):
        raise RecordError("the overdrives must span at least a factor of two")
    slope, intercept = np.polyfit(np.log(overdrives), delays, 1)
    tau = -slope
    if tau <= 0:
        raise RecordError(f"the decision delay grows with the overdrive ({slope * 1e12:.2f} ps for each e-fold)")
    return tau, math.exp(intercept / tau)


def slower(laws, overdrive=min(OVERDRIVES)):
    """The (tau, swing) pair of `laws` whose decision at `overdrive` takes longest."""
    if not laws:
        raise RecordError("no decision law to choose from")
    return max(laws, key=lambda law: law[0] * math.log(law[1] / overdrive))


def latch_edge(clock_edge, phi_l_rise, phi_lb_fall):
    """The later of the two latch clock edges after the CLK crossing."""
    delay = max(phi_l_rise, phi_lb_fall) - clock_edge
    if not 0 < delay < PERIOD / 2:
        raise RecordError(f"the latch clock comes {delay * 1e9:.3f} ns after CLK")
    return delay


def comparator_noise(preamp, latch):
    """Input-referred rms noise of the noisier slice type; `preamp` and `latch` map the type to volts rms."""
    if set(preamp) != set(latch) or not preamp:
        raise RecordError("the noise estimate needs the preamp and the latch of every slice type")
    totals = []
    for kind in preamp:
        if not (preamp[kind] > 0 and latch[kind] >= 0 and math.isfinite(preamp[kind] + latch[kind])):
            raise RecordError(f"the noise of the {kind}-type slice reads {preamp[kind]!r} and {latch[kind]!r}")
        totals.append(math.hypot(preamp[kind], latch[kind]))
    return max(totals)


# DECKS

def include_lines(title, header, netlist, vdd):
    return [title, f'.include "{Path(header).resolve()}"', f'.include "{Path(netlist).resolve()}"', f".param vdd={vdd}", ""]


def ladder_lines():
    taps = " ".join(f"tap{k}" for k in range(1, TAPS + 1))
    return ["* LADDER",
            "Vrefp vrefp_source 0 1.2",
            "Vrefn vrefn_source 0 0.4",
            "Rrefp vrefp_source vrefp 1",
            "Rrefn vrefn_source vrefn 1",
            f"Xladder vrefp vrefn 0 {taps} nelta_ladder",
            *(f"Ctap{k} tap{k} 0 5f" for k in range(1, TAPS + 1)), ""]


def source_points():
    """(time, volts) corners of the input: each level minus its step over the track phase's start."""
    points = []
    for index, level in enumerate(LEVELS):
        edge = FIRST_EDGE + index * PERIOD
        step = STEP if index % 2 == 0 else -STEP
        if index == 0:
            points.append((0.0, level - step))
        else:
            change = edge - PERIOD + CHANGE_AFTER
            points += [(change, points[-1][1]), (change + EDGE, level - step)]
        points += [(edge - STEP_LEAD, level - step), (edge - STEP_LEAD + EDGE, level)]
    return points


def clock_points(stop):
    """(time, share of the supply) corners of CLK: low, a short first track phase, then every PERIOD."""
    crossings = [(WARM_UP, 1)]
    while crossings[-1][0] < stop:
        crossings += [(crossings[-1][0] + PERIOD / 2, 0), (crossings[-1][0] + PERIOD, 1)]
    points = [(0.0, 0)]
    for at, level in crossings:
        points += [(at - EDGE / 2, 1 - level), (at + EDGE / 2, level)]
    return points


def th_deck(header, netlist, vdd, bias):
    stop = FIRST_EDGE + (len(LEVELS) - 1) * PERIOD + READ_DELAY + 50e-12
    pwl = " ".join(f"{at * 1e9:.4f}n {volts:.5f}" for at, volts in source_points())
    clock = " ".join(f"{at * 1e9:.4f}n {volts * vdd:.4f}" for at, volts in clock_points(stop))
    lines = include_lines("NELTA params: track-and-hold pole and held error", header, netlist, vdd)
    lines += [
        f'.include "{ROOT / "benches" / "th_load.inc"}"',
        "",
        "* SUPPLY AND BIAS",
        "Vdda vdda 0 {vdd}",
        "Xbias vdda 0 vbn vbp nelta_bias",
        "",
        *ladder_lines(),
        "* INPUT FROM 50 OHM",
        f"Vsource source 0 pwl({pwl})",
        "Rsource source vin 50",
        "",
        "* CLOCK FROM 50 OHM",
        f"Vclk clk_source 0 pwl({clock})",
        "Rclk clk_source clk 50",
        "Xclkgen vdda 0 clk phi_b phi_t phi_r phi_rb phi_l phi_lb nelta_clkgen",
        "* phase loads of the th bench",
        "Cphi_r phi_r 0 500f",
        "Cphi_rb phi_rb 0 506f",
        "Cphi_l phi_l 0 922f",
        "Cphi_lb phi_lb 0 918f",
        "",
        "* TRACK AND HOLD WITH THE SLICES' FRONT ENDS",
        "Xth vdda 0 vin h phi_b phi_t nelta_th",
        "Ch h 0 430f $ wiring, as in the th bench",
        *(f"Xload{k} vdda 0 h tap{k} vbp phi_r th_load_p" for k in range(1, 17)),
        *(f"Xload{k} vdda 0 h tap{k} vbn phi_rb th_load_n" for k in range(17, TAPS + 1)),
        "",
        f".nodeset v(vbn)={bias['vbn']:.5f} v(vbp)={bias['vbp']:.5f}",
        ".nodeset v(phi_b)={vdd} v(phi_t)={vdd} v(phi_r)={vdd} v(phi_lb)={vdd} v(phi_l)=0 v(phi_rb)=0",
        ".options klu",
        "",
        ".control",
        "set num_threads=1",
        "* trtol and the 50 ps cap as in the th bench, whose held values they keep within 0.12 mV of 5 ps steps",
        "option trtol=1",
        "save v(h) v(source) v(clk) v(phi_b)",
        f"tran 5p {stop * 1e9:.4f}n 0 50p",
        "wrdata params_th.txt v(h) v(source) v(clk) v(phi_b)",
        "echo th_done = 1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def load_resistor(kind):
    """W and L of the preamp load XR1 in the slice netlist."""
    text = (ROOT / "spice" / f"nelta_slice_{kind}.spice").read_text()
    found = re.search(r"(?im)^XR1\s.*\bW=(\S+)\s+L=(\S+)", text)
    if not found:
        raise RecordError(f"no load resistor XR1 in nelta_slice_{kind}.spice")
    return found.group(1), found.group(2)


def noise_deck(header, netlist, vdd, bias, integration):
    """Preamp and latch noise of one slice of each type, as the comparator bench estimates them.
    `integration` maps the type to the latch's integration time (s)."""
    (pw, pl), (nw, nl) = load_resistor("p"), load_resistor("n")
    lines = include_lines("NELTA params: comparator noise", header, netlist, vdd)
    lines += [
        "* SUPPLY, BIAS AND TRIM REFERENCE",
        "Vdda vdda 0 {vdd}",
        "Xbias vdda 0 vbn vbp nelta_bias",
        "Xtrimref vdda 0 vbn vbp tap7 tap8 tap23 tap24 trp_p trm_p trp_n trm_n nelta_trimref",
        "",
        *ladder_lines(),
        "* PHASES OF A HIGH CLK: PREAMPS RELEASED, LATCHES DECIDED",
        "Vphi_r phi_r 0 0",
        "Vphi_rb phi_rb 0 {vdd}",
        "Vphi_l phi_l 0 {vdd}",
        "Vphi_lb phi_lb 0 0",
        "",
        "* PREAMP CASES",
        "* H on the slice's own tap from a silent source, which carries the noise analysis' input.",
        "Ehp hp_tap 0 tap16 0 1",
        "Vhp hp hp_tap dc 0 ac 1",
        "Ehn hn_tap 0 tap17 0 1",
        "Vhn hn hn_tap dc 0 ac 1",
        "Xp vdda 0 hp tap16 trp_p trm_p vbn vbp phi_r phi_rb phi_l phi_lb 0 0 0 0 qp nelta_slice_p",
        "Xn vdda 0 hn tap17 trp_n trm_n vbn vbp phi_r phi_rb phi_l phi_lb 0 0 0 0 qn nelta_slice_n",
        "",
        "* LATCH CASES",
        "* Preamp released, latch tail on, the preamp outputs, X1, X2, O1 and O2 held by sources,",
        "* whose X currents carry the difference that the latch integrates.",
        "Vhigh high 0 {vdd}",
        "Xpz vdda 0 tap16 tap16 trp_p trm_p vbn vbp 0 high high 0 0 0 0 0 qpz nelta_slice_p",
        "Vzph xpz.outh 0 0.35 ac 1",
        "Vzpt xpz.outt 0 0.35",
        "Vzpx1 xpz.x1 0 0.3",
        "Vzpx2 xpz.x2 0 0.3",
        "Vzpo1 xpz.o1 0 0",
        "Vzpo2 xpz.o2 0 0",
        "Hzp1 zp1 0 Vzpx1 1k",
        "Hzp2 zp2 0 Vzpx2 1k",
        "Xnz vdda 0 tap17 tap17 trp_n trm_n vbn vbp 0 high high 0 0 0 0 0 qnz nelta_slice_n",
        "Vznh xnz.outh 0 1.5 ac 1",
        "Vznt xnz.outt 0 1.5",
        "Vznx1 xnz.x1 0 {vdd - 0.3}",
        "Vznx2 xnz.x2 0 {vdd - 0.3}",
        "Vzno1 xnz.o1 0 {vdd}",
        "Vzno2 xnz.o2 0 {vdd}",
        "Hzn1 zn1 0 Vznx1 1k",
        "Hzn2 zn2 0 Vznx2 1k",
        "",
        "* LOAD COPIES",
        "* The kit's res_high_po is silent in ngspice, so each load's 4kT/R is added by hand. A copy",
        "* sees its load's own voltage, which gives the load's resistance at the operating point.",
        "Erp rp_drive 0 xp.outh 0 1",
        "Vrp rp_drive rp 0",
        f"Xrp rp 0 0 sky130_fd_pr__res_high_po W={pw} L={pl}",
        "Ern rn_drive 0 vdda xn.outh 1",
        "Vrn rn_drive rn 0",
        f"Xrn rn 0 0 sky130_fd_pr__res_high_po W={nw} L={nl}",
        "Btemp celsius 0 v=temper",
        "",
        "* Each latch starts from one decision, since the balanced one sent every operating point into gmin stepping.",
        f".nodeset v(vbn)={bias['vbn']:.5f} v(vbp)={bias['vbp']:.5f}",
        ".nodeset v(xp.o1)={vdd} v(xp.o2)=0 v(xn.o1)={vdd} v(xn.o2)=0",
        "",
        ".control",
        "set num_threads=1",
        "* KLU has no noise analysis",
        "option sparse",
        "op",
        "let fourkt = 4 * 1.380649e-23 * (v(celsius) + 273.15)",
        "let load_p = v(rp) / abs(i(vrp))",
        "let load_n = v(rn) / abs(i(vrn))",
        "set fourkt = \"$&fourkt\"",
        "set load_p = \"$&load_p\"",
        "set load_n = \"$&load_n\"",
        "let level = (v(xp.outh) + v(xp.outt)) / 2",
        "alter vzph dc = level",
        "alter vzpt dc = level",
        "let level = (v(xn.outh) + v(xn.outt)) / 2",
        "alter vznh dc = level",
        "alter vznt dc = level",
    ]
    # The output noise from 1 kHz to 100 GHz is referred to H through the DC gain, on a log grid
    # of 20 points a decade. Each load adds 4kT/R through the output impedance, taken to follow the gain.
    for kind in ("p", "n"):
        lines += [
            f"noise v(x{kind}.outh, x{kind}.outt) vh{kind} dec 20 1k 100g",
            "setplot previous",
            "let gain = onoise_spectrum / inoise_spectrum",
            "let device = mean(onoise_spectrum^2 * frequency) * length(frequency) * ln(10) / 20",
            f"let load = 2 * $fourkt * $load_{kind} * mean((gain / gain[0])^2 * frequency) * length(frequency) * ln(10) / 20",
            f"let preamp_{kind}_uv = 1e6 * sqrt(device + load) / gain[0]",
            f"print preamp_{kind}_uv",
            "let gain0 = gain[0]",
            f"set gain_{kind} = \"$&gain0\"",
        ]
    # The latch integrates the X current difference for its integration time, a noise bandwidth of 1 / (2 tint).
    for kind in ("p", "n"):
        lines += [
            f"noise v(z{kind}1, z{kind}2) vz{kind}h dec 20 1k 100g",
            "setplot previous",
            f"let band = frequency lt {0.5 / integration[kind]:.6g}",
            "let latch = mean(inoise_spectrum^2 * frequency * band) * length(frequency) * ln(10) / 20",
            f"let latch_{kind}_uv = 1e6 * sqrt(latch) / $gain_{kind}",
            f"print latch_{kind}_uv",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUNS

def run_th(folder, header, netlist, vdd, bias):
    """(bandwidth in GHz, the slowest of the steps; gain error; offset in V)"""
    deck = folder / "params_th.sp"
    deck.write_text(th_deck(header, netlist, vdd, bias))
    text = ngspice.run(deck, folder / "params_th.log")
    ngspice.printed(text, "th_done")
    return th_figures(folder / "params_th.txt", vdd)


def th_figures(record, vdd):
    """(bandwidth in GHz, the slowest of the steps; gain error; offset in V) from the wrdata record of
    H, the source, CLK and PHI_B."""
    time_points, (held, source, clock, bottom) = read_wrdata(record, 4)
    edges = rising_crossings(time_points, clock, vdd / 2)
    edges = edges[edges > WARM_UP + PERIOD / 4]
    expected = FIRST_EDGE + PERIOD * np.arange(len(LEVELS))
    if edges.size != len(LEVELS) or np.max(np.abs(edges - expected)) > 0.2e-9:
        raise RecordError(f"the record has sampling edges at {np.round(edges * 1e9, 3).tolist()} ns, not at "
                          f"{np.round(expected * 1e9, 3).tolist()} ns")
    falls = rising_crossings(time_points, -bottom, -vdd / 2)
    taus, tracked, values = [], [], []
    for index, edge in enumerate(edges):
        step = STEP if index % 2 == 0 else -STEP
        start = edge - STEP_LEAD + EDGE + FIT_GAP
        taus.append(settling_tau(time_points, held, start, edge - FIT_GAP, step))
        after = falls[(falls > edge) & (falls < edge + READ_DELAY)]
        if after.size != 1:
            raise RecordError(f"PHI_B falls {after.size} times between the sampling edge at {edge * 1e9:.3f} ns and the read")
        tracked.append(value_at(time_points, source, after[:1])[0])
        values.append(value_at(time_points, held, [edge + READ_DELAY])[0])
    gain_error, offset = held_line(tracked, values)
    for level, tau, value, seen in zip(LEVELS, taus, values, tracked):
        print(f"at {level:.2f} V: pole {1 / (2 * math.pi * tau) / 1e9:.3f} GHz, held minus input {(value - seen) * 1e3:+.3f} mV")
    return 1 / (2 * math.pi * max(taus)) / 1e9, gain_error, offset


def measured_times(session, names):
    return dict(zip(names, session.values(names)))


def run_decisions(folder, header, netlist, vdd, temp, point, nominal):
    """(tau in s, swing in V) of the slower type, the latch delay in s and each type's latch integration time."""
    taps = [point[f"tap{k}"] for k in range(1, TAPS + 1)]
    zero = {piece.name: 0 for piece in SLICES}
    half = vdd / 2
    with open_search(folder, header, netlist, SLICES, vdd, point, LOADS, "params_decisions") as session:
        searcher = Searcher(session, SLICES, vdd, point, TOLERANCE if nominal else MISMATCH_TOLERANCE)
        searcher.enter(vdd, temp, point, taps)
        windows = {piece.name: (taps[piece.tap - 1], WINDOW) for piece in SLICES}
        thresholds = searcher.thresholds(zero, windows, RESOLUTION)
        for piece in SLICES:
            print(f"threshold of the {piece.kind}-type slice at code 0: {(thresholds[piece.name] - taps[piece.tap - 1]) * 1e3:+.3f} mV from tap {piece.tap}")
        session.command("save v(clk) v(phi_l) v(phi_lb) " + " ".join(f"v(x{piece.name}.o1) v(x{piece.name}.o2)" for piece in SLICES))
        delays = {piece.name: [] for piece in SLICES}
        edges = []
        for overdrive in OVERDRIVES:
            decided = searcher.decide({name: value + overdrive for name, value in thresholds.items()}, zero)
            if not all(decided[piece.name] is True for piece in SLICES):
                raise RecordError(f"no high decision at {overdrive * 1e3:g} mV above the thresholds: {decided}")
            session.command(f"meas tran clock_edge when v(clk)={half:.4f} rise=1",
                            f"meas tran phi_l_edge when v(phi_l)={half:.4f} rise=1",
                            f"meas tran phi_lb_edge when v(phi_lb)={half:.4f} fall=1",
                            *(f"meas tran q_{piece.name}_edge when v(q_{piece.name})={half:.4f} rise=1" for piece in SLICES))
            found = measured_times(session, ["clock_edge", "phi_l_edge", "phi_lb_edge", *(f"q_{piece.name}_edge" for piece in SLICES)])
            latch = found["clock_edge"] + latch_edge(found["clock_edge"], found["phi_l_edge"], found["phi_lb_edge"])
            edges.append(latch - found["clock_edge"])
            for piece in SLICES:
                delays[piece.name].append(found[f"q_{piece.name}_edge"] - latch)
        # The P-type latch outputs reset low and the N-type ones high.
        session.command("let ocm_p = (v(xp.o1) + v(xp.o2)) / 2", "let ocm_n = (v(xn.o1) + v(xn.o2)) / 2",
                        f"meas tran turn_p when ocm_p={LATCH_TURN} rise=1 td={found['phi_lb_edge']:.5g}",
                        f"meas tran turn_n when ocm_n={vdd - LATCH_TURN:.4f} fall=1 td={found['phi_l_edge']:.5g}")
        turns = measured_times(session, ["turn_p", "turn_n"])
        integration = {"p": turns["turn_p"] - found["phi_lb_edge"], "n": turns["turn_n"] - found["phi_l_edge"]}
    if max(edges) - min(edges) > 2e-12:
        raise RecordError(f"the latch clock moved between runs: {[round(edge * 1e12, 1) for edge in edges]} ps")
    laws = []
    for piece in SLICES:
        tau, swing = decision_law(OVERDRIVES, delays[piece.name])
        print(f"{piece.kind}-type slice: decisions " + ", ".join(f"{delay * 1e12:.1f} ps at {overdrive * 1e3:g} mV" for overdrive, delay in zip(OVERDRIVES, delays[piece.name]))
              + f" after the latch edge; tau {tau * 1e12:.2f} ps, swing {swing:.4g} V; latch integration {integration[piece.kind] * 1e12:.1f} ps")
        laws.append((tau, swing))
    for kind, value in integration.items():
        if not 0 < value < PERIOD / 2:
            raise RecordError(f"the {kind}-type latch integrates for {value * 1e12:.1f} ps")
    tau, swing = slower(laws)
    return tau, swing, edges[0], integration


def run_noise(folder, header, netlist, vdd, bias, integration):
    deck = folder / "params_noise.sp"
    deck.write_text(noise_deck(header, netlist, vdd, bias, integration))
    return noise_figures(ngspice.run(deck, folder / "params_noise.log"))


def noise_figures(text):
    """Comparator noise (V rms) from the noise deck's log."""
    preamp = {kind: ngspice.printed(text, f"preamp_{kind}_uv") * 1e-6 for kind in ("p", "n")}
    latch = {kind: ngspice.printed(text, f"latch_{kind}_uv") * 1e-6 for kind in ("p", "n")}
    for kind in ("p", "n"):
        print(f"{kind}-type slice noise: preamp {preamp[kind] * 1e6:.1f} uV, latch {latch[kind] * 1e6:.1f} uV rms")
    return comparator_noise(preamp, latch)


class Stopwatch:
    """CPU time of the simulator runs, printed for each deck."""

    def __init__(self):
        self.last = self.used()

    @staticmethod
    def used():
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        return children.ru_utime + children.ru_stime

    def lap(self, name):
        now = self.used()
        print(f"{name}: {now - self.last:.1f} s of CPU")
        self.last = now


def is_nominal(header):
    """False when the header turns the mismatch on, so the searches take the wider bias tolerance."""
    try:
        switches = re.findall(r"(?im)^\.param\s+mc_mm_switch\s*=\s*(\S+)", Path(header).read_text())
    except OSError as error:
        raise RecordError(f"can't read the header: {error}") from None
    if not switches:
        raise RecordError("the header sets no MC_MM_SWITCH")
    return float(switches[-1]) == 0


def measure(folder, header, netlist, vdd, temp):
    """The model's parameters at one supply and temperature, from the cells and models given."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    nominal = is_nominal(header)
    clock = Stopwatch()
    point = settled_point(folder, header, netlist, vdd, temp)
    clock.lap("bias deck")
    tau, swing, latch_delay, integration = run_decisions(folder, header, netlist, vdd, temp, point, nominal)
    clock.lap("decision deck")
    noise = run_noise(folder, header, netlist, vdd, point, integration)
    clock.lap("noise deck")
    bandwidth, gain_error, offset = run_th(folder, header, netlist, vdd, point)
    clock.lap("track-and-hold deck")
    return Parameters(bandwidth_ghz=bandwidth, held_gain_error=gain_error, held_offset_mv=offset * 1e3,
                      noise_mv=noise * 1e3, tau_ps=tau * 1e12, swing_v=swing, latch_delay_ns=latch_delay * 1e9)


def figures(parameters):
    """The bench's printed figures, in units that read without a prefix."""
    return {"bandwidth_ghz": parameters.bandwidth_ghz,
            "held_gain_error_pct": parameters.held_gain_error * 100,
            "held_offset_mv": parameters.held_offset_mv,
            "noise_uv_rms": parameters.noise_mv * 1e3,
            "decision_tau_ps": parameters.tau_ps,
            "swing_v": parameters.swing_v,
            "latch_delay_ns": parameters.latch_delay_ns}


def main(argv=None):
    argparse.ArgumentParser(prog="python3 -m nelta.params").parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"error: the run's environment lacks {error}", file=sys.stderr)
        return 1
    start = time.monotonic()
    try:
        parameters = measure(folder, header, netlist, vdd, temp)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"simulation: {Stopwatch.used():.1f} s of CPU in {time.monotonic() - start:.1f} s")
    print("model parameters: " + ", ".join(f"{name} {value:.6g}" for name, value in asdict(parameters).items()))
    for name, value in figures(parameters).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
