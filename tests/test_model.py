import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from longem import model

from conftest import ROOT


# PROOFS
@pytest.mark.parametrize("name", list(model.PROOFS))
def test_proof_holds(name):
    assert model.check(name)


def test_prove_lists_every_proof():
    assert model.prove() == list(model.PROOFS)


# DC LOOP
def test_gm1_rs():
    assert model.gm1_rs(4) == pytest.approx(4.0)


def test_seed_current():
    # 2 (2 - 1)^2 / (1e-4 A/V^2 x (10 kohm)^2) = 2e-4 A
    assert model.seed_current(4, 100e-6, 10e3) == pytest.approx(200e-6)


def test_seed_current_over_corners():
    beta2 = np.linspace(80e-6, 120e-6, 15)
    expected = 2 / (beta2 * 10e3**2)
    assert model.seed_current(4, beta2, 10e3) == pytest.approx(expected)


# PLAIN LOOP
PLAIN = dict(gm2a=10e-6, gm2b=10e-6, gm3a=20e-6, gm3b=20e-6, c1=50e-15, c2=100e-15,
             cp=1e-12, rb=100e3)


def test_plain_transfer_at_dc():
    # gm2A/(gm2B (1 + gm2A RB)) = 1/(1 + 1)
    assert model.plain_transfer(0.0, **PLAIN).real == pytest.approx(0.5)


def test_plain_transfer_at_1mhz():
    s = 2j * math.pi * 1e6
    expected = ((10e-6 / 10e-6) * (s * 1e-12 * 100e3 + 1)
                / ((s * 50e-15 / 20e-6 + 1) * (s * 100e-15 / 10e-6 + 1)
                   * (s * 1e-12 * 100e3 + 10e-6 * 100e3 + 1)))
    assert model.plain_transfer(1e6, **PLAIN) == pytest.approx(expected, rel=1e-9)


def test_plain_transfer_pmos_ratio():
    ratioed = dict(PLAIN, gm3b=4 * PLAIN["gm3a"])
    assert model.plain_transfer(0.0, **ratioed).real == pytest.approx(2.0)


# REGULATED LOOP
def test_cc_bound_near_miller():
    # Gm = gme = 20 uS, Cg = 0.2 pF, Cd = 0.01 pF, PM = 60 deg:
    # 20e-6 x 0.21e-12 / (20e-6 x tan 30 deg) = 0.3637 pF. The series
    # capacitance of Cg and Cd (9.5 fF) lifts the bound by about 2.6%.
    bound = model.cc_bound(20e-6, 20e-6, 1e-9, 1e-9, 0.2e-12, 0.01e-12, 50e3, 60.0)
    assert bound == pytest.approx(0.3637e-12, rel=0.05)


def test_cc_bound_over_corners():
    gm = np.linspace(15e-6, 25e-6, 15)
    bound = model.cc_bound(gm, 20e-6, 1e-9, 1e-9, 0.2e-12, 0.01e-12, 50e3, 60.0)
    assert bound.shape == (15,)
    assert np.all(np.diff(bound) > 0)


def test_cc_bound_zero_when_met_without_cc():
    assert model.cc_bound(1e-9, 1e-9, 1e-6, 1e-6, 1e-12, 1e-12, 1e6, 60.0) == 0.0


def test_rz_bound():
    assert model.rz_bound(20e-6) == pytest.approx(50e3)


# START-UP MARGINS
def test_helper_on_margin():
    assert model.helper_on_margin(1.08, 0.4, 0.4, -0.281) < 0
    assert model.helper_on_margin(1.08, 0.4, 0.4, -0.279) > 0


def test_helper_off_margin():
    assert model.helper_off_margin(1.08, 0.4, 0.4, -0.279) < 0
    assert model.helper_off_margin(1.08, 0.4, 0.4, -0.281) > 0


def test_sensed_on_margin():
    assert model.sensed_on_margin(0.4 + 0.199, 0.4) < 0
    assert model.sensed_on_margin(0.4 + 0.201, 0.4) > 0


def test_sensed_off_margin():
    assert model.sensed_off_margin(0.4 - 0.099, 0.4) < 0
    assert model.sensed_off_margin(0.4 - 0.101, 0.4) > 0


def test_margins_over_corners():
    su = np.full(15, 1.0)
    assert model.sensed_on_margin(su, np.full(15, 0.4)) == pytest.approx(np.full(15, 0.4))


# PLANTED FAULT
def _proofs(folder):
    environment = dict(os.environ, PYTHONPATH=str(folder))
    return subprocess.run([sys.executable, "-m", "longem", "proofs"], cwd=folder,
                          env=environment, capture_output=True, text=True)


def test_loop_sign_fault(tmp_path):
    shutil.copytree(ROOT / "longem", tmp_path / "longem",
                    ignore=shutil.ignore_patterns("__pycache__"))
    clean = _proofs(tmp_path)
    assert clean.returncode == 0, clean.stderr
    assert "dc_loop_general: holds" in clean.stdout

    assert shutil.which("patch"), "patch is not installed"
    patch = ROOT / "tests/faults/model_loop_sign.patch"
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    result = _proofs(tmp_path)
    assert result.returncode == 2
    assert result.stderr.startswith("longem: ")
    assert "dc_loop_general" in result.stderr
