import re
import shutil
import subprocess
import sys
from types import SimpleNamespace

import numpy as np
import pytest

from longem import compensate, kit, model, params, predict, tables
from longem.compensate import CompensationError

TABLES = "build/tables"
PATCH = "tests/faults/compensation_sign.patch"


def point(corner, temp):
    return predict.Point(kit.Corner(corner, "tt", None, None, 1.2), temp)


SLOW_HOT = point("slow", 125)
FAST_COLD = point("fast", -40)


def sized_text(root):
    """The committed sized core, as `longem size` writes it."""
    return (root / "designs/cmbias.sized.toml").read_text()


@pytest.fixture(scope="module")
def sized(tmp_path_factory, request):
    path = tmp_path_factory.mktemp("sized") / "cmbias.sized.toml"
    path.write_text(sized_text(request.config.rootpath))
    return path


def run(longem, sized, out, *more):
    return longem("compensate", "cmbias", "--sized", sized, "--out", out, *more)


# THE ONE COMPARISON
def test_capacitance_at_the_bound_is_taken():
    assert compensate.pick_side(1.0e-12, {(1, 10.0): np.array([1.0e-12, 1.2e-12])}) == (1, 10.0)


def test_capacitance_a_hair_below_is_refused():
    with pytest.raises(CompensationError, match="at least 1 pF"):
        compensate.pick_side(1.0e-12 * (1 + 1e-9), {(1, 10.0): np.array([1.0e-12, 1.2e-12])})


def test_least_side_that_meets_the_bound():
    capacitances = {(1, 12.0): np.array([1.1e-12]), (1, 10.0): np.array([1.0e-12 * (1 - 1e-9)]),
                    (1, 11.0): np.array([1.0e-12])}
    assert compensate.pick_side(1.0e-12, capacitances) == (1, 11.0)


def test_least_capacitance_over_the_points_is_compared():
    # 1.2 pF at one point does not carry a side that has 0.9 pF at another
    capacitances = {(1, 10.0): np.array([1.2e-12, 0.9e-12]),
                    (1, 12.0): np.array([1.3e-12, 1.0e-12])}
    assert compensate.pick_side(1.0e-12, capacitances) == (1, 12.0)


@pytest.mark.parametrize("order", [1, -1])
def test_fewer_units_before_a_smaller_side_either_order(order):
    drawings = [((2, 10.0), np.array([1.1e-12])), ((1, 20.0), np.array([1.0e-12]))][::order]
    assert compensate.pick_side(1.0e-12, dict(drawings)) == (1, 20.0)


def test_mim_sides():
    sides = compensate.mim_sides()
    assert sides[0] == 2.0 and sides[-1] == 30.0 and len(sides) == 57


# UNITS IN PARALLEL
@pytest.fixture(scope="module")
def typical_mim(request):
    root = request.config.rootpath
    grid = tables.load_grid(root / "designs/tables.toml")
    return [tables.open_table(grid, root / TABLES, "cap_mim_m3_1", "tt", 27)]


def test_one_unit_while_the_largest_is_enough(typical_mim):
    largest = typical_mim[0].capacitance(30.0, 30.0)
    cc, farad = compensate.draw_cc(largest, typical_mim)
    assert (cc.units, cc.w, cc.l) == (1, 30.0, 30.0)
    assert farad[0] == largest


def test_two_units_just_past_the_largest(typical_mim):
    largest = typical_mim[0].capacitance(30.0, 30.0)
    cc, farad = compensate.draw_cc(largest * (1 + 1e-6), typical_mim)
    assert (cc.units, cc.w, cc.l) == (2, 21.5, 21.5)
    assert cc.w / compensate.SIDE_STEP == round(cc.w / compensate.SIDE_STEP)
    assert 2 * typical_mim[0].capacitance(21.0, 21.0) < largest
    assert farad[0] == 2 * typical_mim[0].capacitance(21.5, 21.5)

    # A hand calculation from the kit's typical terms, 2.00 fF/um2 and 0.19 fF/um on a side
    # 0.025 um short: 2 x (21.475^2 x 2.00 + 4 x 21.475 x 0.19) fF = 1877.3 fF.
    assert farad[0] == pytest.approx(1877.3e-15, rel=0.005)


def test_most_units_at_the_bound_are_taken(typical_mim):
    most = compensate.MOST_UNITS * typical_mim[0].capacitance(30.0, 30.0)
    cc, _ = compensate.draw_cc(most, typical_mim)
    assert (cc.units, cc.w) == (compensate.MOST_UNITS, 30.0)


