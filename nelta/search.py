"""Threshold and production-code searches of comparator slices, run in one interactive deck so a sample's mismatch holds."""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import LEVELS, RecordError
from .bias import BIAS_NODES, TOLERANCE, bias_errors, settled_point
from .session import Session, temperatures

SLICES = LEVELS - 1
STEPS = 4

# Threshold move of each magnitude code (bits 2:0) at 27 C and 1.8 V: the slices' graded finger
# units times the bit-0 step that the trim bench gives its nominal drawn slices at tt (3.57 mV
# PMOS-input, 3.81 mV NMOS-input). The last production decision is taken half the gap between two
# codes above the tap.
UNITS = (0, 1, 2, 3, 4.5, 6.5, 9.5, 11.5)
UNIT_MV = 3.7
MAGNITUDES_MV = tuple(round(units * UNIT_MV, 3) for units in UNITS)

# Bit-0 step of each slice type for centring search windows (drawn slices, about).
TYPE_UNIT_MV = {"p": 3.6, "n": 4.0}

# One decision is one clock cycle from the reset phase, CLK rising at 0.1 ns. The drawn PMOS-input
# slice at ss and 1.71 V sets Q after 2.5 ns, and the SR latch holds it to the next rising edge.
CYCLE = 4.5e-9
PERIOD = 5e-9

# A clocked transient stops after this many clock cycles at most.
CLOCKED_CYCLES = 32

# Held inputs of a clocked transient's first cycle above those of its first decision
WAKE = 25e-3

# Fixed time step of a decision. The production search of the converter's nominal slices takes
# 20 ps, which gave the same 31 codes as 10 ps on the tt, ss and ff models. Thresholds keep 10 ps:
# at 20 ps one ff_hot trim sample at code 6 read its offset after trim 0.57 mV high.
STEP = 10e-12
PRODUCTION_STEP = 20e-12

# A threshold search may widen its window this many times, each time twice as wide.
WIDENINGS = 5

# The tap a slice sees in a search deck must lie within this of the reference tap it is judged against.
TAP_TOLERANCE = 2e-3

# A slice whose SR latch is left between the rails at the end of a cycle was held at its threshold, to
# within the search interval, which must then be this narrow. Wider, the slice has lost its gain.
METASTABLE_SPAN = 1e-3


# PURE SEARCH LOGIC

def move(code, magnitudes=MAGNITUDES_MV):
    """Nominal threshold move in volts of a signed code, codes beyond -7 .. 7 taken as the end codes."""
    code = max(-7, min(7, code))
    return math.copysign(magnitudes[abs(code)], code) * 1e-3


def read_decision(q, level):
    """True for Q high, False for Q low. Q between the rails or not a number is no decision."""
    if not isinstance(q, (int, float)) or q != q:
        raise RecordError(f"Q reads {q!r}")
    if q > 0.8 * level:
        return True
    if q < 0.2 * level:
        return False
    raise RecordError(f"Q ends at {q:.3f} V, between the rails of {level:g} V")


def check_end(end, stop):
    """A decision counts only when its transient reached its end time."""
    if not end == end or end < stop * (1 - 1e-6):
        raise RecordError(f"a transient stopped at {end * 1e9:.3f} ns of {stop * 1e9:.3f} ns")


class ThresholdSearch:
    """Bisection of one slice's threshold in a window, widened about the edge it ends on."""

    def __init__(self, center, width, resolution, limit=WIDENINGS):
        self.width = width
        self.steps = max(1, math.ceil(math.log2(2 * width / resolution)))
        self.limit, self.widenings = limit, 0
        self.metastable = False
        self.first_center = center
        self._open(center)

    def _open(self, center):
        self.center = center
        self.low, self.high = center - self.width, center + self.width
        self.left = self.steps

    @property
    def done(self):
        return self.left == 0

    @property
    def held(self):
        return (self.low + self.high) / 2

    @property
    def threshold(self):
        if not self.done:
            raise RecordError("the threshold search has not finished")
        return (self.low + self.high) / 2

    def record(self, high):
        """Q high puts the threshold below the held input, and no decision (None) puts it at the held input."""
        if self.done:
            raise RecordError("a decision for a finished threshold search")
        if high is None:
            if (self.high - self.low) / 2 > METASTABLE_SPAN:
                raise RecordError(f"no decision at {self.held * 1e3:.3f} mV with the threshold still "
                                  f"+- {(self.high - self.low) / 2 * 1e3:.2f} mV away, so the slice has lost its gain")
            self.low = self.high = self.held
            self.left = 0
            self.metastable = True
            return
        if high:
            self.high = self.held
        else:
            self.low = self.held
        self.left -= 1
        if self.left:
            return
        below, above = self.low == self.center - self.width, self.high == self.center + self.width
        if not (below or above):
            return
        # The window held no threshold: only now does the limit apply.
        if self.widenings == self.limit:
            raise RecordError(f"no threshold within {self.center * 1e3:.2f} mV +- {self.width * 1e3:.2f} mV, "
                              f"the widest of {self.widenings + 1} windows from {self.first_center * 1e3:.2f} mV")
        edge = self.low if below else self.high
        self.widenings += 1
        self.width *= 2
        self.steps += 1
        self._open(edge)


