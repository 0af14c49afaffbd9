import os
import re
import subprocess
import sys

import numpy as np
import pytest

from longem import kit, params, probe, spice, tables

from conftest import planted

NETLISTS = {
    "schematic": "netlist/cmbias.spice",
    "extracted": "build/extracted/cmbias.spice",    # make extract
}


def typical_header(root, folder, corner="tt", temp=27, vdd=1.2):
    grid = tables.load_grid(root / "designs/tables.toml")
    path = folder / "header.spice"
    path.write_text(kit.header(grid.kit, grid.corner(corner), temp) + f".param vdd={vdd}\n")
    return path


def run_bench(root, folder, netlist, corner="tt", temp=27, vdd=1.2, **overrides):
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, SIGNOFF_HEADER=str(typical_header(root, folder, corner, temp, vdd)),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_VDD", None)
    for name, value in overrides.items():
        if value is None:
            environment.pop(name, None)
        else:
            environment[name] = value
    return subprocess.run([sys.executable, "benches/cmbias/loop.py"], cwd=root,
                          env=environment, capture_output=True, text=True)


def figures(output):
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE)}


@pytest.fixture(scope="module", params=sorted(NETLISTS))
def measured(request, tmp_path_factory):
    root = request.config.rootpath
    netlist = root / NETLISTS[request.param]
    assert netlist.is_file(), f"{netlist} is missing; run make extract"
    folder = tmp_path_factory.mktemp(request.param)
    result = run_bench(root, folder / "bench", netlist)
    return root, netlist, folder, result


def test_bench_prints_its_figures(measured):
    root, _, _, result = measured
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    devices = params.load(root / "designs/cmbias.params.toml").devices
    drivers = devices["ota_in"].units + devices["ota_load"].units + devices["su_pull"].units
    assert found["moved_terminals"] == drivers    # the units of MA2, MA4 and MS3
    assert abs(found["probe_dc_na"]) <= 1
    assert 45 < found["pm_deg"] < 135
    assert 0.5 < found["ugf_mhz"] < 20
    assert found["gain_margin_db"] > 0


# SECOND SIMULATION
# Current injection alone, with the probe's voltage source left at 0 V. The
# injected current splits into the driver side (the current in the 0 V source)
# and the load side, and their ratio approaches the loop gain where the drivers'
# output impedance is far above that of pg, which holds near the crossing but
# not at DC. The ratio falls as -90 deg from DC, as pg carries only gates and
# capacitors there.
def injection_margin(root, netlist, folder):
    probed = probe.insert(netlist.read_text(), "cmbias")
    (folder / "probed.spice").write_text(probed.text)
    deck = "\n".join([
        "* cmbias loop gain by current injection on pg",
        f".include {typical_header(root, folder)}", f".include {folder / 'probed.spice'}",
        "xdut vdd 0 iout vbn cmbias", "vdd vdd 0 1.2", "vsink iout 0 0.6",
        ".control", "set wr_singlescale", "set wr_vecnames",
        "alter @i.xdut.iprobe[acmag] = 1", "ac dec 40 1 1e9",
        "wrdata injection.txt i(v.xdut.vprobe)", ".endc", ".end", ""])
    spice.run(folder / "injection", deck, probe.SPICE_INIT)
    data = np.loadtxt(folder / "injection" / "injection.txt", skiprows=1)
    frequencies = data[:, 0]
    into_driver = data[:, 1] + 1j * data[:, 2]
    ratio = into_driver / (1 - into_driver)

    phase = np.degrees(np.unwrap(np.angle(ratio)))
    level = np.log10(np.abs(ratio))
    below = np.flatnonzero((level[:-1] > 0) & (level[1:] <= 0))
    assert below.size == 1, "one crossing wanted"
    step = below[0]
    fraction = level[step] / (level[step] - level[step + 1])
    crossing = 10 ** (np.log10(frequencies[step]) + fraction
                      * np.log10(frequencies[step + 1] / frequencies[step]))
    margin = 180 + phase[step] + fraction * (phase[step + 1] - phase[step])

    passage = np.flatnonzero((phase[:-1] > -180) & (phase[1:] <= -180))
    assert passage.size == 1, "one passage of -180 deg wanted"
    step = passage[0]
    fraction = (phase[step] + 180) / (phase[step] - phase[step + 1])
    gain_margin = -20 * (level[step] + fraction * (level[step + 1] - level[step]))
    return margin, crossing, gain_margin


