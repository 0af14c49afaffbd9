import os
import re
import shlex
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from longem import params

from conftest import ROOT

MULTIPLIERS = ("m", "mult", "mf", "nf")

# The kit symbols write these on every transistor. They are ignored only while
# they hold the symbol's own expressions for a single device.
KIT_DEFAULTS = {
    "ad": "int((nf+1)/2)*W/nf*0.29",
    "as": "int((nf+2)/2)*W/nf*0.29",
    "pd": "2*int((nf+1)/2)*(W/nf+0.29)",
    "ps": "2*int((nf+2)/2)*(W/nf+0.29)",
    "nrd": "0.29/W",
    "nrs": "0.29/W",
    "sa": "0",
    "sb": "0",
    "sd": "0",
}


class SpiceError(ValueError):
    pass


def _number(text, where):
    try:
        return float(text)
    except ValueError:
        raise SpiceError(f"{where}: {text!r} is not a number") from None


def _device(line):
    try:
        tokens = shlex.split(line)
    except ValueError as error:
        raise SpiceError(f"cannot split {line!r} ({error})") from None
    split = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    head, tail = tokens[:split], tokens[split:]
    if len(head) < 3 or any("=" not in token for token in tail):
        raise SpiceError(f"cannot parse {line!r}")
    name, nodes, subckt = head[0], tuple(head[1:-1]), head[-1]

    values = {}
    for token in tail:
        key, value = token.split("=", 1)
        values[key.lower()] = value

    for key in MULTIPLIERS:
        if key in values:
            value = values.pop(key)
            if _number(value, f"{name} {key}") != 1:
                raise SpiceError(f"{name}: {key}={value} is not a single device")
    for key, value in list(values.items()):
        if key in KIT_DEFAULTS:
            if value.replace(" ", "") != KIT_DEFAULTS[key]:
                raise SpiceError(f"{name}: {key}={value} is not the symbol's default")
            del values[key]

    w = values.pop("w", None)
    l = values.pop("l", None)
    if values:
        raise SpiceError(f"{name}: unexpected parameters {sorted(values)}")
    return (subckt, nodes,
            None if w is None else _number(w, f"{name} w"),
            None if l is None else _number(l, f"{name} l"))


