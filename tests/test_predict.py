import re
import subprocess
from types import SimpleNamespace

import numpy as np
import pytest

from longem import cmbias, kit, netlist, params, predict, probe, spec, tables, views
from longem.measure import loop_margins

TABLES = "build/tables"
LIMITS = "signoff/cmbias.limits.toml"


@pytest.fixture(scope="module")
def typical(request):
    root = request.config.rootpath
    grid = tables.load_grid(root / "designs/tables.toml")
    found = predict.points(grid)
    chosen = [found[number] for number in predict.pick(found, "tt", 27)]
    core = predict.Core(params.load(root / "designs/cmbias.params.toml"), grid, root / TABLES,
                        chosen, netlist=committed(root))
    op = core.operating_point()
    return core, op, op.figures()


def committed(root):
    return netlist.load(root / "netlist/cmbias.spice", "cmbias", cmbias.PORTS)


# SECOND SIMULATION
def cmbias_deck(netlist, grid, control, probe=False, corner="tt", temp=27, nodeset=None):
    """A deck of a cmbias netlist at one corner, IOUT into the dc bench's 0.6 V sink.

    nodeset maps the cell's inner nets to the voltages that start the operating point.
    """
    # ngspice cannot address a device whose name holds brackets, so XM1[0] becomes XM1_0.
    netlist = re.sub(r"^(X\w+)\[(\d+)\] ", r"\1_\2 ", netlist, flags=re.M)
    top = "XDUT vdd 0 iout vbn cmbias"
    if probe:
        # every device with a diffusion on pg and its gate elsewhere moves to pgd
        netlist = netlist.replace(".subckt cmbias VDD VSS IOUT VBN",
                                  ".subckt cmbias VDD VSS IOUT VBN pg pgd")
        netlist = re.sub(r"^(XM(?:A2|A4|S3)_\d+) pg ", r"\1 pgd ", netlist, flags=re.M)
        top = ("XDUT vdd 0 iout vbn pg pgd cmbias\n"
               "vprobe pg pgd dc 0 ac 1\n"
               "iprobe 0 pg dc 0 ac 0")
    corner = grid.corner(corner)
    return "\n".join([f"* cmbias at {corner.name} and {temp} C",
                      kit.header(grid.kit, corner, temp), netlist, top,
                      f"vdd vdd 0 {corner.vdd}", "vsink iout 0 0.6",
                      *([".nodeset " + " ".join(
                          f"v({'vbn' if net == 'VBN' else 'xdut.' + net})={value:.6f}"
                          for net, value in nodeset.items())] if nodeset else []),
                      ".control", "set num_threads=1", *control, ".endc", ".end", ""])


def ngspice(folder, deck):
    (folder / "run.sp").write_text(deck)
    return subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                          text=True).stdout


TIAN = ["ac dec 20 1 1e9",
        "wrdata voltage.txt real(v(pg)) imag(v(pg)) real(v(pgd)) imag(v(pgd))",
        "alter vprobe acmag = 0", "alter iprobe acmag = 1",
        "ac dec 20 1 1e9",
        "wrdata current.txt real(i(vprobe)) imag(i(vprobe))"]


def tian_gain(folder):
    """Frequencies and loop gain from the two probe runs of TIAN."""
    voltage = np.loadtxt(folder / "voltage.txt")
    current = np.loadtxt(folder / "current.txt")
    frequencies = voltage[:, 0]
    load = voltage[:, 1] + 1j * voltage[:, 3]
    driver = voltage[:, 5] + 1j * voltage[:, 7]
    # i(vprobe) runs from pg to pgd, so the driver delivers its negative into pg
    delivered = -(current[:, 1] + 1j * current[:, 3])
    driver_ratio = -driver / load
    current_ratio = -delivered / (1 + delivered)
    return frequencies, (driver_ratio * current_ratio - 1) / (driver_ratio + current_ratio + 2)


