"""Targets other than the committed one, each sized, compensated and predicted as a designer would."""

import os
import re
import subprocess
import sys

import pytest

from longem import params, target as targets

from conftest import ROOT

# Each case folder holds a target file: the committed target with another gm1 and K.
SIZED = {
    "target_100us": (100.0, 4),
    "target_160us": (160.0, 4),
    "target_70us_k2": (70.0, 2),
    "target_300us_k8": (300.0, 8),
}
# Targets inside the band that the up-front check lets through but that no
# trial reaches. At K = 2 the square law's gm1*RS is 1.17, so RS of 3 um
# (9.46 kohm) gives about 124 uS at most in strong inversion, and the trials
# that come nearer are held by their start-up helper at the longest RS. At
# K = 8 it is 10.3, so RS of 20 um (63.1 kohm) gives at least about 164 uS.
# Each maps to the ends of RS's range that its nearest trial may stop at.
UNREACHED = {
    "k2": "(3|20)",
    "k8": "20",
}
TOLERANCE = 0.02


def longem(*args):
    return [sys.executable, "-m", "longem", *map(str, args)]


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    """Every case sized at once, as the sizing runs are single-threaded and independent."""
    folder = tmp_path_factory.mktemp("targets")
    runs = {}
    for name in [*SIZED, *UNREACHED]:
        out = folder / name
        target = ROOT / f"tests/cases/{name}/cmbias.toml"
        # the unreached cases take fewer trials: no trial of any count reaches them
        more = ["--trials", "20"] if name in UNREACHED else []
        runs[name] = (out, target, subprocess.Popen(
            longem("size", "cmbias", "--target", target, "--out", out, *more), cwd=ROOT,
            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
            env=dict(os.environ, OMP_NUM_THREADS="1")))
    found = {}
    for name, (out, target, run) in runs.items():
        stdout, stderr = run.communicate()
        found[name] = (out, target, subprocess.CompletedProcess(run.args, run.returncode,
                                                                 stdout, stderr))
    return found


@pytest.fixture(scope="module")
def predicted(sized):
    """Each sized case compensated and predicted at every point."""
    found = {}
    for name in SIZED:
        out, target, result = sized[name]
        if result.returncode != 0:
            continue
        compensated = subprocess.run(
            longem("compensate", "cmbias", "--sized", out / "cmbias.sized.toml",
                   "--target", target, "--out", out), cwd=ROOT, capture_output=True, text=True)
        prediction = subprocess.run(
            longem("predict", "cmbias", "--params", out / "cmbias.params.toml",
                   "--target", target), cwd=ROOT, capture_output=True, text=True)
        found[name] = (compensated, prediction)
    return found


@pytest.mark.parametrize("name", SIZED)
def test_target_sizes_within_two_percent(sized, name):
    out, target, result = sized[name]
    assert result.returncode == 0, result.stderr[-2000:]
    gm1, k = SIZED[name]
    reached = float(re.search(r"^gm1_us = (\S+)$", result.stdout, re.M).group(1))
    assert abs(reached / gm1 - 1) <= TOLERANCE
    core = params.load(out / "cmbias.sized.toml", compensated=False)
    assert core.k == k and core.m3.units == k * core.devices["m4"].units
    assert core.record == targets.record(targets.load(target))


@pytest.mark.parametrize("name", SIZED)
def test_sized_target_predicts_no_miss_and_powers_up(sized, predicted, name):
    assert name in predicted, f"{name} did not size"
    compensated, prediction = predicted[name]
    assert compensated.returncode == 0, compensated.stderr
    assert prediction.returncode == 0, prediction.stdout[-2000:] + prediction.stderr
    assert prediction.stdout.splitlines()[-1] == "# no misses"
    states = re.findall(r"^powerup = (\S+)", prediction.stdout, re.M)
    assert len(states) == 15 and set(states) == {"intended"}


@pytest.mark.parametrize("name", UNREACHED)
def test_unreached_target_names_the_range_and_writes_nothing(sized, name):
    out, target, result = sized[name]
    assert result.returncode == 2, result.stdout
    assert re.search(r"no trial of 20 reached gm1 = 131\.1 uS within 2% at typical and 27 C; "
                     r"the solved trials reached [\d.]+ to [\d.]+ uS there between them, with "
                     r"RS from 3 to 20 um; the nearest, trial \d+, reached [\d.]+ uS with RS "
                     rf"of {UNREACHED[name]} um$", result.stderr.strip()), result.stderr[-2000:]
    assert not out.exists()
