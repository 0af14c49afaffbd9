import json
import math
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from longem import kit, tables
from longem.params import ParamError

from conftest import ROOT

CASES = "tests/cases"
GRID = "designs/tables.toml"
TABLES = "build/tables"


@pytest.fixture(scope="session")
def built():
    result = subprocess.run([str(ROOT / ".venv/bin/longem"), "tables"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return tables.load_grid(ROOT / GRID)


@pytest.fixture
def in_root(root, monkeypatch):
    monkeypatch.chdir(root)


# SECOND SIMULATION
def operating_point(folder, grid, device, corner, temp, w, l, vgs, vds, vsb):
    sign = 1 if device.startswith("nfet") else -1
    name = f"@m.xq.msky130_fd_pr__{device}"
    fields = ("id", "gm", "gds", "gmbs", "vth")
    deck = "\n".join([
        "* one transistor",
        kit.header(grid.kit, grid.corner(corner), temp),
        f"XQ d g s b sky130_fd_pr__{device} w={w} l={l}",
        f"vg g 0 {sign * vgs} ac 1", f"vd d 0 {sign * vds} ac 0", "vs s 0 0 ac 0",
        f"vb b 0 {-sign * vsb}",
        ".control", "set num_threads=1", "op",
        "print " + " ".join(f"{name}[{field}]" for field in fields),
        "ac lin 1 1e3 1e3",
        "print abs(imag(i(vg))/(2*pi*1e3)) > gate.txt",
        "alter vg acmag = 0", "alter vd acmag = 1",
        "ac lin 1 1e3 1e3",
        "print abs(imag(i(vg))/(2*pi*1e3)) > drain.txt",
        "print abs(imag(i(vd))/(2*pi*1e3)) > self.txt",
        "alter vd acmag = 0", "alter vs acmag = 1",
        "ac lin 1 1e3 1e3",
        "print abs(imag(i(vg))/(2*pi*1e3)) > source.txt", ".endc", ".end", ""])
    (folder / "op.sp").write_text(deck)
    output = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True,
                            text=True).stdout
    values = {match[1]: float(match[2])
              for match in re.finditer(r"\[(\w+)\] = (\S+)", output)}
    assert len(values) == len(fields), output
    for side in ("gate", "drain", "self", "source"):
        text = (folder / f"{side}.txt").read_text()
        values[side] = float(re.search(r"= (\S+)", text)[1])
    return values


@pytest.mark.parametrize("device, corner, temp, w, l, vgs, vds, vsb", [
    ("nfet_01v8_lvt", "tt", 27, 1.0, 1.0, 0.61, 0.53, 0.05),
    ("nfet_01v8_lvt", "slow", -40, 1.0, 1.0, 0.61, 0.53, 0.05),
    ("pfet_01v8_lvt", "tt", 27, 4.0, 2.0, 0.63, 0.47, 0.17),
    ("pfet_01v8_lvt", "slow", -40, 4.0, 2.0, 0.63, 0.47, 0.0),
    ("nfet_01v8_lvt", "tt", 27, 4.0, 1.0, 0.58, 0.21, 0.0),
    ("nfet_01v8_lvt", "tt", 27, 1.0, 1.25, 0.55, 0.33, 0.13),
])
def test_lookup_against_operating_point(built, root, tmp_path, device, corner, temp, w, l,
                                        vgs, vds, vsb):
    # Between two tabulated lengths ID and gm are interpolated, about 2% off.
    tolerance = 0.01 if l in built.mos["l"] else 0.05
    lookup_matches(built, root, tmp_path, (device, corner, temp, w, l, vgs, vds, vsb),
                   current=tolerance, ratios=0.03, vth=0.005)


def lookup_matches(built, root, tmp_path, where, current, ratios, vth):
    """The lookup at one point within the given bounds of an ngspice operating point."""
    device, corner, temp, w, l, vgs, vds, vsb = where
    table = tables.open_table(built, root / TABLES, device, corner, temp, w)
    point = table.point(l, vgs, vds, vsb)
    direct = operating_point(tmp_path, built, device, corner, temp, w, l, vgs, vds, vsb)
    width = w * 1e-6
    assert point["id_per_w"] == pytest.approx(direct["id"] / width, rel=current)
    assert point["gm_id"] * point["id_per_w"] == pytest.approx(direct["gm"] / width, rel=current)
    assert point["gds_id"] == pytest.approx(direct["gds"] / direct["id"], rel=ratios)
    assert point["gmb_id"] == pytest.approx(direct["gmbs"] / direct["id"], rel=ratios)
    assert point["vth"] == pytest.approx(direct["vth"], abs=vth)
    assert point["cgg_per_w"] == pytest.approx(direct["gate"] / width, rel=0.02)
    assert point["cgd_per_w"] == pytest.approx(direct["drain"] / width, rel=0.02)
    assert point["cgs_per_w"] == pytest.approx(direct["source"] / width, rel=0.02)
    assert point["cdd_per_w"] == pytest.approx(direct["self"] / width, rel=0.02)


TERMINALS = ("g", "d", "s")


def charge_matrix(folder, grid, device, corner, temp, w, l, vgs, vds, vsb):
    """dQx/dVy (F) of one transistor by x and y, from the imaginary terminal currents of an AC run."""
    sign = 1 if device.startswith("nfet") else -1
    lines = [
        "* one transistor, each terminal driven in turn",
        kit.header(grid.kit, grid.corner(corner), temp),
        f"XQ d g s b sky130_fd_pr__{device} w={w} l={l}",
        f"vg g 0 {sign * vgs} ac 0", f"vd d 0 {sign * vds} ac 0", "vs s 0 0 ac 0",
        f"vb b 0 {-sign * vsb}", ".control", "set num_threads=1"]
    for driven in TERMINALS:
        lines += [f"alter v{terminal} acmag = {int(terminal == driven)}" for terminal in TERMINALS]
        lines.append("ac lin 1 1e3 1e3")
        for terminal in TERMINALS:
            lines += [f"let c{terminal}{driven} = -imag(i(v{terminal}))/(2*pi*1e3)",
                      f"print c{terminal}{driven}"]
    lines += [".endc", ".end", ""]
    (folder / "ac.sp").write_text("\n".join(lines))
    output = subprocess.run(["ngspice", "-b", "ac.sp"], cwd=folder, capture_output=True,
                            text=True).stdout
    found = {match[1]: float(match[2]) for match in re.finditer(r"^c([gds]{2}) = (\S+)$",
                                                                 output, re.M)}
    assert len(found) == 9, output
    return found


# Each table quantity with the sign that gives dQx/dVy, by xy.
CHARGE_MATRIX = {
    "gg": ("cgg", 1), "gd": ("cgd", -1), "gs": ("cgs", -1),
    "dg": ("cdg", -1), "dd": ("cdd", 1), "ds": ("cds", -1),
    "sg": ("csg", -1), "sd": ("csd", -1), "ss": ("css", 1),
}


# In triode the kit's drain and source resistance (rsh times nrd) shifts the terminal
# currents of the drain and source rows by up to 4%, so both points are in saturation.
@pytest.mark.parametrize("device, corner, temp, w, l, vgs, vds, vsb", [
    ("nfet_01v8_lvt", "tt", 27, 1.0, 1.0, 0.61, 0.53, 0.05),
    ("pfet_01v8_lvt", "tt", 27, 4.0, 2.0, 0.63, 0.47, 0.17),
])
def test_charges_against_ac(built, root, tmp_path, device, corner, temp, w, l, vgs, vds, vsb):
    table = tables.open_table(built, root / TABLES, device, corner, temp, w)
    point = table.point(l, vgs, vds, vsb)
    direct = charge_matrix(tmp_path, built, device, corner, temp, w, l, vgs, vds, vsb)
    width = w * 1e-6
    # Csd is near 0 in saturation, so it is held within 0.1% of Cgg instead.
    near_zero = 0.001 * point["cgg_per_w"]
    for pair, (name, sign) in CHARGE_MATRIX.items():
        assert sign * point[f"{name}_per_w"] == pytest.approx(
            direct[pair] / width, rel=0.02, abs=near_zero), pair


def junction_capacitances(folder, grid, device, w, l, drawn, vds, vsb):
    """capbd and capbs (F) of one transistor at tt and 27 C with drawn ad, pd, as and ps."""
    sign = 1 if device.startswith("nfet") else -1
    name = f"@m.xq.msky130_fd_pr__{device}"
    deck = "\n".join([
        "* one transistor with drawn diffusion",
        kit.header(grid.kit, grid.corner("tt"), 27),
        f"XQ d g s b sky130_fd_pr__{device} w={w} l={l} {drawn}",
        f"vg g 0 {sign * 0.6}", f"vd d 0 {sign * vds}", "vs s 0 0", f"vb b 0 {-sign * vsb}",
        ".control", "set num_threads=1", "op", f"print {name}[capbd] {name}[capbs]",
        ".endc", ".end", ""])
    (folder / "junction.sp").write_text(deck)
    output = subprocess.run(["ngspice", "-b", "junction.sp"], cwd=folder, capture_output=True,
                            text=True).stdout
    values = {match[1]: float(match[2]) for match in re.finditer(r"\[(\w+)\] = (\S+)", output)}
    assert set(values) == {"capbd", "capbs"}, output
    return values["capbd"], values["capbs"]


# Drain and source drawn as an extraction gives them, 0.29 um beyond the gate.
@pytest.mark.parametrize("device, w, l, area, perimeter, vds, vsb", [
    ("nfet_01v8_lvt", 2.0, 1.0, 0.58, 4.58, 0.5, 0.2),
    ("pfet_01v8_lvt", 4.0, 2.0, 1.16, 8.58, 0.9, 0.1),
])
def test_junction_against_operating_point(built, root, tmp_path, device, w, l, area, perimeter,
                                          vds, vsb):
    drawn = f"ad={area} pd={perimeter} as={area} ps={perimeter}"
    drain, source = junction_capacitances(tmp_path, built, device, w, l, drawn, vds, vsb)
    table = tables.open_table(built, root / TABLES, device, "tt", 27, w)
    stack = tables.MosStack([table], l)
    charges = stack.charges(np.array([[0.6]]), np.array([[vds]]), np.array([[vsb]]))
    width = w * 1e-6
    for found, edge, bias in ((drain, "cjd_per_w", vds + vsb), (source, "cjs_per_w", vsb)):
        extra = stack.junction(np.array([bias]), area * 1e-12, perimeter * 1e-6, width)[0]
        assert extra > 0.5 * found
        assert charges[edge][0, 0] * width + extra == pytest.approx(found, rel=0.02)


# Below 40 mV the VDS axis steps geometrically from 2.5 mV. Against a 0.25 mV sweep
# its spline was within 0.2% in ID and 0.7% in gds/ID there, so these bounds are
# tighter than those above, except for the capacitances.
@pytest.mark.parametrize("vds", [0.005, 0.015, 0.03])
@pytest.mark.parametrize("device, corner, temp, w, l, vgs, vsb", [
    ("nfet_01v8_lvt", "slow", -40, 4.0, 1.0, 0.43, 0.0),       # weak inversion
    ("nfet_01v8_lvt", "tt", 27, 1.0, 1.0, 0.95, 0.05),         # strong inversion
    ("pfet_01v8_lvt", "tt", 27, 4.0, 2.0, 0.27, 0.0),          # weak inversion
    ("pfet_01v8_lvt", "tt", 27, 2.0, 2.0, 0.97, 0.1),          # strong inversion
])
def test_small_vds_against_operating_point(built, root, tmp_path, device, corner, temp, w, l,
                                           vgs, vds, vsb):
    lookup_matches(built, root, tmp_path, (device, corner, temp, w, l, vgs, vds, vsb),
                   current=0.005, ratios=0.01, vth=0.001)


def test_least_vds_refused(built, root):
    table = tables.open_table(built, root / TABLES, "nfet_01v8_lvt", "tt", 27, 1.0)
    least = built.mos["vds"][1]
    assert 0 < least < 0.005
    table.point(1.0, 0.5, least, 0.0)
    with pytest.raises(tables.TableError, match=f"VDS = 0.002 V is outside the table's {least:g}"):
        table.point(1.0, 0.5, 0.002, 0.0)
    stack = tables.MosStack([table], 1.0)
    assert stack.least_vds == least
    with pytest.raises(tables.TableError, match="VDS = 0.002 V is outside"):
        stack.check(np.array([[0.5]]), np.array([[0.002]]), np.array([[0.0]]))


def test_resistor_against_operating_point(built, root, tmp_path):
    corner, width, length = "fast", 0.69, 9.0
    bias = built.resistor["bias"]
    deck = "\n".join([
        "* one resistor",
        kit.header(built.kit, built.corner(corner), 27),
        f"XR n 0 0 sky130_fd_pr__res_xhigh_po_0p69 l={length}", f"vr n 0 {bias}",
        ".control", "op", "print -i(vr)", ".endc", ".end", ""])
    (tmp_path / "r.sp").write_text(deck)
    output = subprocess.run(["ngspice", "-b", "r.sp"], cwd=tmp_path, capture_output=True,
                            text=True).stdout
    current = float(re.search(r"-i\(vr\) = (\S+)", output)[1])
    table = tables.open_table(built, root / TABLES, "res_xhigh_po", corner, 27)
    assert table.resistance(width, length) == pytest.approx(bias / current, rel=0.01)


def test_resistor_by_hand(built, root):
    # Kit equations at the fast corner, 1700 ohm/sq and a poly bias of zero: a body
    # of 1700/weff per um with weff = 0.69 - 0.056 um, and two heads of about
    # 188.2/(weff + 1.41) each, less the body of the 0.0592 um the kit trims.
    weff = 0.69 - 0.056
    per_um = 1700 / weff
    total = 2 * 188.2 / (weff + 1.41) + per_um * (9.0 - 0.0592)
    table = tables.open_table(built, root / TABLES, "res_xhigh_po", "fast", 27)
    end, body = table.end_and_body(0.69)
    assert body == pytest.approx(per_um, rel=0.002)
    assert table.resistance(0.69, 9.0) == pytest.approx(total, rel=0.01)
    assert end + body * 9.0 == pytest.approx(table.resistance(0.69, 9.0), rel=0.002)


def test_capacitor_against_ac(built, root, tmp_path):
    deck = "\n".join([
        "* one capacitor",
        kit.header(built.kit, built.corner("tt"), 27),
        "XC n 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=17", "vc n 0 0 ac 1",
        ".control", "ac lin 1 1e6 1e6", "print abs(imag(i(vc))/(2*pi*1e6))", ".endc",
        ".end", ""])
    (tmp_path / "c.sp").write_text(deck)
    output = subprocess.run(["ngspice", "-b", "c.sp"], cwd=tmp_path, capture_output=True,
                            text=True).stdout
    direct = float(re.search(r"\) = (\S+)", output)[1])
    table = tables.open_table(built, root / TABLES, "cap_mim_m3_1", "tt", 27)
    assert table.capacitance(12, 17) == pytest.approx(direct, rel=0.01)


def test_inverse_lookups(built, root):
    table = tables.open_table(built, root / TABLES, "nfet_01v8_lvt", "tt", 27)
    point = table.point(1.0, 0.57, 0.6, 0.0)
    vgs = table.vgs_for_id(point["id_per_w"], 1.0, 0.6, 0.0)
    assert vgs == pytest.approx(0.57, abs=1e-6)
    current, vgs = table.id_for_gm_id(15.0, 1.0, 0.6, 0.0)
    again = table.point(1.0, vgs, 0.6, 0.0)
    assert again["gm_id"] == pytest.approx(15.0, rel=1e-6)
    assert again["id_per_w"] == pytest.approx(current, rel=1e-9)
    with pytest.raises(tables.TableError, match="gm/ID = 60 1/V is outside"):
        table.id_for_gm_id(60.0, 1.0, 0.6, 0.0)


def printed_figures(output):
    """Name, value and unit of each line of a lookup."""
    figures = {}
    for line in output.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+) (\S+)", line)
        assert match, f"no unit on {line!r}"
        figures[match[1]] = (float(match[2]), match[3])
    return figures


