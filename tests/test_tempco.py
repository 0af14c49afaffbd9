import shutil

import numpy as np
import pytest

from longem import cmbias, kit, netlist, params, predict, tables
from longem.params import ParamError

KIT = "sky130A"


@pytest.fixture(autouse=True)
def fresh():
    kit.resistor_tempco.cache_clear()
    yield
    kit.resistor_tempco.cache_clear()


# HAND VALUES
# The body's tc1 is -1.47e-3 - 5e-7 times the sheet resistance, which is 2000,
# 2300 and 1700 ohm/sq at the nominal, high and low corners.
@pytest.mark.parametrize("res, tc1", [(None, -2.47e-3), ("high", -2.62e-3), ("low", -2.32e-3)])
def test_body_coefficients_by_hand(res, tc1):
    body, head = kit.resistor_tempco(KIT, "res_xhigh_po", res)
    assert body == pytest.approx((tc1, 2.7e-6, 25.0), rel=1e-9)
    assert head == pytest.approx((-4.3e-4, -1.3e-5, 25.0), rel=1e-9)


def test_factors_by_hand():
    # 1 - 2.47e-3 * 100 + 2.7e-6 * 100^2 = 0.780 and 1 + 2.47e-3 * 65 + 2.7e-6 * 65^2 = 1.172
    hot, _ = kit.resistor_factors(KIT, "res_xhigh_po", None, 125.0)
    cold, _ = kit.resistor_factors(KIT, "res_xhigh_po", None, -40.0)
    assert hot == pytest.approx(0.780, abs=1e-6)
    assert cold == pytest.approx(1.1719575, abs=1e-9)


def test_core_resistance_follows_the_factors(root):
    grid = tables.load_grid(root / "designs/tables.toml")
    core_params = params.load(root / "designs/cmbias.params.toml")
    found = [point for point in predict.points(grid) if point.corner.name == "fast"]
    devices = netlist.load(root / "netlist/cmbias.spice", "cmbias", cmbias.PORTS)
    plain = predict.Core(core_params, grid, root / "build/tables", found, netlist=devices)
    heated = predict.Core(core_params, grid, root / "build/tables", found, tempco=True,
                          netlist=devices)
    ratio = heated.resistance("RS") / plain.resistance("RS")
    expected = [kit.resistor_factors(KIT, "res_xhigh_po", "low", point.temp)[0]
                for point in found]
    # the heads, a few hundred ohms of some 26 kohm, follow their own coefficients
    assert ratio == pytest.approx(expected, abs=0.003)
    assert np.all(np.diff(ratio) < 0)


# REFUSALS
def kit_copy(tmp_path, monkeypatch, models=None, parameters=None):
    source = kit.root(KIT) / "continuous"
    folder = tmp_path / KIT / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    for name, text in (("models_resistors.spice", models),
                       ("parameters_res_nom.spice", parameters)):
        if text is None:
            shutil.copy(source / name, folder / name)
        else:
            (folder / name).write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def test_model_without_coefficients_is_refused(tmp_path, monkeypatch):
    text = (kit.root(KIT) / "continuous" / "models_resistors.spice").read_text()
    kit_copy(tmp_path, monkeypatch, models=text.replace(".model resbody r tc1", ".model resbody r"))
    with pytest.raises(ParamError, match="has no model resbody with tc1, tc2 and tnom"):
        kit.resistor_tempco(KIT, "res_xhigh_po", None)


def test_garbled_coefficient_is_refused(tmp_path, monkeypatch):
    text = (kit.root(KIT) / "continuous" / "models_resistors.spice").read_text()
    garbled = text.replace("tc2 = 2.7e-6 tnom = 25", "tc2 = 2.7e-6*pow(2) tnom = 25")
    assert garbled != text
    kit_copy(tmp_path, monkeypatch, models=garbled)
    with pytest.raises(ParamError, match="cannot evaluate"):
        kit.resistor_tempco(KIT, "res_xhigh_po", None)


def test_missing_resistor_is_refused():
    with pytest.raises(ParamError, match="no subcircuit sky130_fd_pr__res_nokit_po"):
        kit.resistor_tempco(KIT, "res_nokit_po", None)
