import pytest

from nelta import RecordError
from nelta.convert import bias_nodesets, check_start

SETTLED = {"vbn": 0.740, "vbp": 0.540, "trp_p": 0.240, "trm_p": 0.188, "trp_n": 1.610, "trm_n": 1.543}


def log(values):
    return "".join(f"first_{node}           =  {value:.6e}\n" for node, value in values.items())


def test_a_start_near_the_settled_bias_passes():
    seen = check_start(log(SETTLED | {"trp_p": 0.289, "vbp": 0.531}), SETTLED)
    assert seen["trp_p"] == pytest.approx(0.289)


@pytest.mark.parametrize("node, value", [("vbp", 0.86), ("trp_p", 0.01), ("trm_p", 0.0), ("vbn", 0.70)])
def test_a_loop_away_from_its_settled_value_fails(node, value):
    with pytest.raises(RecordError, match=node):
        check_start(log(SETTLED | {node: value}), SETTLED)


def test_a_missing_or_garbled_value_fails():
    values = dict(SETTLED)
    del values["trm_n"]
    with pytest.raises(RecordError):
        check_start(log(values), SETTLED)
    with pytest.raises(RecordError):
        check_start(log(SETTLED).replace("1.610000e+00", "nan-ish"), SETTLED)


def test_nodesets_carry_every_settled_value():
    text = "\n".join(bias_nodesets(SETTLED))
    for node, value in SETTLED.items():
        assert f"v(xcore.{node})={value:.5f}" in text
