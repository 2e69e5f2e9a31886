"""Known-answer tests of measure/adc.py: each catches a factor of 2, a swapped sign or edge, a worst
picked in one order only, and missing or garbled input."""
import math

import numpy as np
import pytest

from measure import adc

VF, VN = 0.6, 0.35
LSB = VF / 1024


def centres(codes):
    return [VN + (c + 0.5) * LSB for c in codes]


CODES = [24, 31, 32, 100, 255, 256, 383, 384, 511, 512, 575, 576, 700, 767, 768, 999]


def test_ideal_codes_have_no_error():
    err, off = adc.code_error(CODES, centres(CODES))
    assert np.allclose(err, 0, atol=1e-9) and abs(off) < 1e-9


def test_offset_is_removed_with_its_sign():
    err, off = adc.code_error([c + 3 for c in CODES], centres(CODES))
    assert off == pytest.approx(3.0) and np.allclose(err, 0, atol=1e-9)
    _, off = adc.code_error([c - 3 for c in CODES], centres(CODES))
    assert off == pytest.approx(-3.0)


def test_one_code_off_keeps_its_sign_and_size():
    codes = list(CODES)
    codes[5] += 4
    err, off = adc.code_error(codes, centres(CODES))
    assert off == pytest.approx(4 / 16)
    assert err[5] == pytest.approx(4 - 4 / 16)
    assert adc.worst(err) == pytest.approx(3.75)
    codes[5] -= 8
    err, _ = adc.code_error(codes, centres(CODES))
    assert adc.worst(err) == pytest.approx(-3.75)


def test_gain_error_of_two_is_seen():
    codes = [min(1023, 2 * c) for c in CODES]
    n, w = adc.bad_codes(codes, centres(CODES))
    assert n >= 10 and abs(w) > 100


def test_worst_in_both_orders():
    assert adc.worst([1.0, -3.0, 2.0]) == -3.0
    assert adc.worst([2.0, -3.0, 1.0]) == -3.0
    assert adc.worst([-1.0, 3.0, -2.0]) == 3.0
    assert adc.worst([-2.0, 3.0, -1.0]) == 3.0


def test_bad_codes_counts_missing_and_far():
    codes = list(CODES)
    codes[0] = None
    codes[1] += 6
    n, _ = adc.bad_codes(codes, centres(CODES))
    assert n == 2
    n, _ = adc.bad_codes(list(CODES), centres(CODES))
    assert n == 0


@pytest.mark.parametrize("bad", [[], [1, 2], [float("nan")] * 16, ["x"] * 16, [1024] * 16, [-1] * 16, [1.5] * 16])
def test_garbled_codes_fail(bad):
    with pytest.raises(ValueError):
        adc.code_error(bad, centres(CODES))


def test_length_mismatch_fails():
    with pytest.raises(ValueError):
        adc.code_error(CODES, centres(CODES)[:-1])


def ramp(widths):
    """Codes of a ramp where code k is hit widths[k] times."""
    return np.repeat(np.arange(1024), widths)


def test_dnl_of_uniform_ramp_is_zero():
    d = adc.dnl(ramp(np.full(1024, 8)))
    assert np.allclose(d, 0)


def test_dnl_wide_and_missing_code_with_signs():
    w = np.full(1024, 8)
    w[300] = 16      # twice as wide: +1
    w[301] = 0       # missing: -1
    d = adc.dnl(ramp(w))
    assert d[300 - 1] == pytest.approx(1.0, abs=0.01)
    assert d[301 - 1] == pytest.approx(-1.0, abs=0.01)
    assert adc.worst(d) in (pytest.approx(1.0, abs=0.01), pytest.approx(-1.0, abs=0.01))


def test_dnl_worst_in_both_orders():
    w = np.full(1024, 8)
    w[100] = 12      # +0.5
    w[900] = 2       # -0.75
    assert adc.worst(adc.dnl(ramp(w))) == pytest.approx(-0.75, abs=0.01)
    w = np.full(1024, 8)
    w[100] = 2
    w[900] = 12
    assert adc.worst(adc.dnl(ramp(w))) == pytest.approx(-0.75, abs=0.01)


def test_dnl_short_or_garbled_ramp_fails():
    with pytest.raises(ValueError):
        adc.dnl(np.arange(1024))
    with pytest.raises(ValueError):
        adc.dnl([1, 2, float("nan")] * 3000)


def test_dnl_of_a_12_bit_ramp_and_its_range():
    w = np.full(4093, 4)
    w[2000] = 8      # +1
    w[3000] = 2      # -0.5
    d = adc.dnl(np.repeat(np.arange(4093), w), ncodes=4093)
    assert d.size == 4091
    assert d[2000 - 1] == pytest.approx(1.0, abs=0.01)
    assert d[3000 - 1] == pytest.approx(-0.5, abs=0.01)
    with pytest.raises(ValueError):
        adc.dnl(np.repeat(np.arange(4096), 4))
    with pytest.raises(ValueError):
        adc.dnl(np.repeat(np.arange(4094), 4), ncodes=4093)


