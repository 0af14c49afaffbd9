import importlib.util
import subprocess
import sys

import pytest

from longem import target as targets
from longem.params import ParamError

from conftest import ROOT

SCRIPT = ROOT / "benches/cmbias/loopmodel.py"
spec = importlib.util.spec_from_file_location("loopmodel", SCRIPT)
loopmodel = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loopmodel)


# MODEL AGAINST TIAN'S PROBE
# The short-mirror case loses most margin to the non-reciprocal capacitances of its
# OTA devices and to RZ's capacitance to the substrate, and the K = 8 case runs its
# input pair in triode.
@pytest.mark.parametrize("design, corner, temp, wired", [
    ("tests/cases/powerup_short_mirror", "tt", 27, False),
    ("tests/cases/k8", "slow", -40, True),
])
def test_margins_against_ngspice(tmp_path, design, corner, temp, wired):
    wiring = targets.load(ROOT / "designs/cmbias.toml").wiring if wired else {}
    core, text = loopmodel.core_of(ROOT / design, corner, temp, wiring)
    (row,) = loopmodel.compare(core, core.operating_point(),
                               loopmodel.with_wiring(text, wiring), tmp_path)
    model, simulated = row["model"], row["ngspice"]
    assert model.pm_deg == pytest.approx(simulated.pm_deg, abs=3)
    assert model.gain_margin_db is not None and simulated.gain_margin_db is not None
    assert model.gain_margin_db == pytest.approx(simulated.gain_margin_db, abs=1)


# PIECES OF THE SCRIPT
def test_wiring_lands_inside_the_cell():
    text = ".subckt cmbias VDD VSS IOUT VBN\nXM1[0] a b c d e\n.ends\n.end\n"
    found = loopmodel.with_wiring(text, {"pg": 37.1e-15, "d2": 35.4e-15})
    assert found.splitlines()[2:5] == ["Cwiring_pg pg VSS 3.71e-14",
                                       "Cwiring_d2 d2 VSS 3.54e-14", ".ends"]


def test_netlist_without_ends_is_refused():
    with pytest.raises(ParamError, match="no .ends"):
        loopmodel.with_wiring(".subckt cmbias VDD VSS IOUT VBN\n", {"pg": 1e-15})


def test_missing_design_fails_the_command(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, "--design", tmp_path / "none",
                             "--corner", "tt", "--temp", "27"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "loopmodel:" in result.stderr


def test_diffusions_as_extraction_draws_them():
    text = ("XM2[0] d2 VBN s2 VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 m=1\n"
            "XRS[0] s2 VSS VSS sky130_fd_pr__res_xhigh_po_0p69 L=10.1 mult=1 m=1\n")
    found = loopmodel.with_diffusions(text).splitlines()
    # the extracted netlist gives ad=0.58 pd=4.58 for a 2 um unit
    assert found[0].endswith("m=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58")
    assert found[1] == text.splitlines()[1]


def test_diffusions_without_a_transistor_are_refused():
    with pytest.raises(ParamError, match="no transistor"):
        loopmodel.with_diffusions("XRS[0] s2 VSS VSS sky130_fd_pr__res_xhigh_po_0p69 L=10.1\n")