def test_operating_point_against_ngspice(root, tmp_path, typical):
    core, op, figures = typical
    units = core.params.devices["m1"].units
    gm = " + ".join(f"@m.xdut.xm1_{unit}.msky130_fd_pr__nfet_01v8_lvt[gm]"
                    for unit in range(units))
    netlist = (root / "netlist/cmbias.spice").read_text()
    output = ngspice(tmp_path, cmbias_deck(netlist, core.grid, [
        "op", f"let gm1 = {gm}", "let supply = -i(vdd)", "let iout = i(vsink)",
        "print iout supply gm1 v(xdut.tail) v(vbn)"]))
    found = {name: float(value) for name, value in
             re.findall(r"^(iout|supply|gm1|v\(xdut\.tail\)|v\(vbn\)) = (\S+)", output, re.M)}
    assert len(found) == 5, output
    assert figures["iout_ua"][0] == pytest.approx(found["iout"] * 1e6, rel=0.01)
    assert figures["isupply_ua"][0] == pytest.approx(found["supply"] * 1e6, rel=0.01)
    assert figures["gm1_us"][0] == pytest.approx(found["gm1"] * 1e6, rel=0.01)
    assert figures["tail_vds_v"][0] == pytest.approx(found["v(xdut.tail)"], abs=0.002)
    assert op.voltages["VBN"][0] == pytest.approx(found["v(vbn)"], abs=0.002)


def test_loop_against_ngspice_tian(root, tmp_path, typical):
    core, op, figures = typical
    netlist = (root / "netlist/cmbias.spice").read_text()
    ngspice(tmp_path, cmbias_deck(netlist, core.grid, TIAN, probe=True))
    simulated = loop_margins(*tian_gain(tmp_path))
    predicted = loop_margins(predict.LOOP_FREQUENCIES, core.loop_gain(op)[0])
    assert predicted.pm_deg == pytest.approx(simulated.pm_deg, abs=3)
    assert predicted.ugf_hz == pytest.approx(simulated.ugf_hz, rel=0.05)
    assert predicted.gain_margin_db == pytest.approx(simulated.gain_margin_db, abs=1)
    assert figures["pm_deg"][0] == predicted.pm_deg


# At its intended point the short-mirror case stays within 1 dB of unity gain from
# 3 to 23 MHz, so small errors in the capacitances move its crossing far. With one
# reciprocal Cgd and without RZ's capacitance to the substrate the model gave
# 124.8 deg at 11.0 MHz against 66.7 deg at 23.2 MHz.
def test_short_mirror_loop_against_ngspice_tian(root, tmp_path):
    design = "tests/cases/powerup_short_mirror/cmbias.params.toml"
    grid = tables.load_grid(root / "designs/tables.toml")
    found = predict.points(grid)
    chosen = [found[number] for number in predict.pick(found, "tt", 27)]
    core = predict.Core(params.load(root / design), grid, root / TABLES, chosen,
                        netlist=committed(root))
    op = core.operating_point()
    assert -op.current("MOUT")[0] == pytest.approx(2.82e-6, rel=0.01)
    netlist = views.netlist(params.load(root / design), design, root / "designs/cmbias.sch")
    start = {net: float(op.voltages[net][0]) for net in core.nodes}
    start["pgd"] = start["pg"]
    output = ngspice(tmp_path, cmbias_deck(netlist, grid, ["op", "print i(vsink)", *TIAN],
                                           probe=True, nodeset=start))
    held = re.search(r"^i\(vsink\) = (\S+)", output, re.M)
    assert held, output
    assert float(held[1]) == pytest.approx(-op.current("MOUT")[0], rel=0.002)
    simulated = loop_margins(*tian_gain(tmp_path))
    predicted = loop_margins(predict.LOOP_FREQUENCIES, core.loop_gain(op)[0])
    assert predicted.pm_deg == pytest.approx(simulated.pm_deg, abs=3)
    assert predicted.ugf_hz == pytest.approx(simulated.ugf_hz, rel=0.05)
    assert predicted.gain_margin_db == pytest.approx(simulated.gain_margin_db, abs=1)


