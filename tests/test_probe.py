import re

import pytest

from longem import params, probe
from longem.measure import MeasureError
from longem.probe import ProbeError, insert

from conftest import ROOT

CASES = ROOT / "tests/cases"
PROBE = ["vprobe pg pg_driver dc 0 ac 0", "iprobe 0 pg dc 0 ac 0"]
DIFFUSION = {"drain": 1, "source": 3}
KIT_PASSIVE = re.compile(r"^sky130_fd_pr__(cap|res)_", re.IGNORECASE)


def case(name):
    return (CASES / f"probe_{name}" / "cmbias.spice").read_text()


def statements(text):
    """Raw lines and tokens of every statement, with continuation lines joined."""
    found = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            found[-1][0].append(line)
            found[-1][1].extend(stripped[1:].split())
            continue
        found.append(([line], stripped.split()))
    return found


def passive(tokens):
    if tokens[0][0].lower() in "rc":
        return True
    cells = [token for token in tokens if "=" not in token]
    return tokens[0][0].lower() == "x" and bool(KIT_PASSIVE.match(cells[-1]))


def in_order(wanted, lines):
    remaining = iter(lines)
    return all(line in remaining for line in wanted)


def check_probed(text, moves):
    probed = insert(text, "cmbias")
    assert probed.driver == "pg_driver"
    assert sorted(probed.moved) == sorted(moves)
    lines = probed.text.splitlines()

    # probe right before the cell's .ends
    ends = next(number for number, line in enumerate(lines)
                if line.strip().lower().startswith(".ends"))
    assert sorted(lines[ends - 2:ends]) == sorted(PROBE)
    assert sum(line in PROBE for line in lines) == 2

    # comments kept
    comments = [line for line in text.splitlines() if line.strip().startswith("*")]
    assert in_order(comments, lines)

    # statement by statement
    before = statements(text)
    after = [statement for statement in statements(probed.text)
             if " ".join(statement[1]) not in PROBE]
    assert [tokens[0] for _, tokens in after] == [tokens[0] for _, tokens in before]
    names = {name for name, _ in moves}
    for (old_lines, old), (new_lines, new) in zip(before, after):
        if passive(old):
            assert new_lines == old_lines
        if old[0] not in names:
            assert new_lines == old_lines
            continue
        assert (new[2], new[4:]) == (old[2], old[4:])    # gate, body, cell, parameters
        for terminal, position in DIFFUSION.items():
            if (old[0], terminal) in moves:
                assert (old[position], new[position]) == ("pg", "pg_driver")
            else:
                assert new[position] == old[position]
    return probed


# ACCEPTED NETLISTS

@pytest.mark.parametrize("name, moves", [
    ("source_side", [("X6", "source"), ("X8", "drain"), ("X18", "drain"), ("X26", "drain")]),
    ("mixed_array", [("X6", "drain"), ("X8", "drain"), ("X18", "drain"), ("X26", "source")]),
    ("mim", [("X6", "source"), ("X8", "source"), ("X18", "source"), ("X26", "source")]),
    ("continuation", [("X6", "source"), ("X8", "source"), ("X18", "source"),
                      ("X26", "drain")]),
    ("m_element", [("M6", "drain"), ("X8", "source"), ("X18", "source"), ("X26", "drain")]),
])
def test_accepted(name, moves):
    check_probed(case(name), moves)


def test_mim_top_plate_stays():
    lines = check_probed(case("mim"), [("X6", "source"), ("X8", "source"), ("X18", "source"),
                                       ("X26", "source")]).text.splitlines()
    assert "X9 pg cz sky130_fd_pr__cap_mim_m3_1 l=30 w=30" in lines
    assert "Cw44 cz pg 7.90898e-14" in lines


def test_continued_driver_joined():
    lines = check_probed(case("continuation"), [("X6", "source"), ("X8", "source"),
                                                ("X18", "source"),
                                                ("X26", "drain")]).text.splitlines()
    assert ("X8 tail VBN pg_driver VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 "
            "ps=8.58 w=4 l=1") in lines
    assert ("X26 pg_driver VBN tail VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 "
            "ps=8.58 w=4 l=1") in lines
    assert not any(line.startswith("+ ad=1.16") or line.startswith("+ tail") for line in lines)


def test_schematic_netlist():
    text = (ROOT / "netlist/cmbias.spice").read_text()
    devices = params.load(ROOT / "designs/cmbias.params.toml").devices
    check_probed(text, [(f"X{name}[{unit}]", "drain")
                        for name, device in (("MA2", "ota_in"), ("MA4", "ota_load"),
                                             ("MS3", "su_pull"))
                        for unit in range(devices[device].units)])


# REFUSED NETLISTS