def test_bound_above_the_most_units_is_refused(typical_mim):
    most = compensate.MOST_UNITS * typical_mim[0].capacitance(30.0, 30.0)
    with pytest.raises(CompensationError,
                       match=rf"above {compensate.MOST_UNITS} units of the largest "
                             r"cap_mim_m3_1 of 30 x 30 um \(7\.27\d* pF\)"):
        compensate.draw_cc(most * (1 + 1e-6), typical_mim)


def test_bound_that_is_not_a_number_draws_nothing(typical_mim):
    with pytest.raises(CompensationError, match="at least nan pF"):
        compensate.draw_cc(float("nan"), typical_mim)


# LARGEST OVER THE POINTS
@pytest.mark.parametrize("order", [1, -1])
def test_largest_rz_bound_either_order(order):
    gme = np.array([25e-6, 20e-6])[::order]
    found = [FAST_COLD, SLOW_HOT][::order]
    needed, where = compensate.needed_rz(gme, found)
    assert needed == pytest.approx(compensate.RZ_FACTOR / 20e-6, rel=1e-12)
    assert where == SLOW_HOT


@pytest.mark.parametrize("order", [1, -1])
def test_largest_cc_bound_either_order(order):
    bounds = np.array([0.4e-12, 0.7e-12])[::order]
    found = [FAST_COLD, SLOW_HOT][::order]
    needed, where = compensate.needed_cc(bounds, found)
    assert needed == pytest.approx(compensate.CC_FACTOR * 0.7e-12, rel=1e-12)
    assert where == SLOW_HOT


def test_bound_that_is_not_a_number_is_refused():
    with pytest.raises(predict.PredictError, match="finite"):
        compensate.needed_cc(np.array([0.4e-12, np.nan]), [FAST_COLD, SLOW_HOT])


# HAND CALCULATION
def test_cc_bound_by_hand():
    # GM = gme = 20 uS, go = gd = 0.5 uS, Cg = 200 fF, Cd = 100 fF, RZ = 1/gme = 50 kohm,
    # 45 deg. With go gd = 0.25 pS^2 the node equations give
    #   a1 go gd = go Cd + gd Cg + CC (go gd RZ + go + gd + gme) = 1.5e-19 + 21.0125e-6 CC
    #   a2 go gd = Cg Cd + CC (RZ (go Cd + gd Cg) + Cg + Cd)    = 2e-26 + 307.5e-15 CC
    # and a1^2 tan(45 deg) = T0 a2 with T0 go gd = GM gme = 400 pS^2 is
    #   441.525e-12 CC^2 - 1.1670e-22 CC - 7.9775e-36 = 0, so CC = 320.65 fF.
    least = model.cc_bound(20e-6, 20e-6, 0.5e-6, 0.5e-6, 200e-15, 100e-15, 50e3, 45.0)
    assert least == pytest.approx(320.65e-15, rel=1e-4)


def test_rz_bound_by_hand():
    assert model.rz_bound(20e-6) == pytest.approx(50e3, rel=1e-12)


# SIZED FILE
@pytest.mark.parametrize("section", ["resistor.rz", "capacitor.cc"])
def test_sized_file_with_compensation_is_refused(root, longem, tmp_path, section):
    text = sized_text(root)
    if section == "resistor.rz":
        text += '\n[resistor.rz]\nmodel = "res_xhigh_po"\nw = 0.69\nl = 10.0\nsegments = 7\n'
    else:
        text += '\n[capacitor.cc]\nmodel = "cap_mim_m3_1"\nw = 30.0\nl = 30.0\n'
    path = tmp_path / "cmbias.sized.toml"
    path.write_text(text)
    result = run(longem, path, tmp_path / "out")
    assert result.returncode == 2
    assert f"[{section}] belongs in the compensated parameters" in result.stderr
    assert not (tmp_path / "out").exists()


def test_missing_sized_file(longem, tmp_path):
    result = run(longem, tmp_path / "cmbias.sized.toml", tmp_path / "out")
    assert result.returncode == 2
    assert re.search(r"^longem: .*cmbias\.sized\.toml: no such parameter file", result.stderr, re.M)