# The drawn junctions cost the committed core about 1.5 deg at typical, and the
# model tracks ngspice within 0.15 deg at every point without them, so a model
# that left them out would miss this bound.
def test_drawn_diffusions_against_ngspice_tian(root, tmp_path):
    design = "designs/cmbias.params.toml"
    text = views.netlist(params.load(root / design), design, root / "designs/cmbias.sch")
    drawn = re.sub(r"^(X\S+ .*sky130_fd_pr__[np]fet_\S+ .*\bW=(\S+).*)$",
                   lambda match: match[1] + " AD={0:g} AS={0:g} PD={1:g} PS={1:g}".format(
                       0.29 * float(match[2]), 2 * (float(match[2]) + 0.29)), text, flags=re.M)
    assert drawn.count("AD=") == text.count("fet_01v8_lvt ")
    grid = tables.load_grid(root / "designs/tables.toml")
    found = predict.points(grid)
    chosen = [found[number] for number in predict.pick(found, "tt", 27)]
    core = predict.Core(params.load(root / design), grid, root / TABLES, chosen,
                        netlist=netlist.read(drawn, "drawn.spice", "cmbias", cmbias.PORTS))
    op = core.operating_point()
    ngspice(tmp_path, cmbias_deck(drawn, grid, TIAN, probe=True))
    simulated = loop_margins(*tian_gain(tmp_path))
    predicted = loop_margins(predict.LOOP_FREQUENCIES, core.loop_gain(op)[0])
    assert predicted.pm_deg == pytest.approx(simulated.pm_deg, abs=0.5)
    assert predicted.ugf_hz == pytest.approx(simulated.ugf_hz, rel=0.01)
    assert predicted.gain_margin_db == pytest.approx(simulated.gain_margin_db, abs=0.2)


# LOOP GRID
def test_loop_grid_is_the_bench_grid():
    decades = np.log10(probe.STOP / probe.START)
    count = round(decades * probe.POINTS_PER_DECADE) + 1
    bench = probe.START * np.logspace(0, decades, count)
    assert predict.LOOP_FREQUENCIES.shape == bench.shape
    np.testing.assert_allclose(predict.LOOP_FREQUENCIES, bench, rtol=1e-9)


# SWAPPED DEVICE
# The loop network stamps every MOS with its drain and source as drawn, so an
# operating point with one device reversed must be refused rather than stamped.
@pytest.mark.parametrize("name", ["MA2", "M4"])
def test_loop_refuses_a_swapped_device(typical, name):
    core, op, _ = typical
    core.loop_network(op)

    states = {device: dict(state) for device, state in op.states.items()}
    states[name]["swapped"] = np.ones_like(op.states[name]["swapped"], dtype=bool)
    reversed_point = predict.OperatingPoint(core, op.voltages, states)
    with pytest.raises(predict.PredictError, match=f"{name} runs with drain and source swapped"):
        core.loop_network(reversed_point)
    with pytest.raises(predict.PredictError, match=f"{name} runs with drain and source swapped"):
        reversed_point.figures()


# ONE POINT AT SEVERAL RESISTANCES
def test_repeated_point_solves_each_resistance_as_its_own_core(root):
    from longem import search
    grid = tables.load_grid(root / "designs/tables.toml")
    found = predict.points(grid)
    chosen = [found[number] for number in predict.pick(found, "tt", 27)]
    core_params = params.load(root / "designs/cmbias.params.toml")
    lengths = [7.5, 11.0]
    table = tables.open_table(grid, root / TABLES, "res_xhigh_po", "tt", 27)
    rs = core_params.resistors["rs"]
    both = predict.Core(core_params, grid, root / TABLES, chosen * 2, netlist=committed(root))
    both.set_resistance("RS", [rs.segments * table.resistance(rs.w, length)
                               for length in lengths])
    _, states, converged = both.solve(both.seed())
    assert converged.all()
    for number, length in enumerate(lengths):
        alone = predict.Core(search.with_rs(core_params, length), grid, root / TABLES, chosen,
                             netlist=committed(root))
        _, single, _ = alone.solve(alone.seed())
        assert states["M1"]["gm"][number] == pytest.approx(single["M1"]["gm"][0], rel=1e-9)
    # the shorter RS carries more current, so a swap of the rows shows
    assert states["M1"]["gm"][0] > 1.2 * states["M1"]["gm"][1]
    with pytest.raises(predict.PredictError, match="2 values of RS wanted"):
        both.set_resistance("RS", [1e5])