@pytest.mark.parametrize("name, message", [
    ("no_pg", "cmbias has no net pg"),
    ("garbled", "line 4: X8 is a MOS with 3 terminals, not 4"),
    ("gate_drain", "line 5: X10 has its gate and a diffusion terminal on pg"),
    ("passive_only", "no MOS of cmbias drives pg"),
    ("unknown_cell", "line 5: X30 on pg is neither a MOS, a resistor nor a capacitor"),
    ("diode", "line 5: X31 on pg is neither a MOS, a resistor nor a capacitor"),
    ("vsource", "line 5: Vforce on pg is neither a MOS, a resistor nor a capacitor"),
    ("no_subckt", "the netlist has no .subckt cmbias"),
    ("no_ends", ".subckt cmbias has no .ends"),
    ("mos_terminals", "line 4: M8 is a MOS with 5 terminals, not 4"),
    ("driver_net", "cmbias already has a net named pg_driver"),
    ("driver_port", "cmbias already has a net named pg_driver"),
    ("probe_name", "cmbias already has an element named vprobe"),
])
def test_refused(name, message):
    with pytest.raises(ProbeError) as error:
        insert(case(name), "cmbias")
    assert message in str(error.value)


# POWERED-UP CHECK
@pytest.mark.parametrize("voltages, worst", [
    ({"xdut.d2": 1.5, "xdut.s2": 16600.0}, "xdut.s2"),
    ({"xdut.s2": 16600.0, "xdut.d2": 1.5}, "xdut.s2"),
    ({"vbn": -0.3, "xdut.pg": -0.2}, "vbn"),
    ({"xdut.pg": -0.2, "vbn": -0.3}, "vbn"),
    ({"xdut.da": 1.45, "xdut.tail": -0.3}, "xdut.tail"),
    ({"xdut.tail": -0.3, "xdut.da": 1.45}, "xdut.tail"),
    ({"xdut.cz": 1.3, "xdut.su": float("nan")}, "xdut.su"),
])
def test_worst_node_is_furthest_outside(voltages, worst):
    assert probe.worst_node(voltages, 1.2) == worst


@pytest.mark.parametrize("volts, inside", [
    (1.29, True), (1.31, False), (-0.09, True), (-0.11, False), (0.0, True), (1.2, True),
])
def test_rail_margin(volts, inside):
    found = probe.worst_node({"vdd": 1.2, "xdut.pg": volts}, 1.2)
    assert (found is None) == inside


def test_powered_point_passes():
    probe.check_powered({"vdd": 1.2, "xdut.pg": 0.5, "xdut.d2": 0.55}, 2.1e-6, 1.2)


@pytest.mark.parametrize("voltages, iout, message", [
    ({"xdut.pg": 0.5, "xdut.s2": 16.6e3}, 2e-6, r"xdut\.s2 is at 16600 V, outside -0\.1 to 1\.3 V"),
    ({"xdut.pg": 0.5}, 2e-9, r"IOUT is 0\.002 uA, below 1 uA"),
    ({"xdut.pg": 0.5}, 0.99e-6, r"IOUT is 0\.99 uA"),
    ({"xdut.pg": 0.5}, float("nan"), r"IOUT is nan uA"),
])
def test_unpowered_point_fails(voltages, iout, message):
    with pytest.raises(MeasureError, match=message):
        probe.check_powered(voltages, iout, 1.2)


def test_check_without_supply_fails():
    with pytest.raises(MeasureError, match="no VDD"):
        probe.check_powered({"xdut.pg": 0.5}, 2e-6, None)


def test_watched_nodes_are_the_netlist_nets():
    text = "\n".join([".subckt cmbias VDD VSS IOUT VBN", "XM1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt",
                      "XM3 VBN pg VDD VDD sky130_fd_pr__pfet_01v8_lvt", "r1 pg net_7_2 1k",
                      "c1 net_7_2 0 1p", ".ends", "xother a b other"])
    assert probe.watched_nodes(text, "cmbias") == ("vdd", "iout", "vbn", "xdut.pg", "xdut.net_7_2")


@pytest.mark.parametrize("environment, header, vdd", [
    ("1.08", ".param vdd=1.2\n", 1.08),
    (None, ".param vdd=1.2\n.param vdd=1.32\n", 1.32),
])
def test_supply(tmp_path, monkeypatch, environment, header, vdd):
    path = tmp_path / "header.spice"
    path.write_text(header)
    if environment is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", environment)
    assert probe.supply(path) == vdd


def test_supply_missing(tmp_path, monkeypatch):
    path = tmp_path / "header.spice"
    path.write_text(".param temp=27\n")
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(ProbeError, match="has no .param vdd"):
        probe.supply(path)
