import re

import pytest

from conftest import planted, run_bench, views
from longem import kit, params, spice

SIX_UNITS = "tests/cases/bench_m1_six/cmbias.params.toml"
SHORT_PMOS = "tests/cases/dc_pmos_l0p8/cmbias.params.toml"
COMMITTED = "designs/cmbias.params.toml"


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
