import math

import numpy as np
import pytest

from longem import kit, spice, tables
from longem.params import ParamError

KIT = "sky130A"
MODEL = "res_xhigh_po"
TYPICAL = kit.Corner("tt", "tt", None, None)
FREQUENCY = 1e6


@pytest.fixture(autouse=True)
def fresh():
    kit.resistor_end_capacitance.cache_clear()
    yield
    kit.resistor_end_capacitance.cache_clear()


# HAND VALUES
def test_ends_by_hand():
    # 0.5 * (10.1 + 2.08) um * (0.69 - 0.056) um * 1.06e-4 F/m^2 at nominal
    front, back = kit.resistor_end_capacitance(KIT, MODEL, TYPICAL, 0.69, 10.1)
    assert front == pytest.approx(4.0927236e-16, rel=1e-9)
    assert back == front


@pytest.mark.parametrize("cap, factor", [("high", 1.19), ("low", 0.81)])
def test_capacitor_corner_scales_the_ends(cap, factor):
    nominal = kit.resistor_end_capacitance(KIT, MODEL, TYPICAL, 0.69, 10.1)
    moved = kit.resistor_end_capacitance(KIT, MODEL, kit.Corner(cap, "tt", None, cap), 0.69, 10.1)
    assert np.divide(moved, nominal) == pytest.approx([factor, factor], rel=1e-9)


# SECOND SIMULATION
def end_deck(corner, length):
    return "\n".join([
        f"* res_xhigh_po_0p69 ends at {corner.name}",
        kit.header(KIT, corner, 27),
        f"xfront front 0 0 sky130_fd_pr__res_xhigh_po_0p69 l={length}",
        f"xback 0 back 0 sky130_fd_pr__res_xhigh_po_0p69 l={length}",
        "vfront front 0 dc 0 ac 1",
        "vback back 0 dc 0 ac 1",
        ".control", "set num_threads=1",
        f"ac lin 1 {FREQUENCY} {FREQUENCY}",
        "wrdata ends.txt real(i(vfront)) imag(i(vfront)) real(i(vback)) imag(i(vback))",
        ".endc", ".end", ""])


@pytest.mark.parametrize("name", ["tt", "slow", "fast"])
def test_ends_against_ngspice(root, tmp_path, name):
    corner = tables.load_grid(root / "designs/tables.toml").corner(name)
    spice.run(tmp_path, end_deck(corner, 10.1))
    row = np.loadtxt(tmp_path / "ends.txt", ndmin=2)[0]
    assert row[0] == FREQUENCY

    # Each source drives one end with the other end and the substrate grounded, so
    # the real part is 1/R and the imaginary part the driven end's capacitance.
    omega = 2 * math.pi * FREQUENCY
    measured = [-row[3] / omega, -row[7] / omega]
    assert row[1] < 0 and row[5] < 0
    read = kit.resistor_end_capacitance(KIT, MODEL, corner, 0.69, 10.1)
    assert read == pytest.approx(measured, rel=0.02)


# REFUSALS
FILES = ("models_resistors.spice", "models_capacitors.spice", "parameters_fet_tt.spice",
         "parameters_cap_nom.spice")


def kit_copy(tmp_path, monkeypatch, name=None, old=None, new=None):
    """A kit of the four files that the reader needs, one of them edited or left out."""
    source = kit.root(KIT) / "continuous"
    folder = tmp_path / KIT / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    for file in FILES:
        if file != name:
            (folder / file).symlink_to(source / file)
        elif old is not None:
            text = (source / file).read_text()
            assert old in text
            (folder / file).write_text(text.replace(old, new))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def test_copy_reads_as_the_kit(tmp_path, monkeypatch):
    kit_copy(tmp_path, monkeypatch)
    assert kit.resistor_end_capacitance(KIT, MODEL, TYPICAL, 0.69, 10.1)[0] == \
        pytest.approx(4.0927236e-16, rel=1e-9)


FRONT = "xc0 r0 sub sky130_fd_pr__model__parasitic__cap_p2ps w = {weff} l = {l+2.08} m = 0.5\n"


@pytest.mark.parametrize("name, old, new, match", [
    ("models_resistors.spice", FRONT, "", "places no capacitance from r0 to sub"),
    ("models_resistors.spice", FRONT, FRONT.replace(" m = 0.5", ""), "gives no w, l or m"),
    ("models_resistors.spice", FRONT, FRONT.replace("{l+2.08}", "{l+*2.08}"), "cannot evaluate"),
    ("models_resistors.spice", "+ weff = {w-0.056+2*sw_polycd}",
     "+ weff = {w-0.056+2*pow(sw_polycd)}", "cannot evaluate"),
    ("models_capacitors.spice", "c = {l*w*crpf_precision*1e-12*sw_fox_poly_cap}",
     "c = {l*w*crpf_precision*1e-12*sw_fox_poly_cap*}", "cannot evaluate"),
    ("models_capacitors.spice", ".param  crpf_precision = 1.06e-04", "", "cannot evaluate"),
    ("models_capacitors.spice", "c0 r0 sub  c =", "c0 r0 r0  c =", "no capacitor between its ports"),
    ("parameters_cap_nom.spice", ".param sw_fox_poly_cap", ".param sw_fox_poly", "cannot evaluate"),
    ("parameters_fet_tt.spice", ".param sw_polycd = {0.0+", ".param sw_polycd = {0.0+*",
     "cannot evaluate"),
])
def test_garbled_kit_is_refused(tmp_path, monkeypatch, name, old, new, match):
    kit_copy(tmp_path, monkeypatch, name, old, new)
    with pytest.raises(ParamError, match=match):
        kit.resistor_end_capacitance(KIT, MODEL, TYPICAL, 0.69, 10.1)


@pytest.mark.parametrize("name", FILES)
def test_missing_file_is_refused(tmp_path, monkeypatch, name):
    kit_copy(tmp_path, monkeypatch, name)
    with pytest.raises(ParamError, match=f"lacks .*{name}"):
        kit.resistor_end_capacitance(KIT, MODEL, TYPICAL, 0.69, 10.1)


def test_missing_kit_is_refused():
    with pytest.raises(ParamError, match="kit 'nokit' is not on this machine"):
        kit.resistor_end_capacitance("nokit", MODEL, TYPICAL, 0.69, 10.1)


def test_missing_resistor_is_refused():
    with pytest.raises(ParamError, match="no subcircuit sky130_fd_pr__res_nokit_po"):
        kit.resistor_end_capacitance(KIT, "res_nokit_po", TYPICAL, 0.69, 10.1)