def parse_spice(text):
    """Return the subcircuit ports and the devices as (subckt, nodes, w, l)."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise SpiceError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    ports = None
    devices = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword in (".subckt", "**.subckt"):
            ports = tuple(words[2:])
        elif keyword in (".ends", "**.ends", ".end") or keyword.startswith("*"):
            continue
        elif keyword.startswith("x"):
            devices.append(_device(line))
        else:
            raise SpiceError(f"cannot parse {line!r}")
    return ports, devices


def xschem_netlist(schematic, folder):
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not on PATH"
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    rcfile = Path(pdk_root) / "sky130A" / "libs.tech" / "xschem" / "xschemrc"
    assert rcfile.is_file(), f"no xschemrc at {rcfile}"

    # Run from an empty HOME to prove no user setup is needed. xschem can exit
    # without a netlist when HOME has no .xschem folder, so make one first.
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    output = folder / "netlist"
    output.mkdir()

    command = [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
               "--tcl", "set undo_type memory", "-o", str(output), "-N", "cmbias.spice",
               str(schematic)]
    result = subprocess.run(command, env=dict(os.environ, HOME=str(home)),
                            capture_output=True, text=True)
    assert result.returncode == 0, (
        f"xschem exited {result.returncode}\n{result.stdout}\n{result.stderr}")
    netlist = output / "cmbias.spice"
    assert netlist.is_file() and netlist.stat().st_size, "xschem wrote no netlist"
    return netlist.read_text()


@pytest.fixture
def views(longem, tmp_path):
    build = tmp_path / "build"
    result = longem("views", "cmbias", "--build", build)
    assert result.returncode == 0, result.stderr
    return build


def test_schematic_netlists_to_reference(views, root, tmp_path):
    text = xschem_netlist(views / "xschem" / "cmbias.sch", tmp_path)
    ports, devices = parse_spice(text)
    reference_ports, reference = parse_spice((root / "netlist" / "cmbias.spice").read_text())

    assert reference
    assert ports == reference_ports == ("VDD", "VSS", "IOUT", "VBN")
    missing = Counter(reference) - Counter(devices)
    extra = Counter(devices) - Counter(reference)
    assert not missing and not extra, f"missing {dict(missing)}, extra {dict(extra)}"


def test_symbol_pin_order(views, tmp_path):
    top = tmp_path / "top.sch"
    top.write_text("\n".join([
        "v {xschem version=3.4.7 file_version=1.2}",
        "G {}", "K {}", "V {}", "S {}", "E {}",
        f"C {{{views / 'xschem' / 'cmbias.sym'}}} 0 0 0 0 {{name=x1}}",
        "C {lab_pin.sym} 0 -60 0 0 {name=l1 lab=VDD}",
        "C {lab_pin.sym} 0 60 0 0 {name=l2 lab=VSS}",
        "C {lab_pin.sym} 80 -20 0 1 {name=l3 lab=IOUT}",
        "C {lab_pin.sym} 80 20 0 1 {name=l4 lab=VBN}",
    ]) + "\n")

    lines = xschem_netlist(top, tmp_path).splitlines()
    assert "x1 VDD VSS IOUT VBN cmbias" in lines
    assert ".subckt cmbias VDD VSS IOUT VBN" in lines


def test_first_line_names_generator(views):
    for name in ("cmbias.sch", "cmbias.sym"):
        first = (views / "xschem" / name).read_text().splitlines()[0]
        assert first.startswith("v {xschem version=")
        assert "Generated by `longem views cmbias`" in first
        assert first.endswith("}")


# UNIT AND SEGMENT COUNTS

def _edit(params, section, key, value):
    pattern = rf"(\[{re.escape(section)}\]\n(?:[^\[\n]*\n)*?{key} = )\S+"
    text, count = re.subn(pattern, rf"\g<1>{value}", params)
    assert count == 1, f"no '{key}' in [{section}]"
    return text


@pytest.fixture
def recount(longem, root, tmp_path):
    # Both runs read the same folder, so the generator notes match.
    designs = tmp_path / "designs"
    designs.mkdir()
    shutil.copy(root / "designs" / "cmbias.sch", designs)
    params = (root / "designs" / "cmbias.params.toml").read_text()

    def run(*edits):
        edited = params
        for section, key, value in edits:
            edited = _edit(edited, section, key, value)
        builds = []
        for text in (params, edited):
            (designs / "cmbias.params.toml").write_text(text)
            build = tmp_path / f"build{len(builds)}"
            result = longem("views", "cmbias", "--designs", designs, "--build", build)
            assert result.returncode == 0, result.stderr
            builds.append(build)
        return builds
    return run


def _assert_changes(before, after, edits):
    old = (before / "xschem" / "cmbias.sch").read_text().splitlines()
    new = (after / "xschem" / "cmbias.sch").read_text().splitlines()
    assert len(old) == len(new), "the sized schematics differ in length"
    changed = [(line, sized) for line, sized in zip(old, new) if line != sized]
    expected = [(line, line.replace(*edit)) for (line, _), edit in zip(changed, edits)]
    assert len(changed) == len(edits) and changed == expected, changed


def _devices(build, folder):
    _, devices = parse_spice(xschem_netlist(build / "xschem" / "cmbias.sch", folder))
    _, reference = parse_spice((build / "netlist" / "cmbias.spice").read_text())
    assert Counter(devices) == Counter(reference), "xschem and longem netlists differ"
    return devices


# M1 and M2 move together, as the pair's rows take one even count for both.
def test_unit_count_moves_only_the_range(recount, tmp_path):
    from longem import params
    m1 = params.load(Path(__file__).parent.parent / "designs/cmbias.params.toml").devices["m1"]
    before, after = recount(("device.m1", "units", m1.units + 2),
                            ("device.m2", "units", m1.units + 2))
    _assert_changes(before, after, [(f"{{name={name}[{m1.units - 1}:0] ",
                                     f"{{name={name}[{m1.units + 1}:0] ") for name in ("M1", "M2")])

    added = {("sky130_fd_pr__nfet_01v8_lvt", ("VBN", "VBN", "VSS", "VSS"), m1.w, m1.l): 2,
             ("sky130_fd_pr__nfet_01v8_lvt", ("d2", "VBN", "s2", "VSS"), m1.w, m1.l): 2}
    old = Counter(_devices(before, tmp_path / "before"))
    new = Counter(_devices(after, tmp_path / "after"))
    assert new - old == Counter(added) and not old - new, f"added {dict(new - old)}"


def test_cc_unit_count_moves_only_the_range(recount, tmp_path):
    before, after = recount(("capacitor.cc", "units", 2))
    _assert_changes(before, after, [("{name=CC[0:0] ", "{name=CC[1:0] ")])

    old = Counter(_devices(before, tmp_path / "before"))
    new = Counter(_devices(after, tmp_path / "after"))
    cc = params.load(ROOT / "designs/cmbias.params.toml").capacitors["cc"]
    added = {("sky130_fd_pr__cap_mim_m3_1", ("pg", "cz"), cc.w, cc.l): 1}
    assert new - old == Counter(added) and not old - new, f"added {dict(new - old)}"


def test_segment_count_moves_the_range_and_end_labels(recount, tmp_path):
    before, after = recount(("resistor.rz", "segments", 5))
    # the committed RZ has more than five segments, whose inner nets drop out
    count = params.load(ROOT / "designs/cmbias.params.toml").resistors["rz"].segments
    assert count > 5
    dropped = ",".join(f"rz_{number}" for number in range(count - 1, 3, -1))
    _assert_changes(before, after, [
        (f"{{name=RZ[{count - 1}:0] ", "{name=RZ[4:0] "),
        (f"{{name=RZ_M lab={dropped},", "{name=RZ_M lab=rz_4,"),
        (f"{{name=RZ_P lab=d2,{dropped},", "{name=RZ_P lab=d2,rz_4,"),
    ])

    nets = ["cz", "rz_1", "rz_2", "rz_3", "rz_4", "d2"]
    segments = sorted(nodes[:2] for subckt, nodes, _, _ in _devices(after, tmp_path)
                      if "res_xhigh_po" in subckt)
    assert segments == sorted([("s2", "VSS"), *zip(nets, nets[1:])]), segments


# PARSER SELF-CHECKS

def test_parser_refuses_multiplied_device():
    with pytest.raises(SpiceError, match="m=2|single device"):
        parse_spice("XM1 d g s b sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 mult=1 m=2\n")


def test_parser_refuses_unknown_line():
    with pytest.raises(SpiceError, match="cannot parse"):
        parse_spice("M1 d g s b nmos w=1 l=1\n")


def test_parser_refuses_changed_default():
    with pytest.raises(SpiceError, match="not the symbol's default"):
        parse_spice("XM1 d g s b sky130_fd_pr__nfet_01v8_lvt L=1 W=1 ad=0.5\n")
