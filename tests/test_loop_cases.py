import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from longem import probe
from longem.measure import MeasureError
from longem.spice import SpiceError

CASES = Path(__file__).resolve().parent / "cases"
LOOP_PARAM = re.compile(r"^(gain|idc|pole\d+|zero\d+|rzero\d+)$")


def case(name):
    """The deck of a loop case and the loop it declares in its .param lines."""
    text = (CASES / name / "loop.spice").read_text()
    declared = {}
    for line in text.splitlines():
        match = re.match(r"\.param\s+(\w+)\s*=\s*(\S+)\s*$", line.strip(), re.IGNORECASE)
        if match and LOOP_PARAM.match(match[1].lower()):
            declared[match[1].lower()] = float(match[2])
    return text, declared


def factors(declared, prefix):
    return [value for key, value in declared.items() if re.fullmatch(prefix + r"\d+", key)]


# HAND VALUES
# T(f) = gain prod(1 + jf/zero) prod(1 - jf/rzero) / prod(1 + jf/pole), with every
# corner in Hz. The phase is the sum of the factors' arctangents, which needs no
# unwrapping, so the margin at a crossing is 180 deg plus that sum.

def hand_magnitude(declared, f):
    return (abs(declared["gain"])
            * math.prod(math.hypot(1, f / zero) for zero in factors(declared, "zero"))
            * math.prod(math.hypot(1, f / zero) for zero in factors(declared, "rzero"))
            / math.prod(math.hypot(1, f / pole) for pole in factors(declared, "pole")))


def hand_phase(declared, f):
    return (sum(math.degrees(math.atan(f / zero)) for zero in factors(declared, "zero"))
            - sum(math.degrees(math.atan(f / zero)) for zero in factors(declared, "rzero"))
            - sum(math.degrees(math.atan(f / pole)) for pole in factors(declared, "pole")))


def hand_crossings(declared):
    """Unity crossings of |T| over the sweep and the phase margin at each."""
    def level(f):
        return math.log10(hand_magnitude(declared, f))

    grid = np.logspace(0, 9, 9001)
    signs = np.sign([level(f) for f in grid])
    crossings = [brentq(level, grid[number], grid[number + 1])
                 for number in np.nonzero(np.diff(signs))[0]]
    return crossings, [180 + hand_phase(declared, f) for f in crossings]


def hand_gain_margins(declared):
    """Gain margin (dB) at every frequency where the phase passes -180 deg."""
    def lag(f):
        return hand_phase(declared, f) + 180

    grid = np.logspace(0, 9, 9001)
    signs = np.sign([lag(f) for f in grid])
    passages = [brentq(lag, grid[number], grid[number + 1])
                for number in np.nonzero(np.diff(signs))[0]]
    return [-20 * math.log10(hand_magnitude(declared, f)) for f in passages]


# MARGINS

@pytest.mark.parametrize("name, least", [("loop_dip_lower", 0), ("loop_dip_upper", 1)])
def test_least_of_two_crossings(tmp_path, name, least):
    text, declared = case(name)
    crossings, hand = hand_crossings(declared)
    assert len(crossings) == 2
    assert abs(hand[0] - hand[1]) > 10
    assert int(np.argmin(hand)) == least

    margins = probe.measure(tmp_path, text).margins()

    assert margins.crossings == 2
    assert margins.pm_deg == pytest.approx(hand[least], abs=0.1)
    assert margins.ugf_hz == pytest.approx(crossings[least], rel=0.01)


def test_margin_keeps_its_sign(tmp_path):
    text, declared = case("loop_lag_240")
    crossings, hand = hand_crossings(declared)
    assert len(crossings) == 1
    assert hand[0] == pytest.approx(-60, abs=1e-3)

    margins = probe.measure(tmp_path, text).margins()

    assert margins.pm_deg == pytest.approx(hand[0], abs=0.1)
    assert margins.pm_deg < 0
    assert margins.ugf_hz == pytest.approx(crossings[0], rel=0.01)

    # The lag is 180 deg at f = pole sqrt(3), where |T| = gain/8.
    gain_margins = hand_gain_margins(declared)
    assert gain_margins == pytest.approx([20 * math.log10(8 / declared["gain"])], abs=1e-6)
    assert margins.gain_margin_db == pytest.approx(gain_margins[0], abs=0.1)