def test_bench_against_current_injection(measured):
    root, netlist, folder, result = measured
    found = figures(result.stdout)
    margin, crossing, gain_margin = injection_margin(root, netlist, folder)
    print(f"{netlist}: Tian {found['pm_deg']:.2f} deg at {found['ugf_mhz']:.3f} MHz "
          f"and {found['gain_margin_db']:.2f} dB, injection {margin:.2f} deg at "
          f"{crossing * 1e-6:.3f} MHz and {gain_margin:.2f} dB")
    assert found["pm_deg"] == pytest.approx(margin, abs=5)
    assert found["ugf_mhz"] == pytest.approx(crossing * 1e-6, rel=0.2)

    # 2 dB catches a loop gain off by a factor of 2 (6 dB)
    assert found["gain_margin_db"] == pytest.approx(gain_margin, abs=2)


# REFUSALS
def test_bench_refuses_a_netlist_without_pg(root, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(re.sub(r"\bpg\b", "pgate", (root / NETLISTS["schematic"]).read_text()))
    result = run_bench(root, tmp_path / "bench", netlist)
    assert result.returncode == 1
    assert "has no net pg" in result.stderr
    assert "pm_deg" not in result.stdout


def test_bench_refuses_a_missing_netlist(root, tmp_path):
    result = run_bench(root, tmp_path / "bench", tmp_path / "nothing.spice")
    assert result.returncode == 1
    assert "nothing.spice" in result.stderr


def test_bench_needs_its_environment(root, tmp_path):
    result = run_bench(root, tmp_path / "bench", root / NETLISTS["schematic"],
                       SIGNOFF_HEADER=None)
    assert result.returncode == 2
    assert "SIGNOFF_HEADER is not set" in result.stderr


# POWERED-UP START
# At 6d034d5 a bare op on the schematic converged at these two points to V(s2)
# of 16.6 kV, d2 above VDD and IOUT of 2 nA, and the bench printed -156.5 and
# -166.0 deg.
@pytest.mark.parametrize("corner, temp, vdd", [("slow", -40, 1.08), ("tt", -40, 1.32)])
def test_bench_starts_where_a_bare_op_did_not(root, tmp_path, corner, temp, vdd):
    result = run_bench(root, tmp_path / "bench", root / NETLISTS["schematic"], corner, temp, vdd)
    print(result.stdout, result.stderr)
    if result.returncode:
        assert result.returncode == 1
        assert re.search(r"is at \S+ V, outside|IOUT is \S+ uA, below 1 uA", result.stderr)
        assert "pm_deg" not in result.stdout
    else:
        assert 0 < figures(result.stdout)["pm_deg"] < 180
        point = (tmp_path / "bench" / "tian" / "op.txt").read_text().split()
        assert float(point[-1]) > 1e-6


def run_planted(root, folder, passes, refusal, **planting):
    netlist = folder / "cells.spice"
    netlist.write_text(planted((root / NETLISTS["schematic"]).read_text(), **planting))
    result = run_bench(root, folder / "bench", netlist)
    if passes:
        assert result.returncode == 0, result.stderr
    else:
        assert result.returncode == 1
        assert re.search(refusal, result.stderr), result.stderr
        assert "pm_deg" not in result.stdout


@pytest.mark.parametrize("above, passes", [(0.09, True), (0.11, False)])
def test_node_above_the_rail(root, tmp_path, above, passes):
    run_planted(root, tmp_path, passes, r"xdut\.cz is at 1\.31 V, outside -0\.1 to 1\.3 V",
                cz=1.2 + above)


@pytest.fixture(scope="module")
def started_iout(request, tmp_path_factory):
    """IOUT of the started schematic core at typical and 27 C, in amperes."""
    root = request.config.rootpath
    folder = tmp_path_factory.mktemp("started")
    circuit = probe.testbench("started core", "cmbias", typical_header(root, folder),
                              root / NETLISTS["schematic"], ("VDD", "VSS", "IOUT", "VBN"), 0.6)
    return float(probe.started(folder / "sweep", circuit, 1.2)["iout_ua"]) * 1e-6


@pytest.mark.parametrize("left, passes", [(1.01e-6, True), (0.99e-6, False)])
def test_iout_at_its_least(root, tmp_path, started_iout, left, passes):
    run_planted(root, tmp_path, passes, r"IOUT is 0\.9[89]\d* uA, below 1 uA",
                drawn=started_iout - left)
