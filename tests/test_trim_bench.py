import pytest

from nelta import RecordError
from nelta.search import CodeSearch, move, run_parallel
from nelta.trim import is_nominal, residual_window


def test_the_nominal_run_is_told_by_seed_and_header_together():
    assert is_nominal("", "* tt\n.param MC_MM_SWITCH=0\n.option seed=1\n")
    assert not is_nominal("7", "* tt\n.param MC_MM_SWITCH=1\n.option seed=7\n")
    with pytest.raises(RecordError):
        is_nominal("", ".param MC_MM_SWITCH=1\n")
    with pytest.raises(RecordError):
        is_nominal("3", ".option seed=3\n")


@pytest.mark.parametrize("offset_mv", [-20.1, -7.3, -1.0, 0.4, 2.2, 9.9])
def test_the_residual_window_holds_the_production_code_threshold(offset_mv):
    tap, threshold = 0.8, 0.8 + offset_mv * 1e-3
    search = CodeSearch(tap)

    def decide(held, codes):
        return {"s": held["s"] > threshold + move(codes["s"])}

    run_parallel({"s": search}, decide)
    center, width = residual_window(search, tap, 0)
    found = threshold + move(search.code)
    assert center - width <= found <= center + width
