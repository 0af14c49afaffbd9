import importlib.util
import math
import re

import pytest

from longem import kit, params, spice, tables
from longem.measure import MeasureError, REPLICA_LIMIT, prediction_errors, replica_shift

BENCH = "benches/cmbias/predict.py"


# ARITHMETIC
def test_errors_by_hand():
    found = prediction_errors({"iout_ua": "2.0", "gm1_us": "125", "pm_deg": "70"},
                              {"iout_ua": 2.5, "gm1_us": 100.0, "pm_deg": 60.0})
    assert found == pytest.approx({"iout_ratio": 1.25, "gm1_ratio": 0.8, "pm_error_deg": -10.0})


@pytest.mark.parametrize("simulated, ratio", [(1.0, 0.5), (4.0, 2.0)])
def test_factor_of_two_is_reported(simulated, ratio):
    found = prediction_errors({"iout_ua": 2.0, "gm1_us": 2.0, "pm_deg": 60.0},
                              {"iout_ua": simulated, "gm1_us": simulated, "pm_deg": 60.0})
    assert found["iout_ratio"] == ratio and found["gm1_ratio"] == ratio


def test_phase_error_keeps_its_sense():
    # a simulated margin above the prediction is a positive error, and the reverse negative
    above = prediction_errors({"iout_ua": 1, "gm1_us": 1, "pm_deg": 50.0},
                              {"iout_ua": 1, "gm1_us": 1, "pm_deg": 66.0})
    below = prediction_errors({"iout_ua": 1, "gm1_us": 1, "pm_deg": 66.0},
                              {"iout_ua": 1, "gm1_us": 1, "pm_deg": 50.0})
    assert above["pm_error_deg"] == 16.0 and below["pm_error_deg"] == -16.0


@pytest.mark.parametrize("predicted, simulated, says", [
    ({"iout_ua": 2.0, "gm1_us": 100.0}, {"iout_ua": 2.0, "gm1_us": 100.0, "pm_deg": 60.0},
     "the prediction gives no pm_deg"),
    ({"iout_ua": 2.0, "gm1_us": 100.0, "pm_deg": 60.0}, {"iout_ua": 2.0, "gm1_us": None,
                                                          "pm_deg": 60.0},
     "the simulation gives no gm1_us"),
    ({"iout_ua": "2.0x", "gm1_us": 100.0, "pm_deg": 60.0},
     {"iout_ua": 2.0, "gm1_us": 100.0, "pm_deg": 60.0}, "not a number"),
    ({"iout_ua": 2.0, "gm1_us": 100.0, "pm_deg": 60.0},
     {"iout_ua": math.nan, "gm1_us": 100.0, "pm_deg": 60.0}, "gives iout_ua = nan"),
    ({"iout_ua": 0.0, "gm1_us": 100.0, "pm_deg": 60.0},
     {"iout_ua": 2.0, "gm1_us": 100.0, "pm_deg": 60.0}, "which no ratio can use"),
])
def test_missing_or_garbled_figure_fails(predicted, simulated, says):
    with pytest.raises(MeasureError, match=re.escape(says)):
        prediction_errors(predicted, simulated)


@pytest.mark.parametrize("order", [0, 1])
def test_replica_shift_takes_the_larger_move_either_order(order):
    moves = [("vbn_v", 1.0005), ("iout_ua", 1.002)]
    if order:
        moves = moves[::-1]
    without = {name: 1.0 for name, _ in moves}
    found = dict(moves)
    shift, name = replica_shift(without, found)
    assert name == "iout_ua" and shift == pytest.approx(0.002)


def test_replica_shift_just_past_its_limit():
    shift, _ = replica_shift({"vbn_v": 0.6, "iout_ua": 2.0},
                             {"vbn_v": 0.6 * (1 + 1.01 * REPLICA_LIMIT), "iout_ua": 2.0})
    assert shift > REPLICA_LIMIT
    shift, _ = replica_shift({"vbn_v": 0.6, "iout_ua": 2.0},
                             {"vbn_v": 0.6 * (1 + 0.99 * REPLICA_LIMIT), "iout_ua": 2.0})
    assert shift < REPLICA_LIMIT


# THE BENCH ON THE SCHEMATIC
@pytest.fixture
def bench(root):
    spec = importlib.util.spec_from_file_location("predict_bench", root / BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def environment(root, folder, monkeypatch, corner="tt", temp=27):
    grid = tables.load_grid(root / "designs/tables.toml")
    vdd = grid.corner(corner).vdd
    header = folder / "header.spice"
    folder.mkdir(parents=True, exist_ok=True)
    header.write_text(kit.header(grid.kit, grid.corner(corner), temp) + f".param vdd={vdd}\n")
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", root / "netlist/cmbias.spice"),
                        ("SIGNOFF_DIR", folder), ("SIGNOFF_CORNER", corner),
                        ("SIGNOFF_TEMP", str(temp)), ("SIGNOFF_VDD", str(vdd))):
        monkeypatch.setenv(name, str(value))
    return header