# SEEDS OF THE CUT
# A core whose every solve stays at its seed, so that each point has one solution
# for each of its own seeds, and none from the padding of a shorter row.
@pytest.mark.parametrize("order", [1, -1])
def test_solutions_take_only_the_seeds_of_their_point(order):
    rows = [[{"VBN": 0.5, "pg": 0.6}, {"VBN": 0.7, "pg": 0.3}],
            [{"VBN": 0.55, "pg": 0.62}]][::order]
    core = SimpleNamespace(points=["first", "second"], vdd=np.array([1.2, 1.2]),
                           nodes=["VBN", "pg"], cut=lambda vdd=None: (rows, [[], []]),
                           solve=lambda seed, vdd=None: (seed, None, np.ones(2, dtype=bool)))
    found = predict.Core.solutions(core)
    assert found == rows


# CC UNITS
def test_cc_units_add_up_in_the_model(root):
    design = "tests/cases/cc_units2/cmbias.params.toml"
    core_params = params.load(root / design)
    grid = tables.load_grid(root / "designs/tables.toml")
    found = predict.points(grid)
    chosen = [found[number] for number in predict.pick(found, "tt", 27)]
    drawn = views.netlist(core_params, design, root / "designs/cmbias.sch")
    core = predict.Core(core_params, grid, root / TABLES, chosen,
                        netlist=netlist.read(drawn, design, "cmbias", cmbias.PORTS))
    unit = tables.open_table(grid, root / TABLES, "cap_mim_m3_1", "tt", 27).capacitance(12, 12)
    value = next(passive.value for passive in core.passives if passive.name == "CC")
    assert value[0] == pytest.approx(2 * unit, rel=1e-12)


# INPUT PAIR IN TRIODE
# With K = 8 at the slow corner and -40 C the OTA input pair runs below 40 mV of VDS.
@pytest.fixture(scope="module")
def triode(request):
    root = request.config.rootpath
    design = "tests/cases/k8/cmbias.params.toml"
    grid = tables.load_grid(root / "designs/tables.toml")
    found = predict.points(grid)
    chosen = [found[number] for number in predict.pick(found, "slow", -40)]
    core = predict.Core(params.load(root / design), grid, root / TABLES, chosen,
                        netlist=committed(root))
    return core, core.operating_point(), views.netlist(params.load(root / design), design,
                                                       root / "designs/cmbias.sch")


def test_triode_operating_point_against_ngspice(tmp_path, triode):
    core, op, netlist = triode
    output = ngspice(tmp_path, cmbias_deck(netlist, core.grid, [
        "op", "let iout = i(vsink)", "let ma1 = v(xdut.da) - v(xdut.tail)",
        "let ma2 = v(xdut.pg) - v(xdut.tail)", "print iout v(vbn) v(xdut.tail) ma1 ma2"],
        corner="slow", temp=-40))
    found = {name: float(value) for name, value in
             re.findall(r"^(iout|v\(vbn\)|v\(xdut\.tail\)|ma1|ma2) = (\S+)", output, re.M)}
    assert len(found) == 5, output
    assert found["ma1"] < 0.04 and found["ma2"] < 0.04
    assert op.states["MA1"]["vds"][0] < 0.04 and op.states["MA2"]["vds"][0] < 0.04
    assert -op.current("MOUT")[0] == pytest.approx(found["iout"], rel=0.002)
    assert op.voltages["VBN"][0] == pytest.approx(found["v(vbn)"], abs=0.0005)
    assert op.voltages["tail"][0] == pytest.approx(found["v(xdut.tail)"], abs=0.0005)
    assert op.states["MA1"]["vds"][0] == pytest.approx(found["ma1"], abs=0.0005)
    assert op.states["MA2"]["vds"][0] == pytest.approx(found["ma2"], abs=0.0005)


