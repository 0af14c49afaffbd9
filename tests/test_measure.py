import math

import numpy as np
import pytest
from scipy.optimize import brentq

from longem.measure import MeasureError, loop_margins

F = np.logspace(0, 9, 9 * 20 + 1)    # 20 points a decade, as on the bench


def sampled(gain, poles=(), zeros=(), right_zeros=(), frequencies=F):
    jf = 1j * frequencies
    loop_gain = np.full(frequencies.shape, gain, dtype=complex)
    for zero in zeros:
        loop_gain *= 1 + jf / zero
    for zero in right_zeros:
        loop_gain *= 1 - jf / zero
    for pole in poles:
        loop_gain /= 1 + jf / pole
    return loop_gain


# HAND VALUES
# Poles and zeros are given in Hz, so every factor is (1 + jf/p), and the phase of
# each is an arctangent that needs no unwrapping. Every value below is exact, in
# closed form, with no A >> 1 approximation.

def two_pole(ugf, margin, p1=1e3):
    """Gain and p2 of A/((1 + jf/p1)(1 + jf/p2)) that put the crossing at ugf with the given margin."""
    p2 = ugf / math.tan(math.radians(180 - margin) - math.atan(ugf / p1))
    gain = math.hypot(1, ugf / p1) * math.hypot(1, ugf / p2)
    return gain, p2


# Both dip loops have |T| = A (1 + (f/z)^2) / sqrt(1 + (f/p)^2), which falls through
# unity after p and rises through it again after z. |T| = 1 is a quadratic in f^2.
# With the double zero in the left half-plane the phase leads at the upper crossing,
# and with one of them mirrored into the right half-plane the phase stays at the
# pole's own lag, which is largest at the upper crossing.
DIP = dict(gain=3.0, zero=30e6, pole=1e6)


def dip_crossings(gain, zero, pole):
    squares = np.roots([(gain / zero**2) ** 2, 2 * gain**2 / zero**2 - 1 / pole**2, gain**2 - 1])
    return np.sqrt(np.sort(squares.real))


def dip_margins(gain, zero, pole, right_half):
    crossings = dip_crossings(gain, zero, pole)
    lead = 0 if right_half else 2 * np.degrees(np.arctan(crossings / zero))
    return crossings, 180 - np.degrees(np.arctan(crossings / pole)) + lead


# Three equal poles at p lag 3 atan(f/p). The lag is 240 deg at f = p tan 80, where
# |T| = 1 needs A = 1/cos^3(80). The lag is 180 deg at f = p sqrt(3), where |T| = A/8,
# so the gain margin is 20 log10(8/A).
TRIPLE = 100e3


# MARGINS

@pytest.mark.parametrize("right_half, least", [(False, 0), (True, 1)], ids=["lower", "upper"])
def test_least_of_two_crossings(right_half, least):
    crossings, hand = dip_margins(**DIP, right_half=right_half)
    assert int(np.argmin(hand)) == least

    right_zeros = (DIP["zero"],) if right_half else ()
    zeros = (DIP["zero"],) * (2 - len(right_zeros))
    margins = loop_margins(F, sampled(DIP["gain"], (DIP["pole"],), zeros, right_zeros))

    assert margins.crossings == 2
    assert margins.pm_deg == pytest.approx(hand[least], abs=0.1)
    assert margins.ugf_hz == pytest.approx(crossings[least], rel=0.01)


def test_margin_keeps_its_sign():
    gain = math.cos(math.radians(80)) ** -3
    margins = loop_margins(F, sampled(gain, (TRIPLE,) * 3))

    assert margins.pm_deg == pytest.approx(-60, abs=0.1)
    assert margins.ugf_hz == pytest.approx(TRIPLE * math.tan(math.radians(80)), rel=0.01)


@pytest.mark.parametrize("margin", [44.9, 45.1])
def test_margin_near_45(margin):
    ugf = 1.06e6    # between the samples at 1 MHz and 1.12 MHz
    gain, p2 = two_pole(ugf, margin)
    margins = loop_margins(F, sampled(gain, (1e3, p2)))

    assert margins.pm_deg == pytest.approx(margin, abs=0.1)
    assert (margins.pm_deg >= 45) == (margin >= 45)
    assert margins.ugf_hz == pytest.approx(ugf, rel=0.01)
    assert margins.gain_margin_db is None


def test_gain_margin():
    gain = 4.0
    margins = loop_margins(F, sampled(gain, (TRIPLE,) * 3))

    assert margins.gain_margin_db == pytest.approx(20 * math.log10(8 / gain), abs=0.1)