def test_bench_meets_the_rows_on_the_schematic(root, tmp_path, monkeypatch, bench, capsys):
    environment(root, tmp_path, monkeypatch)
    assert bench.main() == 0
    found = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert 0.99 < float(found["iout_ratio"]) < 1.01
    assert 0.99 < float(found["gm1_ratio"]) < 1.01
    assert -15 < float(found["pm_error_deg"]) < 15
    assert float(found["replica_shift_pct"]) < 100 * REPLICA_LIMIT


def test_replica_on_vbn_fails_the_bench(root, tmp_path, monkeypatch, bench, capsys):
    # The replica of DR-18, drain and gate on VBN, sits in parallel with M1.
    environment(root, tmp_path, monkeypatch)
    device = params.load(root / "designs/cmbias.params.toml").devices["m1"]
    lines, gm = bench.replica(device)
    monkeypatch.setattr(bench, "replica", lambda device: (
        [line.replace(" drep vbn ", " vbn vbn ") for line in lines[1:]], gm))
    assert bench.main() == 1
    assert re.search(r"the gm1 replica moves \w+ by [\d.]+%, more than 0\.1%",
                     capsys.readouterr().err)


def test_missing_prediction_fails_the_bench(root, tmp_path, monkeypatch, bench, capsys):
    environment(root, tmp_path, monkeypatch)
    monkeypatch.setattr(bench, "predicted", lambda corner, temp: {"iout_ua": "2.7"})
    assert bench.main() == 1
    assert "the prediction gives no gm1_us" in capsys.readouterr().err


def test_unknown_corner_fails_the_bench(root, tmp_path, monkeypatch, bench, capsys):
    environment(root, tmp_path, monkeypatch)
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit")
    assert bench.main() == 1
    assert "longem predict exited 2" in capsys.readouterr().err


def test_missing_environment_fails_the_bench(root, tmp_path, monkeypatch, bench, capsys):
    environment(root, tmp_path, monkeypatch)
    monkeypatch.delenv("SIGNOFF_VDD")
    assert bench.main() == 2
    assert "SIGNOFF_VDD is not set" in capsys.readouterr().err


# SECOND CHECK OF GM1
def test_replica_gm_against_m1_own_gm(root, tmp_path, monkeypatch, bench):
    """At typical on the schematic the replica's gm equals the sum of M1's own units."""
    header = environment(root, tmp_path, monkeypatch)
    device = params.load(root / "designs/cmbias.params.toml").devices["m1"]
    # ngspice cannot address a device whose name holds brackets, so XM1[0] becomes XM1_0.
    netlist = tmp_path / "cmbias.spice"
    netlist.write_text(re.sub(r"^(X\w+)\[(\d+)\] ", r"\1_\2 ",
                              (root / "netlist/cmbias.spice").read_text(), flags=re.M))
    circuit = bench.probe.testbench("second check", "cmbias", header, netlist,
                                    ("VDD", "VSS", "IOUT", "VBN"), 0.6)
    start = bench.probe.started(tmp_path / "sweep", circuit, "1.2")
    lines, gm = bench.replica(device)
    own = " + ".join(f"@m.xdut.xm1_{unit}.m{device.subckt}[gm]"
                     for unit in range(device.units))
    deck = "\n".join([
        circuit, *lines, f".nodeset v(vbn)={float(start['vbn_v']):.6f}", ".control",
        "set num_threads=1", "op", f"let replica_us = ({gm}) * 1e6", f"let own_us = ({own}) * 1e6",
        'echo "replica_us = $&replica_us"', 'echo "own_us = $&own_us"', ".endc", ".end", ""])
    found = dict(re.findall(r"^(\w+) = (\S+)", spice.run(tmp_path / "own", deck), re.M))
    print(f"gm1 of the replica {found['replica_us']} uS, of M1's own units {found['own_us']} uS")
    assert float(found["replica_us"]) == pytest.approx(float(found["own_us"]), rel=1e-3)


def test_missing_simulated_figure_fails_the_bench(root, tmp_path, monkeypatch, bench, capsys):
    environment(root, tmp_path, monkeypatch)
    monkeypatch.setattr(bench, "margin", lambda folder, header, netlist: None)
    assert bench.main() == 1
    assert "the simulation gives no pm_deg" in capsys.readouterr().err