class CodeSearch:
    """Production code of one slice: four decisions at the tap bisect -8 .. 8 for the lowest code that
    leaves Q low, never applying a code outside -7 .. 7. The fifth applies that code half the gap to the
    code below it above the tap, and Q high there keeps it as the nearer of the two."""

    def __init__(self, tap, magnitudes=MAGNITUDES_MV):
        self.tap, self.magnitudes = tap, magnitudes
        self.low, self.high = -8, 8
        self.n = 0
        self.last = None

    @property
    def done(self):
        return self.n > STEPS

    @property
    def code_and_held(self):
        if self.n < STEPS:
            return (self.low + self.high) // 2, self.tap
        held = self.tap + 0.5 * (move(self.high, self.magnitudes) - move(self.low, self.magnitudes))
        return self.high - (self.high > 7), held

    @property
    def gap(self):
        """Nominal threshold gap between the two bracketing codes."""
        return move(self.high, self.magnitudes) - move(self.low, self.magnitudes)

    @property
    def code(self):
        if not self.done:
            raise RecordError("the production search has not finished")
        final = self.high if self.last else self.low
        return max(-7, min(7, final))

    def record(self, high):
        """No decision (None) leaves the threshold at the held input, where either code is as near, and is
        taken as Q low."""
        if self.done:
            raise RecordError("a decision for a finished production search")
        high = bool(high)
        if self.n < STEPS:
            code = (self.low + self.high) // 2
            if high:
                self.low = code
            else:
                self.high = code
        self.last = high
        self.n += 1


def run_parallel(searches, decide, codes=None):
    """Runs searches of several slices together, one transient a decision for all of them.
    `decide(held, codes)` returns {slice: Q high}. Finished slices keep their last inputs."""
    held = {name: None for name in searches}
    applied = dict(codes or {})
    while not all(search.done for search in searches.values()):
        for name, search in searches.items():
            if search.done:
                continue
            if isinstance(search, CodeSearch):
                applied[name], held[name] = search.code_and_held
            else:
                held[name] = search.held
        decisions = decide(held, applied)
        for name, search in searches.items():
            if not search.done:
                if name not in decisions:
                    raise RecordError(f"no decision of slice {name}")
                search.record(decisions[name])
    return searches


# DECKS

@dataclass
class Slice:
    name: str
    kind: str  # "p" or "n"
    tap: int

    @property
    def cell(self):
        return f"nelta_slice_{self.kind}"


def production_slices():
    return [Slice(f"s{k}", "p" if k <= 16 else "n", k) for k in range(1, SLICES + 1)]


@dataclass
class Loads:
    """Phase loads of the slices that a deck does not place, and each slice's Q load."""
    absent_p: int = 0
    absent_n: int = 0
    q: str = "10f"
    wire: float = 100e-15

    # A drawn slice loads its own latch clock with about 44 fF (PMOS-input, PHI_LB) or 42 fF (NMOS-input,
    # PHI_L) of rails, tail and reset gates, its own reset phase with 18 fF and the other two with 10 fF.
    def phases(self):
        p, n = self.absent_p, self.absent_n
        return {"phi_r": self.wire + 18e-15 * p + 10e-15 * n, "phi_rb": self.wire + 10e-15 * p + 18e-15 * n,
                "phi_l": self.wire + 10e-15 * p + 42e-15 * n, "phi_lb": self.wire + 43.9e-15 * p + 10e-15 * n}


