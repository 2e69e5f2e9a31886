"""Known-answer tests of the ramp summary in model/dnl.py."""
import math

import pytest

from model import dnl

VN, VP = 0.35, 0.95
LSB = (VP - VN) / 1024


def ramp(per_lsb, hits=16):
    count = hits * per_lsb * 1032
    low, high = VN - 4 * LSB, VP + 4 * LSB
    return [low + (high - low) * k / (count - 1) for k in range(count)]


def ten_bit(v, shift=0.0):
    return min(1023, max(0, math.floor((v - VN) / LSB + shift)))


def test_ideal_ten_bit_ramp():
    inputs = ramp(1)
    s = dnl.summary([ten_bit(v) for v in inputs], inputs, 0, VN, VP)
    assert abs(s["min"]) < 0.07 and abs(s["max"]) < 0.07
    assert s["missing"] == [] and (s["bottom"], s["top"], s["lost"]) == (0, 1023, 0)
    assert s["bottom_to"] == pytest.approx(1.0, abs=0.07) and s["top_from"] == pytest.approx(1.0, abs=0.07)


def test_wide_and_missing_code_keep_their_places_and_signs():
    inputs = ramp(1)
    codes = [ten_bit(v) for v in inputs]
    codes = [500 if c == 501 else c for c in codes]
    s = dnl.summary(codes, inputs, 0, VN, VP)
    assert s["min"] == pytest.approx(-1.0) and s["min_code"] == 501
    assert s["max"] == pytest.approx(1.0, abs=0.1) and s["max_code"] == 500
    assert s["missing"] == [501]


def test_clipped_twelve_bit_sum():
    inputs = ramp(4, hits=4)
    codes = [sum(ten_bit(v, (2 * k + 1) / 8) for k in range(4)) for v in inputs]
    s = dnl.summary(codes, inputs, 2, VN, VP)
    assert abs(s["min"]) < 0.3 and abs(s["max"]) < 0.3 and s["missing"] == []
    assert (s["top"], s["lost"]) == (4092, 3)
    assert s["top_from"] == pytest.approx(1.125, abs=0.07)
    assert s["bottom_to"] == pytest.approx(0.125, abs=0.07)


def test_offset_moves_the_ends_with_its_sign():
    inputs = ramp(1)
    s = dnl.summary([ten_bit(v, -2.0) for v in inputs], inputs, 0, VN, VP)
    assert s["bottom_to"] == pytest.approx(3.0, abs=0.07) and s["top_from"] == pytest.approx(-1.0, abs=0.07)


def test_garbled_input_fails():
    inputs = ramp(1)
    codes = [ten_bit(v) for v in inputs]
    with pytest.raises(ValueError):
        dnl.summary(codes[:-1], inputs, 0, VN, VP)
    with pytest.raises(ValueError):
        dnl.summary(codes[:-1] + [float("nan")], inputs, 0, VN, VP)
    with pytest.raises(ValueError):
        dnl.summary(codes[:100], inputs[:100], 0, VN, VP)