def test_garbled_sized_file(longem, tmp_path):
    path = tmp_path / "cmbias.sized.toml"
    path.write_text('cell = "cmbias"\n[device.m1\nmodel = \n')
    result = run(longem, path, tmp_path / "out")
    assert result.returncode == 2
    assert "not readable as TOML" in result.stderr


def test_missing_tables(longem, sized, tmp_path):
    result = run(longem, sized, tmp_path / "out", "--tables", tmp_path / "none")
    assert result.returncode == 2
    assert "no table at" in result.stderr
    assert not (tmp_path / "out" / "cmbias.params.toml").exists()


# WRITTEN FILE
@pytest.fixture(scope="module")
def written(sized, tmp_path_factory, request):
    root = request.config.rootpath
    outputs = []
    for name in ("first", "second"):
        out = tmp_path_factory.mktemp(name)
        result = subprocess.run(
            [sys.executable, "-m", "longem", "compensate", "cmbias",
             "--sized", str(sized), "--out", str(out)],
            cwd=root, capture_output=True, text=True)
        outputs.append((result, out / "cmbias.params.toml"))
    return outputs


def test_two_runs_write_the_same_bytes(written):
    (first, first_path), (second, second_path) = written
    assert first.returncode == 0, first.stderr
    assert second.returncode == 0, second.stderr
    assert first_path.read_bytes() == second_path.read_bytes()


def test_written_file_is_the_sized_one_compensated(written, sized):
    (result, path), _ = written
    text = path.read_text()
    assert text.splitlines()[0].startswith("# Generated by `longem size cmbias` and "
                                           "`longem compensate cmbias`. Do not edit")
    core = params.load(path)
    plain = params.load(sized, compensated=False)
    assert core.devices == plain.devices and core.resistors["rs"] == plain.resistors["rs"]
    assert core.resistors["rz"].w == 0.69 and core.capacitors["cc"].w == core.capacitors["cc"].l
    assert core.record == plain.record and core.record is not None
    assert re.search(r"^\[capacitor\.cc\]\n(?:.*\n)*units = 1$", text, re.M)


def test_committed_sized_file_compensates_to_the_committed_file(root):
    committed = root / "designs/cmbias.params.toml"
    core = params.load(committed)
    found = SimpleNamespace(rz=core.resistors["rz"], cc=core.capacitors["cc"])
    assert compensate.dumps(sized_text(root), found) == committed.read_text()


def test_printed_figures(written):
    (result, _), _ = written
    for name in ("rz", "rz_needed", "cc", "cc_needed", "pm_least"):
        assert re.search(rf"^{name} = ", result.stdout, re.M), name
    assert len(re.findall(r"^# \S+ -?\d+ C: rz_bound = .* pm = ", result.stdout, re.M)) == 15
    assert re.search(r"^cc = 1 unit of \d+(\.5)? x \d+(\.5)? um, ", result.stdout, re.M)


# FAULT
def test_fault_patch_swaps_the_one_comparison(root, tmp_path):
    text = (root / PATCH).read_text()
    assert text.startswith("Deliberate test bug")
    assert re.findall(r"^-\s.*$", text, re.M) == ["-        fits = capacitance >= needed"]
    assert re.findall(r"^\+\s.*$", text, re.M) == ["+        fits = capacitance < needed"]
    (tmp_path / "longem").mkdir()
    shutil.copy(root / "longem/compensate.py", tmp_path / "longem")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", root / PATCH], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_fault_patch_picks_the_least_mim(root, tmp_path, typical_mim):
    shutil.copytree(root / "longem", tmp_path / "longem")
    result = subprocess.run(["patch", "-p1", "-i", root / PATCH], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    needed = 2 * typical_mim[0].capacitance(30.0, 30.0)
    # The patched copy goes first on the path, ahead of the working directory.
    script = (f"import sys; sys.path.insert(0, {str(tmp_path)!r}); import longem; "
              f"from longem import compensate, tables; "
              f"table = tables.open_table(tables.load_grid('designs/tables.toml'), "
              f"'{TABLES}', 'cap_mim_m3_1', 'tt', 27); "
              f"cc, _ = compensate.draw_cc({needed!r}, [table]); "
              f"print(longem.__file__); print(cc.units, cc.w, cc.l)")
    result = subprocess.run([sys.executable, "-c", script], cwd=root, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stderr
    where, drawn = result.stdout.splitlines()
    assert where == str(tmp_path / "longem" / "__init__.py")
    assert drawn.split() == ["1", "2.0", "2.0"]