def test_lookup_command(built, longem):
    result = longem("lookup", "nfet_01v8_lvt", "--corner", "tt", "--temp", "27", "--l", "1",
                    "--vgs", "0.6", "--vds", "0.6", "--vsb", "0")
    assert result.returncode == 0, result.stderr
    figures = printed_figures(result.stdout)
    assert list(figures) == ["id_per_w", "gm_id", "gds_id", "vth", "cgg_per_w"]
    assert {name: unit for name, (_, unit) in figures.items()} == {
        "id_per_w": "A/m", "gm_id": "1/V", "gds_id": "1/V", "vth": "V", "cgg_per_w": "F/m"}
    assert 0.1 < figures["id_per_w"][0] < 10          # about 1.9 uA/um
    assert 1e-9 < figures["cgg_per_w"][0] < 1e-8      # about 5 fF/um
    result = longem("lookup", "res_xhigh_po", "--corner", "fast", "--temp", "27",
                    "--w", "0.69", "--l", "9")
    assert result.returncode == 0, result.stderr
    assert printed_figures(result.stdout)["r_ohm"][1] == "ohm"
    result = longem("lookup", "cap_mim_m3_1", "--corner", "tt", "--temp", "27",
                    "--w", "30", "--l", "30")
    assert result.returncode == 0, result.stderr
    capacitance, unit = printed_figures(result.stdout)["c_farad"]
    assert unit == "F" and 1e-12 < capacitance < 3e-12  # about 1.8 pF


