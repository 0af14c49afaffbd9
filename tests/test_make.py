import os
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT

CASES = ROOT / "tests/cases"
MAGIC = Path("sky130A/libs.tech/magic")


def make(*arguments):
    # The outer make's flags and overrides must not reach this one.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    return subprocess.run(["make", "-o", ".venv/.done", "-o", "views", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def kit_root():
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    return Path(pdk_root)


# LAYOUT
@pytest.mark.parametrize("present, missing", [
    ((), "sky130A.magicrc"),
    (("sky130A.magicrc",), "sky130A.tech"),
])
def test_layout_without_tech_file(tmp_path, present, missing):
    (tmp_path / MAGIC).mkdir(parents=True)
    for name in present:
        shutil.copy(kit_root() / MAGIC / name, tmp_path / MAGIC / name)
    result = make("layout", f"PDK_ROOT={tmp_path}")
    assert result.returncode != 0, result.stdout + result.stderr
    assert f"layout: {tmp_path / MAGIC / missing} does not exist" in result.stderr
    assert "magic -dnull" not in result.stdout


def test_layout_quiet(longem, tmp_path):
    result = longem("views", "cmbias", "--build", tmp_path / "build")
    assert result.returncode == 0, result.stderr
    (tmp_path / "layout").mkdir()
    shutil.copy(ROOT / "layout/cmbias.tcl", tmp_path / "layout")
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", kit_root() / MAGIC / "sky130A.magicrc",
         "layout/cmbias.tcl"], cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True,
        text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert (tmp_path / "build/gds/cmbias.gds").stat().st_size > 0
    assert "cell cmbias: " in output
    for noise in ("snap setting", "couldn't be read", "No such file"):
        assert noise not in output


# BENCHES
def test_bench_without_control_block():
    assert (ROOT / "build/xschem/cmbias.sym").is_file(), "run make views first"
    bench = "tests/cases/bench_no_control/op.sch"
    deck = ROOT / "build/tests/cases/bench_no_control/op.spice"
    result = make("benches", f"BENCHES={bench}")
    assert result.returncode != 0, result.stdout + result.stderr
    assert deck.stat().st_size > 0
    assert ".control" not in deck.read_text()
    assert f"benches: build/{bench[:-4]}.spice has no .control block" in result.stderr
