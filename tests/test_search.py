import math

import pytest

from nelta import RecordError
from nelta.bias import BIAS_NODES, MISMATCH_TOLERANCE, bias_errors, check_started, read_point
from nelta.search import (CodeSearch, MAGNITUDES_MV, Slice, ThresholdSearch, check_end, classify, how_it_ended, move,
                          read_decision, run_parallel, stop_conditions)
from nelta.session import read_values

VDD = 1.8


def comparator(thresholds, magnitudes=MAGNITUDES_MV):
    """A decide() for slices whose threshold at a code is their code-0 threshold plus the nominal move."""
    calls = []

    def decide(held, codes):
        calls.append((dict(held), dict(codes)))
        return {name: held[name] > thresholds[name] + move(codes.get(name, 0), magnitudes) for name in thresholds}
    return decide, calls


# DECISION READING

@pytest.mark.parametrize("q, expected", [(1.79, True), (0.01, False), (-0.002, False)])
def test_q_at_a_rail_is_a_decision(q, expected):
    assert read_decision(q, VDD) is expected


@pytest.mark.parametrize("q", [0.9, 1.2, float("nan"), None, "1.8"])
def test_q_between_the_rails_or_garbled_is_no_decision(q):
    with pytest.raises(RecordError):
        read_decision(q, VDD)


def test_a_transient_that_stopped_early_fails():
    check_end(4.5e-9, 4.5e-9)
    with pytest.raises(RecordError):
        check_end(1.2e-9, 4.5e-9)
    with pytest.raises(RecordError):
        check_end(float("nan"), 4.5e-9)


def test_a_low_q_before_the_latch_decided_is_no_low_decision():
    # Q is still low 1.2 ns into the cycle with both latch outputs in reset: hundreds of points, no decision.
    with pytest.raises(RecordError):
        classify("p", 0.0, 1.8, 1.8, VDD, complete=False)
    with pytest.raises(RecordError):
        classify("n", 0.0, 0.0, 0.0, VDD, complete=False)


def test_a_stop_on_a_decision_reads_the_latch_and_q_together():
    assert classify("p", 0.0, 1.8, 0.0, VDD, complete=False) is False
    assert classify("p", 1.5, 0.0, 1.8, VDD, complete=False) is True
    assert classify("p", 1.5, 0.31, 1.68, VDD, complete=False) is True  # late, the latch already resetting
    assert classify("n", 0.0, 0.0, 1.8, VDD, complete=False) is False
    assert classify("n", 1.5, 1.8, 0.0, VDD, complete=False) is True
    with pytest.raises(RecordError):
        classify("p", 0.0, 0.0, 1.8, VDD, complete=False)  # latch high, Q not yet up
    with pytest.raises(RecordError):
        classify("p", 1.5, 1.8, 0.0, VDD, complete=False)  # Q high against a low latch


def test_a_complete_cycle_reads_q_alone():
    assert classify("p", 1.79, 1.8, 1.8, VDD, complete=True) is True
    assert classify("n", 0.0, 0.0, 0.0, VDD, complete=True) is False


def test_how_a_transient_ended():
    assert how_it_ended("13: condition met: stop  when v(xp.a2) < 0.3 when v(q_n) > 1.2\ntran simulation interrupted") == "decision"
    assert how_it_ended("5: condition met: stop  when time > 4.5e-09\ntran simulation interrupted") == "time"
    assert how_it_ended("No. of Data Rows : 460") == "end"
    with pytest.raises(RecordError):
        how_it_ended("doAnalyses: Too many iterations without convergence\ntran simulation interrupted")


def test_stops_cover_every_pair_of_decisions():
    stops = stop_conditions([Slice("p", "p", 16), Slice("n", "n", 17)], VDD)
    assert len(stops) == 4
    assert all(stop.startswith("stop when ") and stop.count(" when ") in (2, 3, 4) for stop in stops)


def test_values_are_read_back_in_order():
    text = "ngspice 3 -> print x\ntime[last] = 4.500000e-09\nv(q_p)[last] = 1.79e+00\n"
    assert read_values(text, ["v(q_p)[last]", "time[last]"]) == [1.79, 4.5e-9]
    with pytest.raises(RecordError):
        read_values(text, ["v(q_n)[last]"])
    with pytest.raises(RecordError):
        read_values("v(q_p)[last] = nan\n", ["v(q_p)[last]"])


# WIDENING RULE

def test_a_threshold_inside_its_window_is_found_without_widening():
    decide, calls = comparator({"p": 0.7912})
    search = ThresholdSearch(0.791, 3.2e-3, 0.1e-3)
    run_parallel({"p": search}, decide)
    assert search.widenings == 0
    assert len(calls) == search.steps == 6
    assert abs(search.threshold - 0.7912) <= 0.1e-3


def test_a_threshold_outside_its_window_is_found_after_widening():
    decide, calls = comparator({"p": 0.800})
    search = ThresholdSearch(0.791, 3.2e-3, 0.1e-3)
    run_parallel({"p": search}, decide)
    assert search.widenings == 1
    assert abs(search.threshold - 0.800) <= 0.1e-3


def test_the_last_allowed_window_may_still_find_the_threshold():
    # Found in the window of the last widening: no error, since the limit applies only to widening again.
    decide, _ = comparator({"p": 0.791 + 0.0045})
    search = ThresholdSearch(0.791, 1e-3, 0.1e-3, limit=2)
    run_parallel({"p": search}, decide)
    assert search.widenings == 2
    assert abs(search.threshold - 0.7955) <= 0.1e-3