# SANITY BOUNDS
SANITY = {"gm_id_kt": 1.0, "vth_jump": 0.1, "gm_id_jump": 4.0, "fit_error": 0.002}
TEMP = 27.0
LIMIT = tables.gm_id_limit(TEMP)


def synthetic(gm_id=None, vth=(0.45, 0.45, 0.45)):
    axes = {"l": np.array([1.0, 2.0, 3.0]), "vgs": np.linspace(0.0, 1.2, 7),
            "vds": np.linspace(0.0, 1.2, 5), "vsb": np.array([0.0, 0.1, 0.2, 0.3])}
    shape = tuple(len(axis) for axis in axes.values())
    ratio = np.full(shape, LIMIT - 2.0) if gm_id is None else gm_id
    current = 1e-3 * np.exp(np.cumsum(np.full(shape, 0.2), axis=1))
    values = {"id": current, "gm": ratio * current, "gds": 0.1 * current,
              "gmb": 0.2 * current, "vth": np.broadcast_to(
                  np.array(vth)[:, None, None, None], shape).copy(),
              "cgg": np.full(shape, 5e-9), "cgs": np.full(shape, 3e-9),
              "cgd": np.full(shape, 1e-9), "cdd": np.full(shape, 1e-9),
              "cdg": np.full(shape, 2e-9), "cds": np.full(shape, -2e-9),
              "csg": np.full(shape, 3e-9), "csd": np.full(shape, 0.1e-9),
              "css": np.full(shape, 4e-9), "cjd": np.full(shape, 0.1e-9),
              "cjs": np.full(shape, 0.2e-9)}
    junctions = {"junction_area": np.linspace(1.2e-3, 0.8e-3, 5),
                 "junction_perimeter": np.full(5, 3e-11)}
    return {**axes, **values, **junctions}