@pytest.mark.parametrize("name, margin", [("loop_pm_44p9", 44.9), ("loop_pm_45p1", 45.1)])
def test_margin_near_45(tmp_path, name, margin):
    text, declared = case(name)
    crossings, hand = hand_crossings(declared)
    assert len(crossings) == 1
    assert hand[0] == pytest.approx(margin, abs=1e-3)

    loop = probe.measure(tmp_path, text)
    margins = loop.margins()

    # The crossing must fall between two samples, so the interpolation is exercised.
    assert np.min(np.abs(loop.frequencies / crossings[0] - 1)) > 0.01
    assert margins.pm_deg == pytest.approx(hand[0], abs=0.1)
    assert (margins.pm_deg >= 45) == (margin >= 45)
    assert margins.ugf_hz == pytest.approx(crossings[0], rel=0.01)


# REFUSED LOOPS

def test_below_unity(tmp_path):
    text, declared = case("loop_below_unity")
    assert hand_crossings(declared)[0] == []
    assert hand_magnitude(declared, 1.0) < 1

    loop = probe.measure(tmp_path, text)

    with pytest.raises(MeasureError, match="never crosses unity"):
        loop.margins()


def test_positive_feedback(tmp_path):
    text, declared = case("loop_positive_feedback")
    assert declared["gain"] < -1

    loop = probe.measure(tmp_path, text)

    with pytest.raises(MeasureError, match="negative-feedback"):
        loop.margins()


# DC CURRENT IN THE PROBE

@pytest.mark.parametrize("name", ["loop_dc_1p1na", "loop_dc_minus_1p1na"])
def test_probe_dc_over_limit(tmp_path, name):
    text, declared = case(name)
    assert abs(declared["idc"]) > probe.DC_LIMIT

    with pytest.raises(MeasureError, match="nA at DC"):
        probe.measure(tmp_path, text)


def test_probe_dc_inside_limit(tmp_path):
    text, declared = case("loop_dc_0p9na")
    assert abs(declared["idc"]) < probe.DC_LIMIT
    crossings, hand = hand_crossings(declared)
    assert len(crossings) == 1

    loop = probe.measure(tmp_path, text)
    margins = loop.margins()

    assert loop.probe_dc == pytest.approx(declared["idc"], rel=1e-3)
    assert margins.pm_deg == pytest.approx(hand[0], abs=0.1)
    assert margins.ugf_hz == pytest.approx(crossings[0], rel=0.01)


# GARBLED INPUT

@pytest.mark.parametrize("name", ["loop_garbled_driver", "loop_garbled_section"])
def test_garbled_element(tmp_path, name):
    text, _ = case(name)

    with pytest.raises(SpiceError, match="is not a valid .* line, ignored"):
        probe.measure(tmp_path, text)


DC = " pg              i(vprobe)\n 0.00000000e+00  0.00000000e+00\n"
VOLTAGE_HEADER = " frequency       v(pg)           v(pg)           v(pg_driver)    v(pg_driver)\n"
CURRENT = (" frequency       i(vprobe)       i(vprobe)       v(pg)           v(pg)"
           "           v(pg_driver)    v(pg_driver)\n"
           " 1.00000000e+00 -5.00000000e-01  0.00000000e+00  5.00000000e-01  0.00000000e+00"
           "  5.00000000e-01  0.00000000e+00\n")


@pytest.mark.parametrize("voltage, message", [
    (None, r"voltage\.txt: No such file"),
    ("", r"voltage\.txt is empty"),
    (VOLTAGE_HEADER + " 1.00000000e+00  5.00000000e-01  0.00000000e+00  open  0.00000000e+00\n",
     r"voltage\.txt: a row is not numbers"),
], ids=["missing", "empty", "not-numbers"])
def test_read_refuses_voltage(tmp_path, voltage, message):
    (tmp_path / "dc.txt").write_text(DC)
    (tmp_path / "current.txt").write_text(CURRENT)
    if voltage is not None:
        (tmp_path / "voltage.txt").write_text(voltage)

    with pytest.raises(MeasureError, match=message):
        probe.read(tmp_path)
