import os
import re
import shutil
import subprocess
import sys

import pytest

from longem import params, predict, tables

SWAPPED = "tests/cases/drawn_swapped_inputs"
CELL = "cmbias"
INSTANCE = re.compile(r"^X([A-Z]\w*?)(?:\[\d+\]|_\d+) (.+?) sky130_fd_pr__", re.M)


def devices(path):
    """The nets of every instance array of a netlist, by the array's name."""
    found = {}
    for name, nets in INSTANCE.findall(path.read_text()):
        found.setdefault(name, set()).add(tuple(nets.split()))
    return found


@pytest.fixture
def swapped(longem, tmp_path):
    build = tmp_path / "build"
    result = longem("views", CELL, "--designs", SWAPPED, "--build", build)
    assert result.returncode == 0, result.stderr
    return build


# SWAPPED OTA INPUTS
# The drawing gives MA1's gate the label VBN and MA2's the label d2, the
# reverse of designs/cmbias.sch, which puts the OTA in the positive-feedback sense.

def test_swapped_labels_reach_the_views(root, swapped):
    found = (swapped / "xschem" / "cmbias.sch").read_text().splitlines()
    committed = (root / "xschem" / "cmbias.sch").read_text().splitlines()
    assert len(found) == len(committed)
    changed = [(old, new) for old, new in zip(committed[1:], found[1:]) if old != new]
    assert changed == [
        ("C {lab_pin.sym} 1400 0 0 1 {name=l7 lab=d2}", "C {lab_pin.sym} 1400 0 0 1 {name=l7 lab=VBN}"),
        ("C {lab_pin.sym} 1520 0 0 0 {name=l8 lab=VBN}", "C {lab_pin.sym} 1520 0 0 0 {name=l8 lab=d2}"),
    ]

    found = devices(swapped / "netlist" / "cmbias.spice")
    committed = devices(root / "netlist" / "cmbias.spice")
    assert committed["MA1"] == {("da", "d2", "tail", "VSS")}
    assert committed["MA2"] == {("pg", "VBN", "tail", "VSS")}
    assert found["MA1"] == {("da", "VBN", "tail", "VSS")}
    assert found["MA2"] == {("pg", "d2", "tail", "VSS")}
    changed = sorted(name for name in committed if found[name] != committed[name])
    assert changed == ["MA1", "MA2"] and found.keys() == committed.keys()


def test_swapped_labels_reach_the_model(root, swapped):
    from longem import cmbias, netlist
    grid = tables.load_grid(root / "designs/tables.toml")
    found = predict.points(grid)
    chosen = [found[number] for number in predict.pick(found, "tt", 27)]
    core = predict.Core(params.load(root / SWAPPED / "cmbias.params.toml"), grid,
                        root / "build/tables", chosen,
                        netlist=netlist.load(swapped / "netlist" / "cmbias.spice", CELL,
                                             cmbias.PORTS))
    by_name = {device.name: device for device in core.mos}
    assert (by_name["MA1"].drain, by_name["MA1"].gate) == ("da", "VBN")
    assert (by_name["MA2"].drain, by_name["MA2"].gate) == ("pg", "d2")


def test_swapped_labels_miss_iout(longem, swapped):
    result = longem("predict", CELL, "--params", f"{SWAPPED}/cmbias.params.toml",
                    "--netlist", swapped / "netlist" / "cmbias.spice", "--corner", "tt",
                    "--temp", "27")
    assert result.returncode == 1, result.stdout + result.stderr
    assert "iout_powerup_ua = nan  # miss: iout needs at least 1 uA" in result.stdout
    assert "# no phase margin: loop gain at 1 Hz is" in result.stdout
    assert "not in the negative-feedback sense" in result.stdout
    assert "iout (iout_powerup_ua) at tt 27 C" in result.stdout.splitlines()[-1]


def _lvs(root, folder, spice):
    """signoff's LVS of the committed layout against a netlist, in a scratch copy of the project."""
    gds = root / "build" / "gds" / "cmbias.gds"
    assert gds.is_file(), f"{gds} is missing; run make layout"
    assert shutil.which("signoff"), "signoff is not on PATH"
    shutil.copytree(root / "signoff", folder / "signoff")
    (folder / "build" / "gds").mkdir(parents=True)
    (folder / "build" / "netlist").mkdir()
    shutil.copy(gds, folder / "build" / "gds")
    shutil.copy(spice, folder / "build" / "netlist" / "cmbias.spice")
    return subprocess.run(["signoff", "run", "signoff/cmbias.toml", "--only", "lvs"],
                          cwd=folder, capture_output=True, text=True)


def test_swapped_labels_fail_lvs(root, swapped, tmp_path):
    committed = _lvs(root, tmp_path / "committed", root / "netlist" / "cmbias.spice")
    assert committed.returncode == 0, committed.stdout + committed.stderr
    assert "PASS  lvs" in committed.stdout

    result = _lvs(root, tmp_path / "swapped", swapped / "netlist" / "cmbias.spice")
    assert result.returncode == 1, result.stdout + result.stderr
    assert "FAIL  lvs" in result.stdout
    assert "nets wired differently in the schematic" in result.stdout


# NETLISTING WITHOUT XSCHEM OR ITS SETUP

@pytest.mark.parametrize("setting, message", [
    ({"PATH": "/nonexistent"}, "longem: xschem is not on PATH"),
    ({"PDK_ROOT": "/nonexistent"}, "longem: kit 'sky130A' has no xschemrc at /nonexistent/"),
])
def test_views_without_xschem_write_nothing(root, tmp_path, setting, message):
    build = tmp_path / "build"
    result = subprocess.run([sys.executable, "-m", "longem", "views", CELL, "--build", build],
                            cwd=root, capture_output=True, text=True,
                            env=dict(os.environ, **setting))
    assert result.returncode == 2, result.stdout + result.stderr
    assert result.stderr.startswith(message), result.stderr
    assert not build.exists()