@pytest.mark.parametrize("factor, refused", [(1.001, True), (0.999, False)])
def test_gm_id_bound(factor, refused):
    ratio = np.full((3, 7, 5, 4), LIMIT - 2.0)
    ratio[0, 3, 2, 1] = LIMIT * factor
    table = tables.MosTable("nfet_01v8_lvt", synthetic(ratio), TEMP, SANITY)
    reasons = [flag["reason"] for flag in table.flags.summary]
    if refused:
        assert reasons == [f"gm/ID above q/kT ({LIMIT:.4g} 1/V)"]
        with pytest.raises(tables.TableError, match="next to a flagged point"):
            table.point(1.0, 0.55, 0.5, 0.05)
    else:
        assert reasons == []
        table.point(1.0, 0.55, 0.5, 0.05)
    table.point(3.0, 0.55, 0.5, 0.05)


@pytest.mark.parametrize("values, flagged", [
    ([0.40, 0.501], True), ([0.501, 0.40], True),
    ([0.40, 0.499], False), ([0.499, 0.40], False),
])
def test_jumps_both_orders(values, flagged):
    assert tables.jumps(values, 0, 0.1).tolist() == [flagged]


@pytest.mark.parametrize("vth", [(0.40, 0.51, 0.51), (0.51, 0.40, 0.40)])
def test_length_step_refused(vth):
    table = tables.MosTable("nfet_01v8_lvt", synthetic(vth=vth), TEMP, SANITY)
    with pytest.raises(tables.TableError, match="step of VTH between L = 1 and 2 um"):
        table.point(1.5, 0.6, 0.6, 0.1)
    assert table.point(1.0, 0.6, 0.6, 0.1)["vth"] == pytest.approx(vth[0])
    assert table.point(2.0, 0.6, 0.6, 0.1)["vth"] == pytest.approx(vth[1])
    table.point(2.5, 0.6, 0.6, 0.1)


@pytest.mark.parametrize("step", [+5.0, -5.0])
def test_gate_step_refused(step):
    ratio = np.full((3, 7, 5, 4), 20.0)
    ratio[:, 4:] += step
    table = tables.MosTable("nfet_01v8_lvt", synthetic(ratio), TEMP, SANITY)
    with pytest.raises(tables.TableError, match="step of gm/ID between VGS points"):
        table.point(1.0, 0.7, 0.6, 0.1)
    table.point(1.0, 0.1, 0.6, 0.1)


def test_bad_point_kept_out_of_the_spline():
    clean = tables.MosTable("nfet_01v8_lvt", synthetic(), TEMP, SANITY)
    arrays = synthetic()
    arrays["id"][0, 3, 2, 1] = -1e-15
    damaged = tables.MosTable("nfet_01v8_lvt", arrays, TEMP, SANITY)
    with pytest.raises(tables.TableError, match="next to a flagged point"):
        damaged.point(1.0, 0.9, 0.6, 0.1)
    far = damaged.point(1.0, 1.1, 0.6, 0.1)
    assert far["id_per_w"] == pytest.approx(clean.point(1.0, 1.1, 0.6, 0.1)["id_per_w"],
                                            rel=1e-3)
    assert damaged.vgs_for_id(far["id_per_w"], 1.0, 0.6, 0.1) == pytest.approx(1.1, abs=1e-6)


def test_junction_sidewall_starts_at_the_width():
    table = tables.MosTable("nfet_01v8_lvt", synthetic(), TEMP, SANITY)
    stack = tables.MosStack([table], 1.0)
    width, area = 2e-6, 0.5e-12
    per_area = 1.0e-3      # at 0.6 V, the middle of the synthetic axis
    below = stack.junction(np.array([0.6]), area, width - 1e-9, width)
    at = stack.junction(np.array([0.6]), area, width, width)
    above = stack.junction(np.array([0.6]), area, width + 1e-9, width)
    assert below[0] == at[0] == pytest.approx(per_area * area, rel=1e-12)
    assert above[0] > at[0]
    assert above[0] == pytest.approx(per_area * area + 3e-11 * 1e-9, rel=1e-12)

    # linear between axis points, held at the axis ends
    assert stack.junction(np.array([0.45]), area, width, width)[0] == pytest.approx(
        1.05e-3 * area, rel=1e-12)
    assert stack.junction(np.array([2.0]), area, width, width)[0] == pytest.approx(
        0.8e-3 * area, rel=1e-12)
    assert stack.junction(np.array([-0.1]), area, width, width)[0] == pytest.approx(
        1.2e-3 * area, rel=1e-12)


def test_junction_of_repeated_rows():
    arrays = synthetic()
    arrays["junction_area"] = 2 * arrays["junction_area"]
    stack = tables.MosStack([tables.MosTable("nfet_01v8_lvt", synthetic(), TEMP, SANITY),
                             tables.MosTable("nfet_01v8_lvt", arrays, TEMP, SANITY)], 1.0)
    plain = stack.junction(np.array([0.6, 0.6]), 1e-12, 0.0, 1e-6)
    assert plain[1] == pytest.approx(2 * plain[0], rel=1e-12)
    found = stack.repeated([1, 0, 1]).junction(np.full(3, 0.6), 1e-12, 0.0, 1e-6)
    assert found.tolist() == [plain[1], plain[0], plain[1]]
    with pytest.raises(tables.TableError, match=r"reverse bias of shape \(2,\) for 3 rows"):
        stack.repeated([1, 0, 1]).junction(np.full(2, 0.6), 1e-12, 0.0, 1e-6)