def test_no_threshold_names_the_window_searched():
    decide, _ = comparator({"p": 0.9})
    search = ThresholdSearch(0.791, 1e-3, 0.1e-3, limit=2)
    with pytest.raises(RecordError, match=r"\+- 4.00 mV"):
        run_parallel({"p": search}, decide)


def test_finished_slices_wait_for_the_others():
    decide, calls = comparator({"p": 0.7912, "n": 0.830})
    searches = {"p": ThresholdSearch(0.791, 3.2e-3, 0.1e-3), "n": ThresholdSearch(0.816, 3.2e-3, 0.1e-3)}
    run_parallel(searches, decide)
    assert searches["p"].widenings == 0 and searches["n"].widenings > 0
    assert abs(searches["n"].threshold - 0.830) <= 0.1e-3
    assert calls[-1][0]["p"] == calls[5][0]["p"]


# PRODUCTION SEARCH

@pytest.mark.parametrize("offset_mv", [-60, -20.1, -7.3, -1.0, 0.4, 2.2, 9.9, 25, 60])
def test_production_code_is_the_nearest_and_never_beyond_seven(offset_mv):
    tap = 0.8
    decide, calls = comparator({"s": tap + offset_mv * 1e-3})
    search = CodeSearch(tap)
    run_parallel({"s": search}, decide)
    assert len(calls) == 5
    assert all(-7 <= codes["s"] <= 7 for _, codes in calls)
    residuals = {code: abs(offset_mv * 1e-3 + move(code)) for code in range(-7, 8)}
    best = min(residuals.values())
    assert residuals[search.code] == pytest.approx(best, abs=1e-12)


def test_moves_follow_the_graded_magnitudes():
    assert move(0) == 0
    assert move(-3) == pytest.approx(-3 * 3.7e-3)
    assert move(8) == move(7) == pytest.approx(11.5 * 3.7e-3)


# BIAS CHECK

SETTLED = {"vbn": 0.704, "vbp": 0.729, "trp_p": 0.353, "trm_p": 0.303, "trp_n": 1.653, "trm_n": 1.582}


def test_the_settled_bias_passes_and_a_mismatch_move_only_in_a_sample_run():
    assert bias_errors(SETTLED, SETTLED) == []
    moved = {node: value + (0.015 if node.startswith("vb") else 0.07) for node, value in SETTLED.items()}
    assert bias_errors(moved, SETTLED, MISMATCH_TOLERANCE) == []
    assert len(bias_errors(moved, SETTLED)) == 4


def test_the_low_current_state_fails():
    low = dict(SETTLED, vbp=0.86, trp_p=0.01, trm_p=0.01)
    errors = bias_errors(low, SETTLED, MISMATCH_TOLERANCE)
    assert [error.split()[0] for error in errors] == ["vbp", "trp_p", "trm_p"]


def test_a_missing_or_garbled_bias_value_fails():
    with pytest.raises(RecordError):
        bias_errors({node: SETTLED[node] for node in BIAS_NODES[:-1]}, SETTLED)
    assert bias_errors(dict(SETTLED, vbn=math.nan), SETTLED)


def test_bias_deck_output_is_read_and_a_stalled_loop_refused():
    lines = [f"v({node}) = {value:.10e}" for node, value in SETTLED.items()]
    lines += [f"v(tap{k}) = {0.4 + 0.025 * k:.10e}" for k in range(1, 32)]
    point = read_point("\n".join(lines))
    assert point["tap16"] == pytest.approx(0.8)
    check_started(point, 1.8)
    with pytest.raises(RecordError):
        check_started(dict(point, trp_p=0.0), 1.8)
    with pytest.raises(RecordError):
        read_point("\n".join(lines[:-1]))
    with pytest.raises(RecordError):
        read_point("\n".join(lines + ["v(vbn) = garbled"]))


# NO DECISION

def test_a_balanced_sr_latch_after_the_cycle_is_no_decision():
    # ss_cold sample 27 of the trim bench: Q at 0.945 V at 4.5 ns with the latch back in reset.
    assert classify("p", 0.945, 1.712, 1.704, 1.71, complete=True) is None
    assert classify("n", 0.9, 0.0, 0.01, VDD, complete=True) is None
    with pytest.raises(RecordError):
        classify("p", 0.945, 0.0, 1.71, 1.71, complete=True)  # the latch still deciding


def test_no_decision_ends_a_narrow_search_at_the_held_input():
    search = ThresholdSearch(0.791, 3.2e-3, 0.1e-3)
    for high in (True, False, True, False, True):
        search.record(high)
    held = search.held
    search.record(None)
    assert search.done and search.metastable and search.threshold == held


def test_no_decision_in_a_wide_window_fails():
    search = ThresholdSearch(0.791, 3.2e-3, 0.1e-3)
    with pytest.raises(RecordError, match="lost its gain"):
        search.record(None)


def test_no_decision_in_the_production_search_reads_low():
    search = CodeSearch(0.8)
    search.record(None)
    assert search.high == 0 and search.low == -8


def test_a_stop_level_met_is_read_as_decided():
    # ss_hot sample 21 of the trim bench stopped with A2 at 0.29074 V, past a stop level of 0.291 V.
    for vdd in (1.71, 1.8, 1.89):
        stops = " ".join(stop_conditions([Slice("p", "p", 16)], vdd))
        low = float(stops.split("v(xp.a2) < ")[1].split()[0])
        high = float(stops.split("v(xp.a1) > ")[1].split()[0])
        assert classify("p", 0.0, high + 1e-6, low - 1e-6, vdd, complete=False) is False
