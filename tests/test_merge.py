import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import merge  # noqa: E402

CASE = (ROOT / "tests" / "cases" / "merge_fingers.spice").read_text()


def devices(text):
    found = {}
    for line in text.splitlines():
        device = merge.transistor(line)
        if device:
            name, nets, _, params = device
            found[name] = (nets, {k: merge.number(v) for k, v in params.items() if k != "pre_layout"})
    return found


def test_fingers_drawn_either_way_round_become_one_device():
    text, (count, written) = merge.merge(CASE)
    assert (count, written) == (7, 5)
    nets, params = devices(text)["X1"]
    assert nets == ["f1", "INN", "tail", "VSS"]
    assert params["w"] == pytest.approx(20e-6) and params["ng"] == 2
    # X2 has its drain on tail, so its drain area joins X1's source area
    assert params["ad"] == pytest.approx(2e-12 + 5e-12)
    assert params["as"] == pytest.approx(1e-12 + 9e-12)
    assert params["pd"] == pytest.approx(4e-6 + 7e-6)
    assert params["ps"] == pytest.approx(3e-6 + 11e-6)
    assert "X2" not in devices(text)


def test_other_length_or_finger_width_stays_apart():
    found = devices(merge.merge(CASE)[0])
    assert found["X3"][1]["ng"] == 1 and found["X3"][1]["w"] == pytest.approx(10e-6)
    assert found["X4"][1]["l"] == pytest.approx(2e-6)
    assert found["X5"][1]["w"] == pytest.approx(5e-6)


def test_shorted_dummy_dropped_and_gated_one_kept():
    found = devices(merge.merge(CASE)[0])
    assert "X6" not in found
    assert found["X7"][0] == ["tail", "VDD", "tail", "VSS"]


def test_other_lines_kept_before_ends():
    text = merge.merge(CASE)[0]
    assert "X8 INP VSS cap_cmim l=40u w=40u" in text and "C1 f1 VSS 12.5f" in text
    lines = text.splitlines()
    assert lines[-1] == ".ends pair"
    assert all(i < lines.index(".ends pair") for i, l in enumerate(lines) if re.match(r"X\d+ ", l))


def test_suffixes_read():
    assert merge.number("1.14964m") == pytest.approx(1.14964e-3)
    assert merge.number("2meg") == pytest.approx(2e6)
    assert merge.number("3e-6") == pytest.approx(3e-6)


@pytest.mark.parametrize("bad", [
    "X1 a g s VSS sg13_lv_nmos w=1u l=0.5u as=1q",
    "X1 a g s VSS sg13_lv_nmos w=1u l=0.5u m=2",
    "X1 a g s VSS sg13_lv_nmos l=0.5u",
    "X1 a g s VSS sg13_lv_nmos w=1u l=0.5u ps",
])
def test_garbled_lines_fail(bad):
    with pytest.raises(merge.MergeError):
        merge.merge(f".subckt c a g s VSS\n{bad}\n.ends c\n")


def test_transistor_outside_a_subcircuit_fails():
    with pytest.raises(merge.MergeError):
        merge.merge("X1 a g s VSS sg13_lv_nmos w=1u l=0.5u\n")
