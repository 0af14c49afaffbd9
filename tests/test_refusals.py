import shutil

import pytest

CASES = "tests/cases"
TARGET = "designs/cmbias.toml"
K_ONE = "'k' must be a whole number of at least 2, not 1, as K = 1 leaves the beta multiplier " \
    "only its zero-current state"


def case(name, file="cmbias.params.toml"):
    return f"{CASES}/{name}/{file}"


def designs_with(root, folder, name):
    """A designs folder with the parameters of a case and the committed drawing."""
    designs = folder / "designs"
    designs.mkdir()
    shutil.copy(root / case(name), designs)
    shutil.copy(root / "designs/cmbias.sch", designs)
    return designs


# PARAMETER FILES
# Each of these is refused by every command that reads the parameters, views included.
REFUSED = [
    ("params_m8", "[device.m1]: unknown key 'm'"),
    ("params_nf2", "[device.mout]: unknown key 'nf'"),
    ("params_cc_m2", "[capacitor.cc]: unknown key 'm'"),
    ("params_cc_no_units", "[capacitor.cc]: 'units' is missing"),
    ("params_cc_units0", "[capacitor.cc]: 'units' must be a whole number of at least 1, not 0"),
    ("params_cc_units_text",
     "[capacitor.cc]: 'units' must be a whole number of at least 1, not 'two'"),
    ("params_m3", "[device.m3] is not a device of cmbias"),
    ("params_k0", "[core]: 'k' must be a whole number of at least 1, not 0"),
    ("params_l0p3", "[device.ota_in]: l = 0.3 um is below 0.35 um"),
    ("params_pair_odd", "[device.m1] and [device.m2]: 'units' = 3 and 3"),
    ("params_pair_unequal", "[device.m1] and [device.m2]: 'units' = 2 and 4"),
    ("params_cell_lna", "'cell' = 'lna', not 'cmbias'"),
]


@pytest.mark.parametrize("name, message", REFUSED)
def test_views_refuses(root, longem, tmp_path, name, message):
    designs = designs_with(root, tmp_path, name)
    build = tmp_path / "build"
    result = longem("views", "cmbias", "--designs", designs, "--build", build)
    assert result.returncode == 2, result.stderr
    assert result.stderr.startswith(f"longem: {designs}/cmbias.params.toml: "), result.stderr
    assert message in result.stderr, result.stderr
    assert not build.exists()


@pytest.mark.parametrize("name, message", REFUSED + [("params_k1", f"[core]: {K_ONE}")])
@pytest.mark.parametrize("command", ["predict", "startup"])
def test_prediction_refuses(longem, command, name, message):
    result = longem(command, "cmbias", "--params", case(name), "--corner", "tt", "--temp", "27")
    assert result.returncode == 2, result.stdout + result.stderr
    assert result.stderr.startswith(f"longem: {case(name)}: "), result.stderr
    assert message in result.stderr, result.stderr
    assert not result.stdout


def test_compensation_refuses_k_one(longem, tmp_path):
    result = longem("compensate", "cmbias", "--sized", case("sized_k1", "cmbias.sized.toml"),
                    "--out", tmp_path)
    assert result.returncode == 2, result.stdout + result.stderr
    assert f"[core]: {K_ONE}" in result.stderr, result.stderr
    assert not list(tmp_path.iterdir())


def test_sizing_refuses_k_one(root, longem, tmp_path):
    text = (root / TARGET).read_text()
    assert "k = 4 " in text
    target = tmp_path / "cmbias.toml"
    target.write_text(text.replace("k = 4 ", "k = 1 ", 1))
    result = longem("size", "cmbias", "--target", target, "--out", tmp_path / "out")
    assert result.returncode == 2, result.stdout + result.stderr
    assert f"{target} [target]: {K_ONE}" in result.stderr, result.stderr
    assert not (tmp_path / "out").exists()


# The planted k_one fault must still build, so that sign-off can catch it.
def test_views_builds_k_one(root, longem, tmp_path):
    build = tmp_path / "build"
    result = longem("views", "cmbias", "--designs", designs_with(root, tmp_path, "params_k1"),
                    "--build", build)
    assert result.returncode == 0, result.stderr
    netlist = (build / "netlist/cmbias.spice").read_text().splitlines()
    assert len([line for line in netlist if line.startswith("XM3[")]) == 1
    assert len([line for line in netlist if line.startswith("XM4[")]) == 1


# COMMAND LINE
@pytest.mark.parametrize("arguments, message", [
    (["res_xhigh_po", "--w", "0.69", "--l", "9", "--vgs", "0.6"],
     "res_xhigh_po is a resistor and takes no --vgs"),
    (["res_xhigh_po", "--w", "0.69", "--l", "9", "--vds", "0.6", "--vsb", "0"],
     "res_xhigh_po is a resistor and takes no --vds or --vsb"),
    (["cap_mim_m3_1", "--w", "12", "--l", "12", "--vsb", "0"],
     "cap_mim_m3_1 is a capacitor and takes no --vsb"),
])
def test_lookup_refuses_transistor_options(longem, arguments, message):
    result = longem("lookup", *arguments, "--corner", "tt", "--temp", "27")
    assert result.returncode == 2, result.stdout + result.stderr
    assert result.stderr == f"longem: {message}\n"
    assert not result.stdout


@pytest.mark.parametrize("repeat", ["0", "-1"])
def test_predict_refuses_repeat_below_one(longem, repeat):
    result = longem("predict", "cmbias", "--corner", "tt", "--temp", "27", "--repeat", repeat)
    assert result.returncode == 2, result.stdout + result.stderr
    assert result.stderr == f"longem: --repeat must be at least 1, not {repeat}\n"
    assert not result.stdout