def test_triode_loop_against_ngspice_tian(tmp_path, triode):
    core, op, netlist = triode
    ngspice(tmp_path, cmbias_deck(netlist, core.grid, TIAN, probe=True, corner="slow",
                                  temp=-40))
    frequencies, gain = tian_gain(tmp_path)
    predicted = core.loop_gain(op)[0]
    assert frequencies[0] == predict.LOOP_FREQUENCIES[0]
    assert 20 * np.log10(abs(predicted[0])) == pytest.approx(20 * np.log10(abs(gain[0])),
                                                             abs=0.3)
    simulated = loop_margins(frequencies, gain)
    margins = loop_margins(predict.LOOP_FREQUENCIES, predicted)
    assert margins.pm_deg == pytest.approx(simulated.pm_deg, abs=2)
    assert margins.ugf_hz == pytest.approx(simulated.ugf_hz, rel=0.05)
    assert margins.gain_margin_db == pytest.approx(simulated.gain_margin_db, abs=1)


# FIGURES
def test_gm1rs_is_gm1_times_rs(typical):
    core, _, figures = typical
    rs = core.resistance("RS")[0]
    assert 25e3 < rs < 32e3
    assert figures["gm1rs"][0] == pytest.approx(figures["gm1_us"][0] * 1e-6 * rs)


def test_startup_margins_have_their_sense(typical):
    core, op, _ = typical
    margins = predict.startup(core, op)
    # the notes' helper needs more than 1.2 V with these devices
    assert margins["notes_on_margin_v"][0] < 0
    assert margins["sensed_on_margin_v"][0] > 0
    assert margins["sensed_off_margin_v"][0] > 0
    assert margins["su_running_v"][0] < 0.01


# WORST POINT
def test_worst_point_in_both_orders():
    found = ["a", "b", "c"]
    assert predict.worst([3.0, 1.0, 2.0], found) == (1.0, "b")
    assert predict.worst([1.0, 3.0, 2.0], found) == (1.0, "a")
    assert predict.worst([2.0, 3.0, 1.0], found) == (1.0, "c")
    assert predict.worst([3.0, 1.0, 2.0], found, least=False) == (3.0, "a")
    assert predict.worst([1.0, 2.0, 3.0], found, least=False) == (3.0, "c")


@pytest.mark.parametrize("values", [[1.0, float("nan"), 2.0], [1.0, 2.0]])
def test_worst_refuses_garbled_values(values):
    with pytest.raises(predict.PredictError):
        predict.worst(values, ["a", "b", "c"])


# COMMAND
def test_predict_one_point(longem):
    result = longem("predict", "cmbias", "--corner", "tt", "--temp", "27")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "# tt 27 C"
    names = [line.split(" = ")[0] for line in lines[1:-1] if not line.startswith("#")]
    assert names == [*predict.FIGURES, *predict.POWERUP_FIGURES, "powerup", "operating_points",
                     "iout_points_ua"]
    assert lines[-1] == "# no misses"


@pytest.mark.parametrize("case, message", [
    ("tests/cases/no_such_params.toml", "no such parameter file"),
    ("tests/cases/garbled/cmbias.params.toml", "not readable as TOML"),
    ("tests/cases/params_no_rs/cmbias.params.toml", "[resistor.rs] is missing"),
])
def test_predict_refuses_parameter_file(longem, case, message):
    result = longem("predict", "cmbias", "--params", case, "--corner", "tt", "--temp", "27")
    assert result.returncode == 2
    assert message in result.stderr


