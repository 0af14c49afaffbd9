import re
import shutil
import subprocess

import numpy as np
import pytest

from longem import cmbias, kit, netlist, params, predict, tables, views

TABLES = "build/tables"
CASE = "tests/cases/powerup_short_mirror/cmbias.params.toml"
COMMITTED = "designs/cmbias.params.toml"


# SECOND SIMULATION
def deck(root, design, corner, temp, control, nodeset=None):
    """The design's netlist at one corner, VDD at the corner supply and IOUT into 0.6 V."""
    grid = tables.load_grid(root / "designs/tables.toml")
    core = params.load(root / design)
    lines = [f"* {design} at {corner} and {temp} C",
             kit.header(grid.kit, grid.corner(corner), temp),
             views.netlist(core, design, root / "designs/cmbias.sch"),
             "XDUT vdd 0 iout vbn cmbias",
             f"vdd vdd 0 {grid.corner(corner).vdd}", "vsink iout 0 0.6"]
    if nodeset:
        names = {node: f"v({node.lower()})" if node == "VBN" else f"v(xdut.{node})"
                 for node in nodeset}
        lines.append(".nodeset " + " ".join(f"{names[node]}={value:.6f}"
                                            for node, value in nodeset.items()))
    lines += [".control", "set num_threads=1", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def ngspice(folder, text, names):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    output = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True).stdout
    found = dict(re.findall(r"^(\w+) = (\S+)", output, re.M))
    assert set(names) <= set(found), output
    return {name: float(found[name]) for name in names}


def swept(root, folder, design, corner, temp):
    """IOUT (uA) after the dc bench's sweep of VDD up from 0 V."""
    vdd = tables.load_grid(root / "designs/tables.toml").corner(corner).vdd
    return ngspice(folder, deck(root, design, corner, temp, [
        f"dc vdd 0 {vdd} 0.01", "let last = length(v(vdd)) - 1",
        "let iout_ua = i(vsink)[last] * 1e6", "print iout_ua"]), ["iout_ua"])["iout_ua"]


def core_at(root, design, corner, temp, tables_dir=TABLES):
    grid = tables.load_grid(root / "designs/tables.toml")
    found = predict.points(grid)
    chosen = [found[number] for number in predict.pick(found, corner, temp)]
    return predict.Core(params.load(root / design), grid, root / tables_dir, chosen,
                        netlist=netlist.load(root / "netlist/cmbias.spice", "cmbias",
                                             cmbias.PORTS))


@pytest.fixture(scope="module")
def case(request):
    core = core_at(request.config.rootpath, CASE, "tt", 27)
    figures = core.operating_point().figures()
    found, lost, reached = predict.powerup_figures(core, figures)
    solutions, failed, uncut = core.operating_points(reached, lost)
    return core, figures, found, lost, solutions, uncut


def test_case_powers_up_as_the_dc_sweep(root, tmp_path, case):
    _, figures, found, lost, _, _ = case
    assert lost == [None]
    assert found["powerup"] == ["other"]
    simulated = swept(root, tmp_path, CASE, "tt", 27)
    assert simulated > 50
    assert found["iout_powerup_ua"][0] == pytest.approx(simulated, rel=0.02)
    assert figures["iout_ua"][0] < 5


def test_case_operating_points_hold_in_ngspice(root, tmp_path, case):
    _, _, _, _, solutions, uncut = case
    assert uncut == [[]]
    assert len(solutions[0]) == 3
    for number, solution in enumerate(solutions[0]):
        nodeset = {node: value for node, value in solution.items() if node != "iout_ua"}
        simulated = ngspice(tmp_path / str(number), deck(
            root, CASE, "tt", 27, ["op", "let iout_ua = i(vsink) * 1e6", "print iout_ua"],
            nodeset), ["iout_ua"])["iout_ua"]
        assert solution["iout_ua"] == pytest.approx(simulated, rel=0.02)


def powers_up_as_the_dc_sweep(root, folder, design):
    """The design reaches its intended point at typical and 27 C, at ngspice's IOUT."""
    core = core_at(root, design, "tt", 27)
    found, lost, _ = predict.powerup_figures(core, core.operating_point().figures())
    assert lost == [None]
    assert found["powerup"] == ["intended"]
    assert found["iout_powerup_ua"][0] == pytest.approx(swept(root, folder, design, "tt", 27),
                                                        rel=0.02)


def test_committed_core_powers_up_as_the_dc_sweep(root, tmp_path):
    powers_up_as_the_dc_sweep(root, tmp_path, COMMITTED)