def test_outside_the_grid_refused():
    table = tables.MosTable("nfet_01v8_lvt", synthetic(), TEMP, SANITY)
    with pytest.raises(tables.TableError, match="VDS = 0.01 V is outside the table's 0.3"):
        table.point(1.0, 0.6, 0.01, 0.0)
    with pytest.raises(tables.TableError, match="L = 0.5 um is outside"):
        table.point(0.5, 0.6, 0.6, 0.0)


# BUILD
def test_build_and_skip(root, tmp_path, in_root):
    out = tmp_path / "tables"
    grid = f"{CASES}/tables_small/tables.toml"
    result = subprocess.run([str(root / ".venv/bin/longem"), "tables", "--grid", grid,
                             "--out", out, "--jobs", "2"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    progress = [line for line in result.stdout.splitlines() if line.startswith("[")]
    assert len(progress) == 45
    assert progress[-1].startswith("[45/45] ")
    again = subprocess.run([str(root / ".venv/bin/longem"), "tables", "--grid", grid,
                            "--out", out], capture_output=True, text=True)
    assert again.returncode == 0
    assert "45 tables, 45 current, 0 to run" in again.stdout
    assert not [line for line in again.stdout.splitlines() if line.startswith("[")]

    (out / "res_xhigh_po/slow_125C.npz").unlink()
    table = out / "nfet_01v8_lvt/fast_-40C.npz"
    table.write_bytes(table.read_bytes()[:1000])
    third = subprocess.run([str(root / ".venv/bin/longem"), "tables", "--grid", grid,
                            "--out", out], capture_output=True, text=True)
    assert third.returncode == 0, third.stderr
    assert "45 tables, 43 current, 2 to run" in third.stdout
    rerun = sorted(line.split("] ")[1].split(":")[0] for line in third.stdout.splitlines()
                   if line.startswith("["))
    assert rerun == ["nfet_01v8_lvt fast -40 C", "res_xhigh_po slow 125 C"]


# WORKERS
@pytest.mark.parametrize("given, cores, workers", [
    (None, {0, 4, 7}, 3),
    (None, {5}, 1),
    (2, {0, 4, 7}, 2),
])
def test_workers_follow_the_cores_given(monkeypatch, tmp_path, given, cores, workers):
    started = []

    class Pool:
        def __init__(self, max_workers):
            started.append(max_workers)

        def __enter__(self):
            return self

        def __exit__(self, *exception):
            return False

    monkeypatch.setattr(tables.os, "sched_getaffinity", lambda pid: cores)
    monkeypatch.setattr(tables.os, "cpu_count", lambda: 64)
    monkeypatch.setattr(tables, "jobs", lambda grid: [])
    monkeypatch.setattr(tables, "ProcessPoolExecutor", Pool)
    lines = []
    tables.build(ROOT / GRID, tmp_path, given, echo=lines.append)
    assert started == [workers]
    assert lines == [f"tables: 0 tables, 0 current, 0 to run on {workers} workers"]


def test_flags_summarised(tmp_path, in_root):
    out = tmp_path / "tables"
    grid = f"{CASES}/tables_short_pfet/tables.toml"
    result = subprocess.run([sys.executable, "-m", "longem", "tables", "--grid", grid,
                             "--out", out, "--jobs", "2"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = [line for line in result.stdout.splitlines() if not line.startswith("[")]
    assert lines[0] == "tables: 45 tables, 0 current, 45 to run on 2 workers"
    assert lines[1].startswith("tables: 45 runs in ")
    assert lines[2:] == [
        "tables: pfet_01v8_lvt has 13 of 15 tables flagged for VTH steps more than 0.1 V "
        "between lengths at L = 0.35 to 0.5 um and W = 0.42 um. The lookup refuses a length "
        "between 0.35 and 0.5 um next to these flags and reads every tabulated length as "
        "usual, so a design drawn at tabulated lengths is not affected."]

    # what the line says of the lookup
    small = tables.load_grid(grid)
    table = tables.open_table(small, out, "pfet_01v8_lvt", "tt", 27, 0.42)
    with pytest.raises(tables.TableError, match="step of VTH between L = 0.35 and 0.5 um"):
        table.point(0.4, 0.6, 0.6, 0.1)
    for length in (0.35, 0.5):
        assert table.point(length, 0.6, 0.6, 0.1)["id_per_w"] > 0


@pytest.mark.parametrize("kind, flags, line", [
    ("mos", [[], []], None),
    ("mos", [[{"reason": "ID not positive", "points": 3,
               "first": {"w": 1.0, "l": 2.0, "vgs": 0.0, "vds": 0.4, "vsb": 0.0}}],
             [{"reason": "VTH steps more than 0.1 V between lengths", "points": 9,
               "first": {"w": 4.0, "l": [0.35, 0.5], "vgs": 0.0, "vds": 0.4, "vsb": 0.0}}]],
     "tables: dev has 2 of 2 tables flagged for ID not positive at W = 1 um in 1 table; "
     "VTH steps more than 0.1 V between lengths at L = 0.35 to 0.5 um and W = 4 um in 1 "
     "table. The lookup refuses a query whose spline cell, widened by one, touches a "
     "flagged point or step, and a length inside a flagged interval, so a design that "
     "needs those points stops with the lookup's message."),
    ("resistor", [[{"reason": "departs 0.300% from a straight line in length", "w": 0.69}],
                  [], []],
     "tables: dev has 1 of 3 tables flagged for departs 0.300% from a straight line in "
     "length at W = 0.69 um. The lookup refuses the flagged width or capacitor at those "
     "corners and temperatures, so a design that uses it stops with the lookup's message."),
])
def test_flag_summary_kinds(kind, flags, line):
    assert tables.flag_summary(kind, "dev", flags) == line


# TABLES BOUND TO THEIR CONTENT
SMALL = f"{CASES}/tables_small/tables.toml"


def build_small(grid, out):
    return subprocess.run([sys.executable, "-m", "longem", "tables", "--grid", grid, "--out", out,
                           "--jobs", "2"], cwd=ROOT, capture_output=True, text=True)


@pytest.fixture(scope="session")
def small_tables(tmp_path_factory):
    out = tmp_path_factory.mktemp("small") / "tables"
    result = build_small(SMALL, out)
    assert result.returncode == 0, result.stdout + result.stderr
    return out


@pytest.fixture
def small_copy(small_tables, tmp_path):
    out = tmp_path / "tables"
    shutil.copytree(small_tables, out, ignore=shutil.ignore_patterns("runs"))
    return out


def rerun(result):
    return sorted(line.split("] ")[1].split(":")[0] for line in result.stdout.splitlines()
                  if line.startswith("["))


def test_renamed_table_refused(small_copy, in_root):
    folder = small_copy / "nfet_01v8_lvt"
    shutil.copy(folder / "tt_27C.npz", folder / "tt_125C.npz")
    grid = tables.load_grid(SMALL)
    with pytest.raises(tables.TableError, match=re.escape(
            f"{folder}/tt_125C.npz holds nfet_01v8_lvt tt 27 C, not nfet_01v8_lvt tt 125 C; "
            f"run longem tables")):
        tables.open_table(grid, small_copy, "nfet_01v8_lvt", "tt", 125)
    tables.open_table(grid, small_copy, "nfet_01v8_lvt", "tt", 27)


def test_renamed_table_rebuilt(small_copy, in_root):
    folder = small_copy / "nfet_01v8_lvt"
    with np.load(folder / "tt_125C.npz") as data:
        current = np.array(data["id"])
    shutil.copy(folder / "tt_27C.npz", folder / "tt_125C.npz")
    result = build_small(SMALL, small_copy)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "45 tables, 44 current, 1 to run" in result.stdout
    assert rerun(result) == ["nfet_01v8_lvt tt 125 C"]
    table = tables.open_table(tables.load_grid(SMALL), small_copy, "nfet_01v8_lvt", "tt", 125)
    assert np.array_equal(table.values["id"], current[0])


@pytest.mark.parametrize("name, garble, message", [
    ("junction_area", None, "lacks junction_area; run longem tables"),
    ("cds", None, "lacks cds; run longem tables"),
    ("junction_perimeter", lambda values: values[:-1],
     "junction_perimeter has shape (4,), not (5,)"),
])
def test_table_lacking_a_quantity_refused(small_copy, in_root, name, garble, message):
    path = small_copy / "nfet_01v8_lvt/tt_27C.npz"
    with np.load(path) as data:
        arrays = {key: np.array(data[key]) for key in data.files}
    if garble:
        arrays[name] = garble(arrays[name])
    else:
        del arrays[name]
    with open(path, "wb") as handle:
        np.savez(handle, **arrays)
    meta_path = path.with_suffix(".json")
    meta = json.loads(meta_path.read_text())
    meta["arrays"] = sorted(key for key in arrays if key != tables.IDENTITY)
    meta_path.write_text(json.dumps(meta))

    grid = tables.load_grid(SMALL)
    with pytest.raises(tables.TableError, match=re.escape(f"{path}: {message}")):
        tables.open_table(grid, small_copy, "nfet_01v8_lvt", "tt", 27)
    result = build_small(SMALL, small_copy)
    assert result.returncode == 0, result.stdout + result.stderr
    assert rerun(result) == ["nfet_01v8_lvt tt 27 C"]
    tables.open_table(grid, small_copy, "nfet_01v8_lvt", "tt", 27)


def test_table_of_another_grid_refused(small_copy, root, tmp_path, in_root):
    changed = tmp_path / "tables.toml"
    text = (root / SMALL).read_text()
    assert "gm_id_jump = 4.0" in text
    changed.write_text(text.replace("gm_id_jump = 4.0", "gm_id_jump = 5.0"))
    other = tmp_path / "other"
    assert build_small(changed, other).returncode == 0
    shutil.copy(other / "nfet_01v8_lvt/fast_27C.npz", small_copy / "nfet_01v8_lvt/fast_27C.npz")

    grid = tables.load_grid(SMALL)
    with pytest.raises(tables.TableError, match=re.escape(
            f"{small_copy}/nfet_01v8_lvt/fast_27C.npz holds nfet_01v8_lvt fast 27 C of "
            f"another grid; run longem tables")):
        tables.open_table(grid, small_copy, "nfet_01v8_lvt", "fast", 27)
    result = build_small(SMALL, small_copy)
    assert result.returncode == 0, result.stdout + result.stderr
    assert rerun(result) == ["nfet_01v8_lvt fast 27 C"]
    tables.open_table(grid, small_copy, "nfet_01v8_lvt", "fast", 27)


def test_predict_refuses_a_renamed_table(built, root, longem, tmp_path):
    for kind in ("mos", "resistor", "capacitor"):
        for device in getattr(built, kind)["devices"]:
            (tmp_path / device).mkdir()
            for suffix in (".npz", ".json"):
                shutil.copy(root / TABLES / device / f"tt_125C{suffix}", tmp_path / device)
    arguments = ["predict", "cmbias", "--params", f"{CASES}/table_renamed/cmbias.params.toml",
                 "--corner", "tt", "--temp", "125", "--tables", tmp_path]
    result = longem(*arguments)
    assert result.returncode == 0, result.stdout + result.stderr
    assert float(re.search(r"^iout_ua = (\S+)$", result.stdout, re.M)[1]) == \
        pytest.approx(3.506, abs=0.001)

    shutil.copy(root / TABLES / "nfet_01v8_lvt/tt_27C.npz", tmp_path / "nfet_01v8_lvt/tt_125C.npz")
    result = longem(*arguments)
    assert result.returncode == 2, result.stdout + result.stderr
    assert result.stderr == (f"longem: {tmp_path}/nfet_01v8_lvt/tt_125C.npz holds nfet_01v8_lvt "
                             f"tt 27 C, not nfet_01v8_lvt tt 125 C; run longem tables\n")
    assert not result.stdout


# REFUSED INPUTS
def test_missing_table(built, longem, tmp_path):
    result = longem("lookup", "nfet_01v8_lvt", "--corner", "tt", "--temp", "27", "--l", "1",
                    "--vgs", "0.6", "--vds", "0.6", "--vsb", "0", "--tables", tmp_path)
    assert result.returncode != 0
    assert f"no table at {tmp_path}/nfet_01v8_lvt/tt_27C.npz; run longem tables" \
        in result.stderr


def test_garbled_table(built, root, longem, tmp_path):
    folder = tmp_path / "nfet_01v8_lvt"
    folder.mkdir()
    shutil.copy(root / TABLES / "nfet_01v8_lvt/tt_27C.json", folder)
    (folder / "tt_27C.npz").write_text("this is not a numpy archive\n")
    arguments = ["lookup", "nfet_01v8_lvt", "--corner", "tt", "--temp", "27", "--l", "1",
                 "--vgs", "0.6", "--vds", "0.6", "--vsb", "0", "--tables", tmp_path]
    result = longem(*arguments)
    assert result.returncode != 0
    assert "tt_27C.npz: not a readable table" in result.stderr

    table = (root / TABLES / "nfet_01v8_lvt/tt_27C.npz").read_bytes()
    (folder / "tt_27C.npz").write_bytes(table[:len(table) // 2])
    result = longem(*arguments)
    assert result.returncode != 0
    assert "tt_27C.npz: not a readable table" in result.stderr

    (folder / "tt_27C.json").write_text('{"format": 1, "kit": ')
    result = longem(*arguments)
    assert result.returncode != 0
    assert "tt_27C.json: not readable as JSON" in result.stderr


def test_stale_table(built, root, tmp_path):
    changed = tmp_path / "tables.toml"
    changed.write_text((root / GRID).read_text().replace("gm_id_jump = 4.0",
                                                         "gm_id_jump = 5.0"))
    grid = tables.load_grid(changed)
    with pytest.raises(tables.TableError, match="built for another grid; run longem tables"):
        tables.open_table(grid, root / TABLES, "nfet_01v8_lvt", "tt", 27)


def grid_with_vds(root, folder, vds):
    """A copy of the committed grid with its VDS axis replaced by the lines in vds."""
    text = (root / GRID).read_text()
    axis = re.compile(r"^vds = \[\n.*?^\]\n", re.M | re.S)
    assert axis.search(text), "the committed grid gives no segmented vds"
    path = folder / "tables.toml"
    path.write_text(axis.sub(lambda _: vds + "\n" if vds else "", text, count=1))
    return path


def test_vds_segments_join(root, tmp_path, in_root):
    single = grid_with_vds(root, tmp_path, "vds = {start = 0.0, stop = 1.32, steps = 33}")
    uniform = tables.load_grid(single).mos["vds"]
    joined = grid_with_vds(root, tmp_path, "vds = [{start = 0.0, stop = 0.12, steps = 3}, "
                                           "{start = 0.12, stop = 1.32, steps = 30}]")
    assert np.array_equal(tables.load_grid(joined).mos["vds"], uniform)

    vds = tables.load_grid(root / GRID).mos["vds"]
    ratios = vds[2:13] / vds[1:12]
    assert vds[0] == 0 and vds[1] == 0.0025 and vds[12] == 0.12
    assert ratios == pytest.approx(np.full(11, 48 ** (1 / 11)), rel=1e-6)
    assert np.diff(vds[12:]) == pytest.approx(np.full(30, 0.04))


@pytest.mark.parametrize("vds, message", [
    # garbled
    ('vds = "fine"', "'vds' must give start, stop and steps, and may give spacing"),
    ("vds = [0.0, 0.0025, 0.005, 0.01]", "'vds' must give start, stop and steps"),
    ("vds = [{start = 0.0, stop = 0.1, steps = 4, step = 0.025}]",
     "'vds' must give start, stop and steps"),
    ("vds = [{start = 0.0, stop = 0.1, steps = 2.5}]", "'vds' needs a whole number of steps"),
    ("vds = [{start = 0.0, stop = \"0.1\", steps = 4}]",
     "'vds' must run from a start of 0 or more up to its stop"),
    ('vds = [{start = 0.0, stop = 0.1, steps = 4, spacing = "log"}]',
     "'vds' spacing must be uniform or geometric, not 'log'"),
    # unsorted
    ("vds = [{start = 0.0, stop = 0.12, steps = 3}, {start = 0.0, stop = 0.01, steps = 2}]",
     "'vds' segment 2 must start at 0.12, where segment 1 stops"),
    ("vds = [{start = 0.0, stop = 0.12, steps = 3}, {start = 0.16, stop = 1.32, steps = 29}]",
     "'vds' segment 2 must start at 0.12, where segment 1 stops"),
    ("vds = [{start = 0.12, stop = 0.0, steps = 3}]",
     "'vds' must run from a start of 0 or more up to its stop"),
    # negative
    ("vds = [{start = -0.01, stop = 0.12, steps = 4}]",
     "'vds' must run from a start of 0 or more up to its stop"),
    ("vds = [{start = 0.0, stop = 0.12, steps = 0}]", "'vds' needs a whole number of steps"),
    ('vds = [{start = 0.0, stop = 0.12, steps = 6, spacing = "geometric"}]',
     "'vds' needs a start above 0 for geometric spacing"),
    ("vds = [{start = 0.01, stop = 1.32, steps = 33}]", "'vds' must start at 0"),
    # missing
    ("", "'vds' must give start, stop and steps"),
    ("vds = []", "'vds' must give start, stop and steps"),
    ("vds = [{start = 0.0, stop = 0.12}]", "'vds' must give start, stop and steps"),
    ("vds = [{start = 0.0, stop = 0.01, steps = 2}]", "'vds' needs at least 3 steps"),
])
def test_vds_axis_refused(root, tmp_path, in_root, vds, message):
    path = grid_with_vds(root, tmp_path, vds)
    with pytest.raises(ParamError, match=re.escape(f"{path}: [mos]: {message}")):
        tables.load_grid(path)


def test_vsb_from_above_0_refused(root, tmp_path, in_root):
    text = (root / GRID).read_text()
    line = "vsb = {start = 0.0, stop = 0.6, steps = 6}"
    assert line in text
    path = tmp_path / "tables.toml"
    path.write_text(text.replace(line, "vsb = {start = 0.1, stop = 0.6, steps = 5}"))
    with pytest.raises(ParamError, match=re.escape(f"{path}: [mos]: 'vsb' must start at 0")):
        tables.load_grid(path)


@pytest.fixture(scope="session")
def raw_file(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    (folder / "one.sp").write_text("* one resistor\nR1 n 0 1k\nv0 n 0 1\n.control\n"
                                   "set filetype=binary\nop\nwrite one.raw i(v0)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", "one.sp"], cwd=folder, capture_output=True)
    return (folder / "one.raw").read_bytes()


@pytest.mark.parametrize("garble, message", [
    (lambda data: data, None),
    (lambda data: data[:-4], "bytes for 1 points of 2 vectors"),
    (lambda data: data.replace(b"i(v0)", b"i(v9)"), "holds i(v9) where i(v0) was expected"),
    (lambda data: data.replace(b"Binary:", b"Values:"), "not a binary ngspice raw file"),
    (None, "ngspice wrote no output"),
])
def test_garbled_raw(raw_file, tmp_path, garble, message):
    path = tmp_path / "garbled.raw"
    if garble:
        path.write_bytes(garble(raw_file))
    if message is None:
        assert tables.read_raw(path, ["i(v0)"])["i(v0)"][0] == pytest.approx(-1e-3)
        return
    with pytest.raises(tables.TableError, match=re.escape(message)):
        tables.read_raw(path, ["i(v0)"])


@pytest.mark.parametrize("arguments, message", [
    (["lookup", "nfet_09v9", "--corner", "tt", "--temp", "27", "--l", "1", "--vgs", "0.6",
      "--vds", "0.6", "--vsb", "0"], "kit 'sky130A' has no device 'nfet_09v9'"),
    (["lookup", "nfet_01v8", "--corner", "tt", "--temp", "27", "--l", "1", "--vgs", "0.6",
      "--vds", "0.6", "--vsb", "0"], "tabulates no 'nfet_01v8'"),
    (["lookup", "nfet_01v8_lvt", "--corner", "typical", "--temp", "27", "--l", "1",
      "--vgs", "0.6", "--vds", "0.6", "--vsb", "0"], "no corner 'typical'"),
    (["lookup", "nfet_01v8_lvt", "--corner", "tt", "--temp", "25", "--l", "1",
      "--vgs", "0.6", "--vds", "0.6", "--vsb", "0"], "no tables at 25 C"),
    (["lookup", "res_xhigh_po", "--corner", "tt", "--temp", "27", "--w", "0.5", "--l", "9"],
     "no width 0.5 um"),
    (["tables", "--grid", f"{CASES}/tables_nokit/tables.toml"],
     "kit 'nokit' is not on this machine"),
    (["tables", "--grid", f"{CASES}/tables_no_device/tables.toml"],
     "kit 'sky130A' has no device 'nfet_09v9'"),
    (["tables", "--grid", f"{CASES}/tables_missing/tables.toml"], "no such grid file"),
])
def test_refused(built, longem, arguments, message):
    result = longem(*arguments)
    assert result.returncode != 0
    assert result.stderr.startswith("longem: "), result.stderr
    assert message in result.stderr, result.stderr


# FIT OF A STACK
def test_tensor_spline_is_the_fit_of_each_axis(rng=np.random.default_rng(7)):
    from scipy.interpolate import make_interp_spline
    axes = [np.array([0.0, 0.1, 0.3, 0.6, 1.0]), np.array([0.0, 0.5, 1.0, 1.5]),
            np.array([-1.0, 0.0, 0.5, 2.0, 3.0, 4.0])]
    values = rng.normal(size=(5, 4, 6, 2))
    coefficients = values
    for number, axis in enumerate(axes):
        spline = make_interp_spline(axis, np.moveaxis(coefficients, number, 0), k=3)
        coefficients = np.moveaxis(spline.c, 0, number)
    found = tables.tensor_spline(axes, values)
    assert np.allclose(found.c, coefficients, rtol=1e-12, atol=1e-12)
    # the fit passes through the values at the grid's points
    assert found((0.3, 1.0, 0.5))[1] == pytest.approx(values[2, 2, 2, 1], abs=1e-12)


def test_repeated_stack_reads_each_row_in_its_table(built, root):
    fast = tables.open_table(built, root / TABLES, "nfet_01v8_lvt", "fast", 27, 1.0)
    slow = tables.open_table(built, root / TABLES, "nfet_01v8_lvt", "slow", 27, 1.0)
    stack = tables.MosStack([fast, slow], 1.0)
    vgs, vds, vsb = np.array([[0.5], [0.5]]), np.array([[0.4], [0.4]]), np.array([[0.0], [0.0]])
    plain = stack.evaluate(vgs, vds, vsb)
    for rows in ([1, 0, 1], [0, 0]):
        shape = (len(rows), 1)
        found = stack.repeated(rows).evaluate(np.full(shape, 0.5), np.full(shape, 0.4),
                                              np.zeros(shape))
        for number, row in enumerate(rows):
            assert found["id_per_w"][number, 0] == plain["id_per_w"][row, 0]
    # the fast table carries more current than the slow one, so a swap shows
    assert plain["id_per_w"][0, 0] > 1.2 * plain["id_per_w"][1, 0]


def test_stack_splits_dc_from_charges(built, root):
    table = tables.open_table(built, root / TABLES, "nfet_01v8_lvt", "tt", 27, 1.0)
    point = table.point(1.25, 0.61, 0.53, 0.05)
    stack = tables.MosStack([table], 1.25)
    query = [np.array([[value]]) for value in (0.61, 0.53, 0.05)]
    dc = stack.evaluate(*query)
    charges = stack.charges(*query)
    assert list(dc) == ["id_per_w", "gm_id", "gds_id", "gmb_id", "vth"]
    assert list(charges) == [f"{name}_per_w" for name in (
        "cgg", "cgs", "cgd", "cdd", "cdg", "cds", "csg", "csd", "css", "cjd", "cjs")]
    assert sorted(point) == sorted([*dc, *charges])
    for name, value in {**dc, **charges}.items():
        assert value[0, 0] == pytest.approx(point[name], rel=1e-9), name
