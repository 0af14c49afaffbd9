import os
import re
import shutil
import subprocess

import pytest

from longem import kit, params, probe, spice, tables

from conftest import planted

SIX_UNITS = "tests/cases/bench_m1_six/cmbias.params.toml"
SHORT_PMOS = "tests/cases/dc_pmos_l0p8/cmbias.params.toml"
COMMITTED = "designs/cmbias.params.toml"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
OWN_SUBCKT = re.compile(r"^\.subckt cmbias .*?^\.ends\b.*?$", re.MULTILINE | re.DOTALL | re.IGNORECASE)


# VIEWS AND BENCH DECKS

def views(longem, root, case, folder):
    designs = folder / "designs"
    designs.mkdir(parents=True)
    shutil.copy(root / case, designs / "cmbias.params.toml")
    shutil.copy(root / "designs" / "cmbias.sch", designs)
    build = folder / "build"
    result = longem("views", "cmbias", "--designs", designs, "--build", build)
    assert result.returncode == 0, result.stderr
    return build


def netlist_bench(root, bench, build):
    """xschem's netlist of a testbench, with the sized symbol of build on its path."""
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not on PATH"
    kit_rc = kit.root("sky130A").parent / "xschem" / "xschemrc"
    assert kit_rc.is_file(), f"no xschemrc at {kit_rc}"

    # An empty HOME as in CI, with the .xschem folder that xschem needs.
    home = build / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    rcfile = build / "xschemrc"
    rcfile.write_text(f"source {kit_rc}\nappend XSCHEM_LIBRARY_PATH :{build / 'xschem'}\n")
    output = build / "benches" / "cmbias"
    command = [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
               "--tcl", "set undo_type memory", "-o", str(output), "-N", f"{bench}.spice",
               str(root / "benches" / "cmbias" / f"{bench}.sch")]
    result = subprocess.run(command, env=dict(os.environ, HOME=str(home)), capture_output=True,
                            text=True)
    assert result.returncode == 0, f"xschem exited {result.returncode}\n{result.stderr}"
    deck = output / f"{bench}.spice"
    assert deck.is_file() and deck.stat().st_size, f"xschem wrote no {bench} deck"
    return deck.read_text()


def run_bench(root, bench, build, extra=(), corner="tt", temp=27, vdd=None):
    """The netlisted bench as sign-off runs it on the schematic: the kit's models, the
    netlist of longem views in place of the deck's own cell, and the corner's supply last."""
    text = netlist_bench(root, bench, build)
    body, count = OWN_SUBCKT.subn("", text)
    assert count == 1, f"the {bench} deck holds {count} copies of cmbias"
    body = "\n".join(line for line in body.splitlines()[1:] if line.strip().lower() != ".end")
    for line in extra:
        body = body.replace("\n.endc", f"\n{line}\n.endc", 1)

    grid = tables.load_grid(root / "designs" / "tables.toml")
    point = grid.corner(corner)
    deck = "\n".join([f"* {bench} bench at {corner} and {temp} C", kit.header(grid.kit, point, temp),
                      f".include {build / 'netlist' / 'cmbias.spice'}", body,
                      f".param vdd={vdd or point.vdd}", ".end", ""])
    output = spice.run(build / "benches" / "cmbias", deck, probe.SPICE_INIT)
    return {name: float(value) for name, value in FIGURE.findall(output)}


# OP BENCH

def test_bench_params_follow_the_unit_counts(longem, root, tmp_path):
    build = views(longem, root, SIX_UNITS, tmp_path)
    text = (build / "benches" / "cmbias" / "params.spice").read_text()
    core = params.load(root / SIX_UNITS)
    assert core.devices["m1"].units == 6
    assert ".param m1_units=6 m1_w=1 m1_l=0.5" in text.splitlines()
    assert ".csparam m1_units={m1_units}" in text.splitlines()
    assert f".param rz_units={core.resistors['rz'].segments} " in text


def test_op_bench_sums_every_m1_unit(longem, root, tmp_path):
    build = views(longem, root, SIX_UNITS, tmp_path)
    # ngspice cannot address a device whose name holds brackets, so XM1[0] becomes XM1_0.
    cell = build / "netlist" / "cmbias.spice"
    cell.write_text(re.sub(r"^(X\w+)\[(\d+)\] ", r"\1_\2 ", cell.read_text(), flags=re.M))
    model = "msky130_fd_pr__nfet_01v8_lvt"
    units = [f"@m.xdut.xm1_{unit}.{model}[gm]" for unit in range(6)]
    extra = [f"let own_{unit}_us = {name} * 1e6" for unit, name in enumerate(units, 1)]
    extra += [f'echo "own_{unit}_us = $&own_{unit}_us"' for unit in range(1, 7)]
    found = run_bench(root, "op", build, extra)

    own = [found[f"own_{unit}_us"] for unit in range(1, 7)]
    print(f"gm1_us = {found['gm1_us']}, units {own}")
    assert all(value > 0 for value in own)
    assert found["gm1_us"] == pytest.approx(sum(own), rel=1e-6)
    assert "gm1_unit_us" not in found


