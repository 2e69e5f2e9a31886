"""Measures of the huisarcal converter's codes (product code, with known-answer tests in tests/).

Conventions: 10-bit codes 0..1023; code d is ideal for inputs VREFN1 + d*LSB .. VREFN1 + (d+1)*LSB,
centred at VREFN1 + (d + 0.5)*LSB, with LSB = VF/1024. Every function refuses missing, non-finite or
mis-sized input with a ValueError instead of returning a number.
"""
import math

import numpy as np

BITS = 10
NCODES = 1 << BITS


def _array(name, values, size=None):
    try:
        a = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as e:
        raise ValueError(f"{name}: not numbers ({e})") from None
    if a.ndim != 1 or a.size == 0:
        raise ValueError(f"{name}: expected a non-empty list")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name}: missing or non-finite value")
    if size is not None and a.size != size:
        raise ValueError(f"{name}: {a.size} values, expected {size}")
    return a


def ideal_code(vin, vrefn=0.35, vf=0.6):
    """Ideal (real-valued) code at the input: the code whose centre it is."""
    lsb = vf / NCODES
    return (np.asarray(vin, dtype=float) - vrefn) / lsb - 0.5


def code_error(codes, vin, vrefn=0.35, vf=0.6):
    """Error of each code against the ideal code at its input, in LSB, after removing one fitted offset
    (the least-squares offset: the mean error). Returns (errors, offset)."""
    c = _array("codes", codes)
    v = _array("vin", vin, c.size)
    if np.any((c < 0) | (c > NCODES - 1) | (c != np.round(c))):
        raise ValueError("codes: outside 0..1023 or not whole")
    raw = c - ideal_code(v, vrefn, vf)
    offset = float(np.mean(raw))
    return raw - offset, offset


def worst(values):
    """The value of largest magnitude, with its sign (the first such where two tie)."""
    a = _array("values", values)
    return float(a[int(np.argmax(np.abs(a)))])


def bad_codes(codes, vin, limit=2.0, vrefn=0.35, vf=0.6):
    """Conversions more than `limit` LSB from ideal after the fitted offset; a missing code (None) counts
    as bad. Returns (count, worst error of the delivered codes)."""
    if len(codes) != len(vin) or len(codes) == 0:
        raise ValueError("codes and vin differ in length or are empty")
    got = [(c, v) for c, v in zip(codes, vin) if c is not None]
    missing = len(codes) - len(got)
    if not got:
        return missing, float("nan")
    err, _ = code_error([c for c, _ in got], [v for _, v in got], vrefn, vf)
    return int(np.sum(np.abs(err) > limit)) + missing, worst(err)


def ideal_sum(vin, scale, vrefn=0.35, vf=0.6):
    """Ideal result of a 11-bit (scale 2) or 12-bit (scale 4) mode: floor(scale * x + scale / 8), x the
    input in LSB of the 10-bit scale. The conversions' C0 shifts of 1/8, 3/8, 5/8 and 7/8 LSB add up to it."""
    if scale not in (2, 4):
        raise ValueError(f"scale {scale}: expected 2 or 4")
    x = (np.asarray(vin, dtype=float) - vrefn) / (vf / NCODES)
    return np.floor(scale * x + scale / 8.0)


def sum_error(sums, vin, scale, vrefn=0.35, vf=0.6):
    """Error of each 11- or 12-bit result against ideal_sum, in codes of its own scale, after removing
    one offset fitted on the results themselves (their mean error). Returns (errors, offset)."""
    s = _array("sums", sums)
    v = _array("vin", vin, s.size)
    top = 4095 if scale == 4 else 2046
    if np.any((s < 0) | (s > top) | (s != np.round(s))):
        raise ValueError(f"sums: outside 0..{top} or not whole")
    raw = s - ideal_sum(v, scale, vrefn, vf)
    offset = float(np.mean(raw))
    return raw - offset, offset


def dnl(codes, first=1, last=None, ncodes=NCODES):
    """DNL in LSB of codes first..last from the histogram of a uniform ramp that overdrives both ends
    (the end codes 0 and ncodes - 1 are open-ended and left out). ncodes is 1024 in 10-bit mode,
    2047 and 4093 for the sums of the 11- and 12-bit modes and 4096 in the sub-ranged mode. Returns
    the array of DNL values."""
    if last is None:
        last = ncodes - 2
    c = _array("codes", codes)
    if np.any((c < 0) | (c > ncodes - 1) | (c != np.round(c))):
        raise ValueError(f"codes: outside 0..{ncodes - 1} or not whole")
    hist = np.bincount(c.astype(int), minlength=ncodes)[first:last + 1].astype(float)
    if hist.sum() < 4 * hist.size:
        raise ValueError(f"ramp too short: {int(hist.sum())} hits for {hist.size} codes (at least 4 a code)")
    return hist / hist.mean() - 1.0


def sndr_db(codes, bins_signal=None):
    """SNDR in dB of a coherently sampled sine (an integer number of periods in the record, no window).
    The signal is the largest non-DC bin (or the given bin); everything else but DC is noise and
    distortion."""
    c = _array("codes", codes)
    n = c.size
    if n < 64:
        raise ValueError("record too short for an SNDR")
    spec = np.abs(np.fft.rfft(c - c.mean())) ** 2
    spec[0] = 0.0
    k = int(np.argmax(spec)) if bins_signal is None else int(bins_signal)
    if not 0 < k < spec.size:
        raise ValueError("signal bin outside the spectrum")
    sig = spec[k]
    rest = spec.sum() - sig
    if sig <= 0:
        raise ValueError("no signal in the record")
    if rest <= 0:
        return math.inf
    return 10.0 * math.log10(sig / rest)
