import re
import shutil

import pytest

CASES = "tests/cases"
MULTIPLIER = re.compile(r"(?:^|\s)(m|mult|mf)=", re.IGNORECASE)
# xschem writes m=1 and mult=1 on every single device of the netlist.
NETLIST_MULTIPLIER = re.compile(r"(?:^|\s)(m|mult|mf|nf)=(?!1(?:\s|$))", re.IGNORECASE)


def generated(build):
    return sorted(path for path in build.rglob("*") if path.is_file())


# REFUSED PARAMETER FILES AND DRAWINGS

@pytest.mark.parametrize("case, name, message", [
    ("nfet_w0p41", "cmbias.params.toml",
     "[device.m1]: w = 0.41 um is below the kit's 0.42 um for nfet_01v8_lvt"),
    ("garbled", "cmbias.params.toml", "not readable as TOML"),
    ("size_text", "cmbias.params.toml", "[device.m2]: 'l' must be a number, not '1.0u'"),
    ("nokit", "cmbias.params.toml", "kit 'nokit' is not on this machine"),
    ("drawn_unknown", "cmbias.sch", "draws MOUT2, which is not a device of cmbias"),
    ("drawn_missing", "cmbias.sch", "does not draw MOUT"),
    ("drawn_twice", "cmbias.sch", "draws M4 twice"),
    ("drawn_model", "cmbias.sch",
     "MS2 is drawn as nfet_01v8_lvt but the parameters give pfet_01v8_lvt"),
    ("drawn_chain_label", "cmbias.sch",
     "chain RZ needs exactly one end label named RZ_M and one named RZ_P"),
    ("drawn_garbled", "cmbias.sch", "the record at line 109 never closes its braces"),
    ("drawn_ideal", "cmbias.sch", "draws res.sym, which is no kit device, label or pin"),
    ("drawn_mult", "cmbias.sch", "M1 has mult=2, but a unit count must be an instance array"),
    ("drawn_port", "cmbias.sch", "needs one out pin labelled IOUT"),
    ("no_drawing", "cmbias.sch", "no such drawn schematic"),
])
def test_refused(longem, tmp_path, case, name, message):
    build = tmp_path / "build"
    result = longem("views", "cmbias", "--designs", f"{CASES}/{case}", "--build", build)
    assert result.returncode != 0
    assert result.stderr.startswith(f"longem: {CASES}/{case}/{name}: "), result.stderr
    assert message in result.stderr, result.stderr
    assert not build.exists()


def test_missing_file(longem, tmp_path):
    designs = tmp_path / "designs"
    designs.mkdir()
    build = tmp_path / "build"
    result = longem("views", "cmbias", "--designs", designs, "--build", build)
    assert result.returncode != 0
    assert f"{designs}/cmbias.params.toml: no such parameter file" in result.stderr
    assert not build.exists()


# ACCEPTED PARAMETER FILES

def test_smallest_nfet_width(longem, tmp_path):
    build = tmp_path / "build"
    result = longem("views", "cmbias", "--designs", f"{CASES}/nfet_w0p42", "--build", build)
    assert result.returncode == 0, result.stderr

    netlist = (build / "netlist" / "cmbias.spice").read_text().splitlines()
    m1 = [line for line in netlist if line.startswith("XM1[")]
    assert len(m1) == 4
    assert all(line.endswith(" VBN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=0.42 nf=1 m=1")
               for line in m1)

    schematic = (build / "xschem" / "cmbias.sch").read_text()
    assert len(re.findall(r"\{name=M1\[3:0\] W=0\.42 L=1 ", schematic)) == 1


def test_cc_units_as_an_array(root, longem, tmp_path):
    designs = tmp_path / "designs"
    designs.mkdir()
    shutil.copy(root / CASES / "cc_units2" / "cmbias.params.toml", designs)
    shutil.copy(root / "designs" / "cmbias.sch", designs)
    build = tmp_path / "build"
    result = longem("views", "cmbias", "--designs", designs, "--build", build)
    assert result.returncode == 0, result.stderr

    netlist = (build / "netlist" / "cmbias.spice").read_text().splitlines()
    assert [line for line in netlist if line.startswith("XCC")] == [
        "XCC[1] pg cz sky130_fd_pr__cap_mim_m3_1 W=12 L=12 m=1",
        "XCC[0] pg cz sky130_fd_pr__cap_mim_m3_1 W=12 L=12 m=1"]
    schematic = (build / "xschem" / "cmbias.sch").read_text()
    assert len(re.findall(r"\{name=CC\[1:0\] W=12 L=12 ", schematic)) == 1
    layout = (build / "layout" / "cmbias.params.tcl").read_text().splitlines()
    assert "dict set params cc {model cap_mim_m3_1 w 12 l 12 units 2}" in layout
    bench = (build / "benches" / "cmbias" / "params.spice").read_text().splitlines()
    assert ".param cc_units=2 cc_w=12 cc_l=12" in bench


def test_no_multiplier_on_instances(longem, tmp_path):
    build = tmp_path / "build"
    assert longem("views", "cmbias", "--build", build).returncode == 0

    instances = {".spice": 0, ".sch": 0}
    for path in generated(build):
        for line in path.read_text().splitlines():
            if path.suffix == ".spice" and line[:1] in ("X", "x") or \
                    path.suffix == ".sch" and line.startswith("C {"):
                instances[path.suffix] += 1
                pattern = NETLIST_MULTIPLIER if path.suffix == ".spice" else MULTIPLIER
                assert not pattern.search(line), f"{path.name}: {line}"
    assert all(instances.values()), instances


def test_same_bytes_every_run(longem, tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    assert longem("views", "cmbias", "--build", first).returncode == 0
    assert longem("views", "cmbias", "--build", second).returncode == 0

    names = [path.relative_to(first) for path in generated(first)]
    assert names == [path.relative_to(second) for path in generated(second)]
    for name in names:
        assert (first / name).read_bytes() == (second / name).read_bytes(), name