# Two loops whose phase passes -180 deg more than once. Minimum-phase, four poles
# at 1 kHz and three zeros at 10 kHz, the lag passes 180 deg going down and again
# coming back, and |T| is largest at the lower passage. An all-pass section
# (1 - jf/a)/(1 + jf/a) adds 2 atan(f/a) of lag with no change of |T|, so with
# a pole at 100 Hz, one all-pass at 1 kHz, two zeros at 30 kHz and two poles at
# 10 MHz, |T| is largest at the third and highest passage. The passages are
# found with brentq on the sum of arctangents, which needs no unwrapping.
PASSAGES = {
    "lower": dict(gain=2.0, poles=(1e3,) * 4, zeros=(1e4,) * 3, allpass=()),
    "upper": dict(gain=1.5, poles=(1e2, 1e7, 1e7), zeros=(3e4,) * 2, allpass=(1e3,)),
}


def passages(gain, poles, zeros, allpass):
    def lag(f):
        return (sum(math.degrees(math.atan(f / zero)) for zero in zeros)
                - sum(math.degrees(math.atan(f / pole)) for pole in poles)
                - sum(2 * math.degrees(math.atan(f / corner)) for corner in allpass) + 180)

    def magnitude(f):
        return (gain * math.prod(math.hypot(1, f / zero) for zero in zeros)
                / math.prod(math.hypot(1, f / pole) for pole in poles))

    grid = np.logspace(0, 9, 9001)
    signs = np.sign([lag(f) for f in grid])
    found = [brentq(lag, grid[number], grid[number + 1])
             for number in np.nonzero(np.diff(signs))[0]]
    return [-20 * math.log10(magnitude(f)) for f in found]


@pytest.mark.parametrize("case, least", [("lower", 0), ("upper", 2)])
def test_least_gain_margin_of_several_passages(case, least):
    loop = PASSAGES[case]
    hand = passages(**loop)
    assert int(np.argmin(hand)) == least
    gain = sampled(loop["gain"], loop["poles"], loop["zeros"])
    for corner in loop["allpass"]:
        gain *= (1 - 1j * F / corner) / (1 + 1j * F / corner)

    assert loop_margins(F, gain).gain_margin_db == pytest.approx(min(hand), abs=0.1)


# EXACTLY UNITY
# Loops sampled a decade apart from 1 kHz to 10 MHz, in which |T| comes down to
# exactly 1 (the samples -1j and -0.6 - 0.8j have a magnitude of exactly 1.0). A
# sample at exactly 1 is not above unity, so a touch reads as two crossings at that
# sample and a plateau as one crossing at each end. The lag at -0.6 - 0.8j is
# 180 - atan(4/3) deg, a margin of 53.13 deg, which is the least in every case.
# The later crossing of "touch_then_cross", where |T| falls from 10 to 0.1 at
# -90 deg, is at 10^6.5 Hz with 90 deg.
DECADES = np.logspace(3, 7, 5)
LAG_53 = 0.6 - 0.8j
LAG_90 = -1j
LAG_127 = -0.6 - 0.8j
UNITY = {
    "touch": ([100 * LAG_53, 10 * LAG_90, LAG_127, 10 * LAG_127, 100 * LAG_127],
              1e5, 2),
    "touch_then_cross": ([100 * LAG_53, 10 * LAG_90, LAG_127, 10 * LAG_90, 0.1 * LAG_90],
                         1e5, 3),
    "plateau": ([100 * LAG_53, 10 * LAG_90, LAG_90, LAG_127, 10 * LAG_127],
                1e6, 2),
}


@pytest.mark.parametrize("case", UNITY)
def test_margin_at_exactly_unity(case):
    samples, ugf, crossings = UNITY[case]
    loop_gain = np.array(samples)
    assert 1.0 in np.abs(loop_gain)

    margins = loop_margins(DECADES, loop_gain)

    assert margins.pm_deg == pytest.approx(math.degrees(math.atan(4 / 3)), abs=1e-9)
    assert margins.ugf_hz == pytest.approx(ugf, rel=1e-9)
    assert margins.crossings == crossings
    assert margins.gain_margin_db is None


# REFUSED LOOPS

@pytest.mark.parametrize("frequencies, loop_gain, message", [
    (F, sampled(0.5, (1e3,)), "never crosses unity"),
    (F, sampled(-10.0, (1e3,)), "negative-feedback"),
    (F, np.where(F > 1e4, np.nan, sampled(1e3, (1e3,))), "finite"),
    (F[::-1], sampled(1e3, (1e3,), frequencies=F[::-1]), "increasing"),
    (F, sampled(1e3, (1e3,))[:-1], "181 frequencies but 180"),
    ([], [], "no samples"),
], ids=["below-unity", "positive-feedback", "nan", "decreasing", "unequal", "empty"])
def test_refused(frequencies, loop_gain, message):
    with pytest.raises(MeasureError, match=message):
        loop_margins(frequencies, loop_gain)