SUM_CODES = [24, 575, 576, 999]


def test_ideal_sums_at_code_centres():
    v = centres(SUM_CODES)
    assert list(adc.ideal_sum(v, 4)) == [4 * c + 2 for c in SUM_CODES]
    assert list(adc.ideal_sum(v, 2)) == [2 * c + 1 for c in SUM_CODES]


def test_ideal_sum_steps_at_the_shifted_thresholds():
    # 12-bit: a step each quarter LSB, the first 1/8 LSB below a code edge
    lo, hi = VN + (100 - 0.126) * LSB, VN + (100 - 0.124) * LSB
    assert adc.ideal_sum([lo, hi], 4).tolist() == [399, 400]
    lo, hi = VN + (100 + 0.374) * LSB, VN + (100 + 0.376) * LSB
    assert adc.ideal_sum([lo, hi], 4).tolist() == [401, 402]
    # 11-bit: half-LSB steps, the first 1/8 LSB below a code edge
    lo, hi = VN + (100 - 0.126) * LSB, VN + (100 - 0.124) * LSB
    assert adc.ideal_sum([lo, hi], 2).tolist() == [199, 200]


def test_sum_error_offset_sign_and_size():
    v = centres(SUM_CODES)
    ideal = [4 * c + 2 for c in SUM_CODES]
    err, off = adc.sum_error([s + 5 for s in ideal], v, 4)
    assert off == pytest.approx(5.0) and np.allclose(err, 0)
    err, off = adc.sum_error([s - 5 for s in ideal], v, 4)
    assert off == pytest.approx(-5.0)
    sums = list(ideal)
    sums[1] += 8
    err, off = adc.sum_error(sums, v, 4)
    assert off == pytest.approx(2.0) and err[1] == pytest.approx(6.0) and adc.worst(err) == pytest.approx(6.0)
    sums[1] -= 16
    err, _ = adc.sum_error(sums, v, 4)
    assert adc.worst(err) == pytest.approx(-6.0)


def test_sum_error_sees_a_10_bit_result_in_place_of_a_sum():
    v = centres(SUM_CODES)
    err, _ = adc.sum_error(SUM_CODES, v, 4)
    assert max(abs(e) for e in err) > 100


@pytest.mark.parametrize("bad", [[], [1, 2, 3], [float("nan")] * 4, ["x"] * 4, [4096] * 4, [-1] * 4, [1.5] * 4])
def test_garbled_sums_fail(bad):
    with pytest.raises(ValueError):
        adc.sum_error(bad, centres(SUM_CODES), 4)


def test_sum_of_11_bit_range_and_scale():
    with pytest.raises(ValueError):
        adc.sum_error([2047] * 4, centres(SUM_CODES), 2)
    with pytest.raises(ValueError):
        adc.ideal_sum(centres(SUM_CODES), 3)


def quantised_sine(amp_dbfs, n=4096, cycles=127, noise_lsb=0.0, seed=1):
    rng = np.random.default_rng(seed)
    t = np.arange(n)
    amp = 512 * 10 ** (amp_dbfs / 20)
    x = 511.5 + amp * np.sin(2 * np.pi * cycles * t / n) + rng.normal(0, noise_lsb, n)
    return np.clip(np.round(x), 0, 1023)


def test_sndr_of_ideal_10_bit_quantiser():
    # 6.02 N + 1.76 dB at full scale, less the 0.5 dB back-off
    assert adc.sndr_db(quantised_sine(-0.5)) == pytest.approx(61.96 - 0.5, abs=0.6)


def test_sndr_with_known_noise():
    # quantisation 1/12 LSB^2 plus 1 LSB rms of added noise: 10 log10(P / (1/12 + 1))
    p = (512 * 10 ** (-0.5 / 20)) ** 2 / 2
    want = 10 * math.log10(p / (1 / 12 + 1))
    assert adc.sndr_db(quantised_sine(-0.5, noise_lsb=1.0)) == pytest.approx(want, abs=0.5)


def test_sndr_sees_halved_amplitude():
    a = adc.sndr_db(quantised_sine(-0.5))
    b = adc.sndr_db(quantised_sine(-6.5))
    assert a - b == pytest.approx(6.0, abs=0.8)


def test_sndr_garbled_fails():
    with pytest.raises(ValueError):
        adc.sndr_db([1, 2, 3])
    with pytest.raises(ValueError):
        adc.sndr_db([float("nan")] * 100)