def search_deck(header, netlist, slices, vdd, bias, loads=Loads(), title="NELTA comparator slice search", hold_q=True):
    """The slices with bias, trim reference, clock generator and ladder, set up for `vdd` and the settled `bias`.

    With `hold_q`, every Q starts low. Decks that stop on decisions need it, and for 31 slices it takes
    the operating point of a transient from about 6 s to 40 s (mismatch sample at tt)."""
    ladder_taps = sorted({7, 8, 23, 24, *(piece.tap for piece in slices)})
    taps = " ".join(f"tap{k}" for k in range(1, SLICES + 1))
    lines = [
        title,
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        "* START: SUPPLY AND SETTLED BIAS, CHANGED WITH A RESET",
        f".param vdd={vdd}",
        ".param " + " ".join(f"set_{node}={bias[node]:.6f}" for node in BIAS_NODES),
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
        "",
        "* PHASE LOADS",
        "Cphi_b phi_b 0 100f $ T/H and wire",
        "Cphi_t phi_t 0 100f",
        *(f"C{phase} {phase} 0 {farads * 1e15:.0f}f" for phase, farads in loads.phases().items()),
        "",
        "* LADDER",
        "Vrefp vrefp_source 0 1.2",
        "Vrefn vrefn_source 0 0.4",
        "Rrefp vrefp_source vrefp 1",
        "Rrefn vrefn_source vrefn 1",
        f"Xladder vrefp vrefn 0 {taps} nelta_ladder",
        *(f"Ctap{k} tap{k} 0 5f" for k in ladder_taps),
        "",
        "* SLICES",
        "* Each slice has its own held input from 50 ohm on 1 pF.",
    ]
    for piece in slices:
        name = piece.name
        bits = " ".join(f"b_{name}_{bit}" for bit in (3, 2, 1, 0))
        lines += [
            f"Vh_{name} h_{name}_source 0 0.8",
            f"Rh_{name} h_{name}_source h_{name} 50",
            f"Ch_{name} h_{name} 0 1p",
            *(f"Vb_{name}_{bit} b_{name}_{bit} 0 0" for bit in (3, 2, 1, 0)),
            f"X{name} vdda 0 h_{name} tap{piece.tap} trp_{piece.kind} trm_{piece.kind} vbn vbp phi_r phi_rb phi_l phi_lb {bits} q_{name} {piece.cell}",
            f"Cq_{name} q_{name} 0 {loads.q}",
        ]
    lines += [
        "",
        "* OPERATING POINT",
        "* The bias starts from its settled values, since at ss_cold the PMOS loop can otherwise land in its",
        "* low-current state and take hundreds of ns to start.",
        ".nodeset " + " ".join(f"v({node})={{set_{node}}}" for node in BIAS_NODES),
        ".nodeset v(phi_b)={vdd} v(phi_t)={vdd} v(phi_r)={vdd} v(phi_lb)={vdd} v(phi_l)=0 v(phi_rb)=0",
        *(["* Each Q is held low, so a decision shows as Q rising."] if hold_q else []),
        *(f".ic v(q_{piece.name})=0 v(x{piece.name}.qb)={{vdd}}" for piece in slices if hold_q),
        "* Newton from the nodesets alone never converged, so the operating point goes straight to gmin stepping.",
        ".options klu noopiter",
        "",
        ".control",
        "set num_threads=1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# RUNS

@dataclass
class Phase:
    vdd: float
    temp: float
    bias: dict
    taps: list  # reference taps, T1 first
    first: bool = True


def stop_conditions(slices, vdd):
    """Stops once every slice has decided: Q near the supply, or the latch outputs of a low decision (Q stays low).
    The PMOS-input slice's NAND latch resets on A2 falling, the NMOS-input slice's NOR latch on A2 rising."""
    # The stops ask for more than classify() reads as decided, since a stop is met at the first point past its level.
    high, low = f"{0.8 * vdd:.3f}", f"{0.15 * vdd:.3f}"
    cases = []
    for piece in slices:
        x = f"x{piece.name}"
        if piece.kind == "p":
            quiet = f"v({x}.a2) < {low} when v({x}.a1) > {high}"
        else:
            quiet = f"v({x}.a2) > {high} when v({x}.a1) < {low}"
        cases.append([f"v(q_{piece.name}) > {0.85 * vdd:.3f}", quiet])
    combinations = [[]]
    for options in cases:
        combinations = [done + [option] for done in combinations for option in options]
    return ["stop when " + " when ".join(parts) for parts in combinations]


def latch_state(kind, a1, a2, vdd):
    """True where the latch outputs show a high decision, False for a low one, None before either."""
    first, second = (a1, a2) if kind == "p" else (a2, a1)
    if first < 0.17 * vdd and second > 0.78 * vdd:
        return True
    if second < 0.17 * vdd and first > 0.78 * vdd:
        return False
    return None


def classify(kind, q, a1, a2, vdd, complete):
    """Q at a rail at the end of the cycle is the decision, and Q between the rails there with the latch back
    in reset is none (None): the latch resolved so late that it left the SR latch balanced. A transient
    stopped on a decision has one where Q is high, or where Q is low and the latch outputs show a low
    decision. A high decision can come so late that the latch is already resetting when Q gets there."""
    for value in (q, a1, a2):
        if not isinstance(value, (int, float)) or value != value:
            raise RecordError(f"a slice output reads {value!r}")
    if complete:
        resting = (a1 > 0.9 * vdd and a2 > 0.9 * vdd) if kind == "p" else (a1 < 0.1 * vdd and a2 < 0.1 * vdd)
        if 0.2 * vdd <= q <= 0.8 * vdd and resting:
            return None
        return read_decision(q, vdd)
    latch = latch_state(kind, a1, a2, vdd)
    if q > 0.8 * vdd and latch is not False:
        return True
    if q < 0.2 * vdd and latch is False:
        return False
    raise RecordError(f"the transient stopped before a {kind}-type slice decided (Q {q:.3f} V, A1 {a1:.3f} V, A2 {a2:.3f} V)")


def how_it_ended(text):
    """'decision' for a stop once every slice decided, 'time' for the stop at the end of the cycle, 'end' for
    a transient that ran to its stop time. An interrupt without a stop is a failure."""
    met = re.findall(r"(?m)^\s*\d+: condition met: stop\s+when (.*)$", text)
    if met:
        return "time" if met[-1].strip().startswith("time") else "decision"
    if re.search(r"(?i)simulation interrupted|Too many iterations without convergence", text):
        raise RecordError("a transient was interrupted without reaching a stop")
    return "end"


@dataclass
class Searcher:
    """Decisions of the slices of one search deck, each a transient over one clock cycle."""
    session: Session
    slices: list
    vdd: float
    bias: dict
    tolerance: dict = field(default_factory=lambda: dict(TOLERANCE))
    phase: Phase = None
    transients: int = 0
    codes: dict = field(default_factory=dict)
    step: float = STEP

    def __post_init__(self):
        # The deck starts at these, so the first phase needs no reset.
        self.loaded = (self.vdd, tuple(self.bias[node] for node in BIAS_NODES))
        self.stops = len(self.slices) <= 3

    def enter(self, vdd, temp, bias, taps):
        """Supply, temperature and bias nodesets of the next decisions. A reset returns the temperature to
        the corner's, so the temperature is set after it."""
        session = self.session
        wanted = (vdd, tuple(bias[node] for node in BIAS_NODES))
        if wanted != self.loaded:
            session.command(f"alterparam vdd = {vdd}", *(f"alterparam set_{node} = {bias[node]:.6f}" for node in BIAS_NODES), "reset")
            self.loaded = wanted
        nodes = ["vdda", *BIAS_NODES, *sorted({f"tap{piece.tap}" for piece in self.slices}),
                 *(f"q_{piece.name} x{piece.name}.a1 x{piece.name}.a2" for piece in self.slices)]
        # A stop met on a transient's last point leaves its pause pending, and the next transient then
        # halts at its first point, so the last stop on time comes 0.1 ns before the end.
        stops = [*stop_conditions(self.slices, vdd), f"stop when time > {CYCLE:g}"] if self.stops else []
        session.command(f"option temp = {temp}", "delete all", "save " + " ".join(nodes), *stops)
        session.note(f"phase at {vdd} V and {temp} C")
        self.phase = Phase(vdd, temp, bias, taps)
        self.codes = {}

    def settings(self, held, codes):
        """The alter commands that apply the codes and held inputs which changed."""
        settings = []
        for piece in self.slices:
            name = piece.name
            code = codes.get(name, 0)
            if self.codes.get(name) != code:
                magnitude = abs(code)
                bits = {3: code > 0, 2: magnitude >> 2 & 1, 1: magnitude >> 1 & 1, 0: magnitude & 1}
                settings += [f"alter vb_{name}_{bit} dc = {self.phase.vdd * bool(value)}" for bit, value in bits.items()]
                self.codes[name] = code
            if held.get(name) is not None:
                settings.append(f"alter vh_{name} dc = {held[name]:.7f}")
        return settings

    def decide(self, held, codes):
        phase, session = self.phase, self.session
        settings = self.settings(held, codes)
        if settings:
            session.command(*settings)
        stop = CYCLE + 0.1e-9 if self.stops else CYCLE
        text = session.command("destroy all", f"tran {self.step:g} {stop:g} 0 {self.step:g}")
        self.transients += 1
        seen = temperatures(text)
        if not seen or any(abs(value - phase.temp) > 0.01 for value in seen):
            raise RecordError(f"a decision ran at {seen} C, not {phase.temp:g} C")
        ended = how_it_ended(text)
        return self.read(CYCLE, ended != "decision")

    def read(self, stop, complete):
        """The decisions at the last point of the transient, which must have reached `stop` when `complete`."""
        phase, session = self.phase, self.session
        session.command("let last = length(time) - 1")
        names = ["time[last]", "v(vdda)[last]"]
        for piece in self.slices:
            names += [f"v(q_{piece.name})[last]", f"v(x{piece.name}.a1)[last]", f"v(x{piece.name}.a2)[last]"]
        end, supply, *outputs = session.values(names)
        if complete:
            check_end(end, stop)
        if abs(supply - phase.vdd) > 1e-6:
            raise RecordError(f"the supply is {supply:g} V, not {phase.vdd:g} V")
        decisions = {}
        for index, piece in enumerate(self.slices):
            if complete and 0.2 * phase.vdd <= outputs[3 * index] <= 0.8 * phase.vdd:
                session.note(f"slice {piece.name} left Q at {outputs[3 * index]:.3f} V")
            q, a1, a2 = outputs[3 * index:3 * index + 3]
            try:
                decisions[piece.name] = classify(piece.kind, q, a1, a2, phase.vdd, complete)
            except RecordError as error:
                raise RecordError(f"slice {piece.name} at {end * 1e9:.3f} ns: {error}") from None
        if phase.first:
            self.check_start()
            phase.first = False
        return decisions

    def check_start(self):
        """The bias and the taps that the first decision of a phase started from, against the settled values.

        The operating point is checked, not the end of the decision: there the 31 slices of the production
        search have kicked TRP_P 72 mV above its settled value (tt), which says nothing of the start.
        """
        phase, session = self.phase, self.session
        seen = dict(zip(BIAS_NODES, session.values([f"v({node})[0]" for node in BIAS_NODES])))
        session.note("bias at the operating point: " + " ".join(f"{node} {seen[node]:.4f}" for node in BIAS_NODES))
        errors = bias_errors(seen, phase.bias, self.tolerance)
        if errors:
            raise RecordError(f"the bias at {phase.vdd:g} V and {phase.temp:g} C is not the settled one: {'; '.join(errors)}")
        worst = 0
        for piece in self.slices:
            seen, = session.values([f"v(tap{piece.tap})[0]"])
            reference = phase.taps[piece.tap - 1]
            report = f"tap {piece.tap} at {phase.vdd:g} V and {phase.temp:g} C: reference {reference:.5f} V, seen {seen:.5f} V"
            session.note(report)
            if len(self.slices) <= 3:
                print(report)
            if abs(seen - reference) > TAP_TOLERANCE:
                raise RecordError(f"{report}, more than {TAP_TOLERANCE * 1e3:g} mV apart")
            worst = max(worst, abs(seen - reference))
        if len(self.slices) > 3:
            print(f"taps at {phase.vdd:g} V and {phase.temp:g} C: within {worst * 1e3:.3f} mV of the reference taps")

    def codes_at_taps(self, magnitudes=MAGNITUDES_MV):
        """Production codes, each slice bisected at its reference tap."""
        searches = {piece.name: CodeSearch(self.phase.taps[piece.tap - 1], magnitudes) for piece in self.slices}
        return run_parallel(searches, self.decide)

    def thresholds(self, codes, windows, resolution):
        """Thresholds of the slices at fixed codes, each searched in its window (center, half-width)."""
        searches = {name: ThresholdSearch(center, width, resolution) for name, (center, width) in windows.items()}
        count = self.transients
        run_parallel(searches, self.decide, codes)
        self.session.note(f"{self.transients - count} decisions, widenings " + " ".join(f"{name} {search.widenings}" for name, search in searches.items())
                          + "".join(f", {name} ended on no decision" for name, search in searches.items() if search.metastable))
        return {name: search.threshold for name, search in searches.items()}


class ClockedSearcher(Searcher):
    """Decisions of the slices of one search deck, one clock cycle each, in one transient a phase.

    The transient pauses at the end of every cycle, where the decisions are read and the held inputs
    and codes of the next cycle are set, so only the first decision of a phase pays for an operating
    point, and each decision sees the kicks of the cycles before it, as in the converter. The time
    step is bounded by `largest`, which the quiet reset phase runs at."""

    cycles: int = 0
    limit: int = CLOCKED_CYCLES
    largest: float = None

    def __post_init__(self):
        super().__post_init__()
        self.stops = False

    def enter(self, vdd, temp, bias, taps):
        """Each phase starts a transient of its own from the operating point."""
        if self.cycles and (vdd, tuple(bias[node] for node in BIAS_NODES)) == self.loaded:
            # a stop can't be set before the time where the last phase paused
            self.session.command("reset")
        super().enter(vdd, temp, bias, taps)
        self.cycles = 0

    def advance(self):
        """Runs the transient on to the end of the next clock cycle."""
        phase, session = self.phase, self.session
        if self.cycles == self.limit:
            raise RecordError(f"a transient at {phase.vdd:g} V and {phase.temp:g} C needs more than {self.limit} clock cycles")
        end = self.cycles * PERIOD + CYCLE
        session.command("delete all", f"stop when time > {end:g}")
        if self.cycles == 0:
            text = session.command(f"tran {self.step:g} {self.limit * PERIOD:g} 0 {self.largest or self.step:g}")
        else:
            text = session.command("resume")
        self.cycles += 1
        session.note(f"cycle {self.cycles} paused at {end * 1e9:.2f} ns")
        seen = temperatures(text)
        if any(abs(value - phase.temp) > 0.01 for value in seen) or (self.cycles == 1 and not seen):
            raise RecordError(f"a decision ran at {seen} C, not {phase.temp:g} C")
        if how_it_ended(text) != "time":
            raise RecordError(f"cycle {self.cycles} did not pause at {end * 1e9:.2f} ns")
        return end

    def decide(self, held, codes):
        if self.cycles == 0:
            # Without Q held low the SR latches leave the operating point between the rails, and a
            # first decision near a threshold can leave one there (slice 6 of an ss_cold sample), so a
            # first cycle an LSB above every held input sets them before any decision is read.
            lead = {name: value + WAKE for name, value in held.items() if value is not None}
            self.session.command(*self.settings(lead, codes))
            self.advance()
        settings = self.settings(held, codes)
        if settings:
            self.session.command(*settings)
        end = self.advance()
        self.transients += 1
        return self.read(end, complete=True)


def open_search(folder, header, netlist, slices, vdd, bias, loads=Loads(), name="search", hold_q=True):
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(search_deck(Path(header).resolve(), Path(netlist).resolve(), slices, vdd, bias, loads, hold_q=hold_q))
    return Session(deck, folder / f"{name}.log")


# PRODUCTION SEARCH OF THE CONVERTER

def run_search(folder, header, netlist, magnitudes=MAGNITUDES_MV):
    """Production codes of the 31 nominal slices at 27 C and 1.8 V, each at its own tap. Slice 1 first."""
    point = settled_point(folder, header, netlist, 1.8, 27)
    taps = [point[f"tap{k}"] for k in range(1, SLICES + 1)]
    slices = production_slices()
    # Nothing stops on a decision, so Q need not start low, which makes each operating point about
    # seven times cheaper; the 31 codes of a mismatch sample at tt came out the same either way.
    with open_search(folder, header, netlist, slices, 1.8, point, hold_q=False) as session:
        searcher = Searcher(session, slices, 1.8, point, step=PRODUCTION_STEP)
        searcher.enter(1.8, 27, point, taps)
        searches = searcher.codes_at_taps(magnitudes)
        codes = [searches[piece.name].code for piece in slices]
        session.note("production codes " + " ".join(map(str, codes)))
    return codes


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
