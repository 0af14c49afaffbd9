import importlib.util
import re
import subprocess
import sys

import pytest

from conftest import ROOT

SCRIPT = ROOT / "benches/cmbias/wiring.py"
CASE = ROOT / "tests/cases/wiring/extracted.spice"
spec = importlib.util.spec_from_file_location("wiring", SCRIPT)
wiring = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wiring)


def test_sums_against_the_hand_figures():
    found = wiring.sums(CASE, ["pg", "d2", "da"])
    assert found["pg"] == pytest.approx(12.5e-15, rel=1e-12)
    assert found["d2"] == pytest.approx(6.0e-15, rel=1e-12)
    assert found["da"] == pytest.approx(1.75e-15, rel=1e-12)


@pytest.mark.parametrize("old, new, says", [
    ("Cw4 d2 VSS 3f", "Cw4 d2 VSS three", "capacitance 'three' is not a number"),
    ("Cw4 d2 VSS 3f", "Cw4 d2 3f", "not a capacitor of two nodes and a value"),
    ("Cw5 da VDD 1.25e-15\nCw6 da d2 0.5e-15\n", "", "no capacitor on da"),
])
def test_garbled_netlist_fails(tmp_path, old, new, says):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "extracted.spice"
    path.write_text(text.replace(old, new))
    with pytest.raises(wiring.WiringError, match=says):
        wiring.sums(path, ["pg", "d2", "da"])


def test_missing_netlist_fails_the_command(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, tmp_path / "none.spice"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "none.spice does not exist" in result.stderr


def test_target_wiring_gives_the_margin_of_predict(longem):
    # the committed target's wiring, passed in, against longem predict's own
    from longem import target as targets
    given = targets.load(ROOT / "designs/cmbias.toml").wiring
    (least, where), = wiring.margins(ROOT / "designs/cmbias.params.toml",
                                     ROOT / "designs/cmbias.toml", [given])
    result = longem("predict", "cmbias")
    assert result.returncode == 0, result.stderr
    printed = [float(value) for value in re.findall(r"^pm_deg = (\S+)", result.stdout, re.M)]
    assert len(printed) == 15
    assert least == pytest.approx(min(printed), abs=0.01)
