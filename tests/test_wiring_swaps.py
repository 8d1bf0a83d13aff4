import re
from pathlib import Path

import pytest

from nelta.search import MAGNITUDES_MV
from nelta.wiring import expected_move, pattern, windows

CORE = Path(__file__).resolve().parent.parent / "spice" / "nelta_core.spice"
SLICES = 31
PINS = ("TRIM3", "TRIM2", "TRIM1", "TRIM0")


# NETLIST READING
def joined(text):
    """Netlist lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instances(text):
    """Slice instance lines of the core, split into words, by slice number."""
    found = {}
    for line in joined(text):
        match = re.match(r"Xslice(\d+)\s", line)
        if match:
            found[int(match.group(1))] = line.split()
    return found


def trim_nets(words):
    """Core nets on the slice's TRIM3, TRIM2, TRIM1 and TRIM0 pins, which follow its 12 other inputs."""
    return words[13:17]


def swapped(text, k, bit):
    """The core netlist, continuations joined, with TRIM pins `bit` and `bit` + 1 of slice k exchanged."""
    lines = joined(text)
    words = instances(text)[k]
    nets = trim_nets(words)
    high, low = PINS.index(f"TRIM{bit + 1}"), PINS.index(f"TRIM{bit}")
    nets[high], nets[low] = nets[low], nets[high]
    index = [n for n, line in enumerate(lines) if line.split() == words]
    assert len(index) == 1
    lines[index[0]] = " ".join(words[:13] + nets + words[17:])
    return "\n".join(lines) + "\n"


# CODES THROUGH THE WIRING
def bus(codes):
    """TRIM_0 to TRIM_123 as the bench drives them: sign on bit 3, magnitude on bits 2 to 0 of each slice."""
    levels = {}
    for k, code in enumerate(codes, 1):
        for bit, value in enumerate([abs(code) & 1, abs(code) >> 1 & 1, abs(code) >> 2 & 1, int(code > 0)]):
            levels[f"TRIM_{4 * k - 4 + bit}"] = value
    return levels


def received(text, codes):
    """The code each slice of the netlist receives when the bench applies `codes`."""
    levels = bus(codes)
    result = []
    for k in range(1, SLICES + 1):
        sign, *magnitude = [levels[net] for net in trim_nets(instances(text)[k])]
        value = magnitude[0] * 4 + magnitude[1] * 2 + magnitude[2]
        result.append(value if sign else -value)
    return result


def outside(text, codes):
    """Slices whose nominal threshold, under the code they receive, lies outside their code's window."""
    production = [0] * SLICES
    result = []
    for k, (code, (low, high)) in enumerate(zip(received(text, codes), windows(codes, production)), 1):
        threshold = 0.4 + k * 0.025 + expected_move(code, MAGNITUDES_MV)
        if not low < threshold < high:
            result.append(k)
    return result


# TESTS
def test_the_core_as_drawn_gives_every_slice_its_own_code():
    text = CORE.read_text()
    assert sorted(instances(text)) == list(range(1, SLICES + 1))
    assert received(text, pattern()) == pattern()
    assert outside(text, pattern()) == []


def test_bits_0_and_1_swapped_on_one_slice_fail_the_run():
    text = CORE.read_text()
    k = pattern().index(1) + 1
    changed = swapped(text, k, 0)
    assert received(changed, pattern())[k - 1] == 2
    assert outside(changed, pattern()) == [k]


@pytest.mark.parametrize("bit", [0, 1, 2])
@pytest.mark.parametrize("first, last", [(1, 16), (17, 31)])
def test_a_swap_on_every_slice_of_a_type_fails_the_run(bit, first, last):
    text = CORE.read_text()
    for k in range(first, last + 1):
        text = swapped(text, k, bit)
    failed = outside(text, pattern())
    assert failed and all(first <= k <= last for k in failed)


@pytest.mark.parametrize("bit", [0, 1, 2])
def test_each_swap_is_caught_on_both_slice_types(bit):
    """Every swap is caught on at least one slice of each type when it is made on that slice alone."""
    text = CORE.read_text()
    caught = [k for k in range(1, SLICES + 1) if outside(swapped(text, k, bit), pattern()) == [k]]
    assert any(k <= 16 for k in caught) and any(k >= 17 for k in caught)


CAUGHT = {
    1: {0, 2}, 2: {1, 2}, 3: {1, 2}, 4: set(), 5: set(), 6: set(), 7: set(),
    -1: {0}, -2: {1}, -3: {1}, -4: {2}, -5: {2}, -6: {2}, -7: {2},
}


@pytest.mark.parametrize("code", sorted(CAUGHT))
def test_swaps_that_each_code_catches_on_its_own_slice(code):
    """No code catches all three swaps, and +4 to +7 catch none, so a swap on one slice can pass."""
    text = CORE.read_text()
    k = pattern().index(code) + 1
    assert {bit for bit in (0, 1, 2) if outside(swapped(text, k, bit), pattern()) == [k]} == CAUGHT[code]