@pytest.mark.parametrize("arguments, message", [
    (["predict", "lna"], "no model of cell 'lna'"),
    (["predict", "cmbias", "--corner", "typical"], "no point at corner typical"),
    (["predict", "cmbias", "--temp", "85"], "no point at corner any and 85 C"),
])
def test_predict_refuses_what_it_has_not(longem, arguments, message):
    result = longem(*arguments)
    assert result.returncode == 2
    assert message in result.stderr


# MARKS
def misses_from_rows(root, stdout):
    """Check every figure line's mark against the rows, and return the misses the rows give."""
    marking = spec.load(root / LIMITS).marking(predict.MARKED)
    found = []
    for line in stdout.splitlines()[:-1]:
        heading = re.fullmatch(r"# (\S+) (\S+) C", line)
        if heading:
            corner, temp = heading[1], float(heading[2])
            where = line[2:]
            continue
        if line.startswith("# "):
            continue
        name, value = re.fullmatch(r"(\w+) = (.+?)(?:  # miss: .*)?", line).groups()
        if name == "powerup":
            missed = [] if value == "intended" else ["powerup"]
        elif name == "operating_points":
            missed = []
        else:
            missed = [row.name for row in marking.get(name, ())
                      if row.applies(corner, temp) and not row.meets(float(value))]
        assert ("# miss:" in line) == bool(missed), line
        found += [f"{row} ({name}) at {where}" for row in missed]
    return found


def test_committed_core_has_no_misses(longem, root):
    result = longem("predict", "cmbias")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "# no misses"
    assert misses_from_rows(root, result.stdout) == []


@pytest.mark.parametrize("case, named", [
    ("k2", ["iout (iout_ua) at slow -40 C", "pm (pm_deg) at fast 27 C"]),
    ("rs_double", ["iout (iout_ua) at slow -40 C", "pm (pm_deg) at fast 125 C"]),
])
def test_variant_misses(longem, root, case, named):
    # a case with a target file of its own was sized for that target
    own = root / f"tests/cases/{case}/cmbias.toml"
    target = ["--target", own] if own.is_file() else []
    result = longem("predict", "cmbias", "--params", f"tests/cases/{case}/cmbias.params.toml",
                    *target)
    assert result.returncode == 1, result.stderr
    last = result.stdout.splitlines()[-1]
    found = misses_from_rows(root, result.stdout)
    assert last == "# misses: " + ", ".join(found)
    assert all(miss in found for miss in named)
    assert "supply" not in last


def test_predict_reads_the_limits_given(longem, root, tmp_path):
    limits = (root / LIMITS).read_text().replace('figure = "loop.pm_deg"\nmin = 45',
                                                   'figure = "loop.pm_deg"\nmin = 110')
    (tmp_path / "cmbias.limits.toml").write_text(limits)
    result = longem("predict", "cmbias", "--corner", "tt", "--temp", "27",
                    "--limits", tmp_path / "cmbias.limits.toml")
    assert result.returncode == 1, result.stderr
    lines = result.stdout.splitlines()
    assert lines[6].endswith("  # miss: pm needs at least 110 deg")
    assert lines[-1] == "# misses: pm (pm_deg) at tt 27 C"


@pytest.mark.parametrize("text, message", [
    (None, "no such limits file"),
    ("[[spec]\nname = 'iout'", "not readable as TOML"),
    ('[[spec]]\nname = "iout"\nfigure = "dc.iout_ua"\nunit = "uA"',
     "row iout: neither 'min' nor 'max' is given"),
])
def test_predict_refuses_limits_file(longem, tmp_path, text, message):
    path = tmp_path / "cmbias.limits.toml"
    if text is not None:
        path.write_text(text)
    result = longem("predict", "cmbias", "--corner", "tt", "--temp", "27", "--limits", path)
    assert result.returncode == 2
    assert message in result.stderr and str(path) in result.stderr
    assert result.stdout == ""