# POWER-UP STATE
@pytest.mark.parametrize("reached, state", [
    (2.0198, "intended"), (2.0202, "other"),
    (1.9802, "intended"), (1.9798, "other"),
    (2.0, "intended"), (float("nan"), "other"),
])
def test_powerup_state_within_one_percent(reached, state):
    assert predict.powerup_state([2.0], [reached]) == [state]


def test_powerup_state_in_both_orders():
    assert predict.powerup_state([2.0, 2.0203], [2.0202, 2.0]) == ["other", "other"]
    assert predict.powerup_state([2.0, 100.0], [2.0, 93.0]) == ["intended", "other"]
    assert predict.powerup_state([100.0, 2.0], [93.0, 2.0]) == ["other", "intended"]


# COMMAND
def test_committed_core_is_intended_everywhere(longem):
    result = longem("predict", "cmbias")
    assert result.returncode == 0, result.stdout + result.stderr
    states = re.findall(r"^powerup = (\S+)", result.stdout, re.M)
    counts = re.findall(r"^operating_points = (\d+)", result.stdout, re.M)
    assert states == ["intended"] * 15
    assert counts == ["1"] * 15
    assert result.stdout.splitlines()[-1] == "# no misses"


def test_case_is_refused_with_its_powerup_point(longem):
    result = longem("predict", "cmbias", "--params", CASE, "--corner", "tt", "--temp", "27")
    assert result.returncode == 1
    assert re.search(r"^powerup = other  # miss", result.stdout, re.M)
    assert re.search(r"^isupply_powerup_ua = 2\d\d\.\d*  # miss: supply", result.stdout, re.M)
    assert re.search(r"^operating_points = 3$", result.stdout, re.M)
    last = result.stdout.splitlines()[-1]
    assert last.startswith("# misses: ") and "powerup (powerup) at tt 27 C" in last


def test_path_through_a_gap_fails(root, tmp_path, longem):
    # The gap is a band of pfet VGS without current, which every PMOS crosses as VDD rises.
    planted = tmp_path / "tables"
    shutil.copytree(root / TABLES, planted, ignore=lambda folder, names: [
        name for name in names if name.endswith(".npz") or name == "runs"])
    for path in (root / TABLES).rglob("*.npz"):
        target = planted / path.relative_to(root / TABLES)
        if path.parent.name == "pfet_01v8_lvt" and path.stem == "tt_27C":
            arrays = dict(np.load(path))
            band = (arrays["vgs"] > 0.25) & (arrays["vgs"] < 0.3)
            arrays["id"][:, :, band] = -1e-12
            np.savez(target, **arrays)
        else:
            target.symlink_to(path)
    result = longem("predict", "cmbias", "--tables", planted, "--corner", "tt", "--temp", "27")
    assert result.returncode == 1, result.stdout + result.stderr
    assert re.search(r"^powerup = lost  # miss", result.stdout, re.M)
    assert re.search(r"^# power-up path lost: M\w+ crosses flagged points of its table at VDD",
                     result.stdout, re.M)
    assert "iout_powerup_ua = nan" in result.stdout


def test_path_without_convergence_is_lost(root, monkeypatch):
    # One Newton step a supply step cannot meet the tolerance, even in the finest
    # steps, and the cut finds no state beyond to jump to.
    core = core_at(root, COMMITTED, "tt", 27)
    figures = core.operating_point().figures()
    monkeypatch.setattr(predict, "PATH_ITERATIONS", 1)
    monkeypatch.setattr(predict.Core, "solutions", lambda self, vdd=None: [[]] * len(self.points))
    found, lost, _ = predict.powerup_figures(core, figures)
    assert re.fullmatch(r"no convergence in 1 Newton steps at VDD = \d\.\d{3} V, also in steps "
                        r"of 0\.62 mV, with 0 operating points there", lost[0]), lost[0]
    assert found["powerup"] == ["lost"]
    assert np.isnan(found["iout_powerup_ua"][0]) and np.isnan(found["isupply_powerup_ua"][0])


# FOLD ON THE PATH
FOLD = "tests/cases/powerup_fold/cmbias.params.toml"


def test_path_jumps_a_fold_to_the_one_state_beyond(root, tmp_path):
    powers_up_as_the_dc_sweep(root, tmp_path, FOLD)


def test_path_is_lost_at_a_fold_with_two_states_beyond(root, monkeypatch):
    core = core_at(root, FOLD, "tt", 27)
    figures = core.operating_point().figures()
    two = {node: 0.0 for node in core.nodes}
    monkeypatch.setattr(predict.Core, "solutions",
                        lambda self, vdd=None: [[two, two]] * len(self.points))
    found, lost, _ = predict.powerup_figures(core, figures)
    assert lost[0].endswith("with 2 operating points there")
    assert found["powerup"] == ["lost"]