# At 6d034d5 a bare op on the schematic converged at these two points to V(s2)
# of 16.6 kV, d2 above VDD and IOUT of 2 nA.
@pytest.mark.parametrize("corner, temp, vdd", [("slow", -40, 1.08), ("tt", -40, 1.32)])
def test_op_bench_reads_the_powered_up_core(longem, root, tmp_path, corner, temp, vdd):
    build = views(longem, root, COMMITTED, tmp_path)
    found = run_bench(root, "op", build, corner=corner, temp=temp, vdd=vdd)
    print(found)
    assert found["iout_ua"] > 1
    for name in ("tail_vds_v", "vbn_v", "d2_v", "pg_v", "su_v", "s2_v", "da_v"):
        assert -0.1 <= found[name] <= vdd + 0.1


def plant(build, **planting):
    cell = build / "netlist" / "cmbias.spice"
    cell.write_text(planted(cell.read_text(), **planting))


@pytest.mark.parametrize("above, passes", [(0.09, True), (0.11, False)])
def test_op_bench_node_above_the_rail(longem, root, tmp_path, above, passes):
    build = views(longem, root, COMMITTED, tmp_path)
    plant(build, cz=1.2 + above)
    if passes:
        assert run_bench(root, "op", build)["iout_ua"] > 1
    else:
        with pytest.raises(spice.SpiceError, match=r"xdut\.cz is at 1\.31 V, above VDD \+ 0\.1 V"):
            run_bench(root, "op", build)


@pytest.mark.parametrize("left, passes", [(1.01, True), (0.99, False)])
def test_op_bench_iout_at_its_least(longem, root, tmp_path, left, passes):
    build = views(longem, root, COMMITTED, tmp_path)
    started = run_bench(root, "op", build)["iout_ua"]
    plant(build, drawn=(started - left) * 1e-6)
    if passes:
        assert run_bench(root, "op", build)["iout_ua"] == pytest.approx(left, abs=1e-3)
    else:
        with pytest.raises(spice.SpiceError, match=r"IOUT is 0\.9[89]\d* uA, below 1 uA"):
            run_bench(root, "op", build)


# DC BENCH

def test_dc_bench_runs_clean_on_short_pmos(longem, root, tmp_path):
    # At a798d27 the sweep printed 2.757 uA and "Error: 5.99565e+186, 2 out of range for ^",
    # from the voltage coefficient of an RZ segment, which spice.run raises on.
    build = views(longem, root, SHORT_PMOS, tmp_path)
    found = run_bench(root, "dc", build)
    print(f"iout_ua = {found['iout_ua']}, isupply_ua = {found['isupply_ua']}")
    assert found["iout_ua"] == pytest.approx(2.757, rel=1e-3)


# RESISTOR NOTES ON THE SIZED SCHEMATIC

NOTES_CASE = "tests/cases/rs_notes_l12/cmbias.params.toml"
SYMBOL_R = re.compile(r"tcleval\(R=\[ev \\\{ (.*?) \\\}\]\)")
LOOKUP = re.compile(r"longem lookup (\S+) --corner (\S+) --temp (\S+) --w (\S+) --l (\S+)$")


def symbol_figure(symbol, length):
    """R as the kit's symbol prints it for one segment, from the symbol's own text."""
    path = kit.root("sky130A").parent / "xschem" / symbol
    assert path.is_file(), f"no kit symbol {path}"
    found = SYMBOL_R.search(path.read_text())
    assert found, f"{path} prints no R"
    expression = found[1].replace("@L", repr(length)).replace("@mult", "1")
    assert re.fullmatch(r"[\d.\s*/+()e-]+", expression), expression
    return eval(expression)


def test_resistor_notes_give_the_tools_figure(longem, root, tmp_path):
    build = views(longem, root, NOTES_CASE, tmp_path)
    text = (build / "xschem" / "cmbias.sch").read_text()
    core = params.load(root / NOTES_CASE)

    for name, resistor in (("RS", core.resistors["rs"]), ("RZ", core.resistors["rz"])):
        head = re.search(rf"^C \{{(\S+)\}} .*\{{name={name}\[\d+:0\] L=(\S+) .*$\n((?:T .*\n)*)",
                         text, re.MULTILINE)
        assert head, f"no {name} in the sized schematic"
        symbol, length, notes = head[1], float(head[2]), head[3]
        assert length == resistor.l
        assert (f"R on the symbol is 2 kohm/sq x L/{resistor.w:g} for one segment, "
                "without the heads") in notes

        command = [line for line in re.findall(r"^T \{(.*?)\}", notes, re.MULTILINE)
                   if "longem lookup" in line]
        assert len(command) == 1, notes
        device, corner, temp, width, drawn = LOOKUP.search(command[0]).groups()
        assert (device, float(width), float(drawn)) == ("res_xhigh_po", resistor.w, resistor.l)
        result = longem("lookup", device, "--corner", corner, "--temp", temp, "--w", width,
                        "--l", drawn)
        assert result.returncode == 0, result.stderr
        tool = float(re.search(r"^r_ohm = (\S+)", result.stdout, re.MULTILINE)[1])

        # The symbol leaves out the heads and the trimmed length and width.
        shown = symbol_figure(symbol, length)
        print(f"{name}: symbol {shown:.4g} ohm, longem {tool:.6g} ohm")
        assert shown == pytest.approx(2000 * resistor.l / resistor.w)
        assert 1.05 < tool / shown < 1.12
