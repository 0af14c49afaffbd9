import math
import re
import subprocess
import sys
from types import SimpleNamespace

import numpy as np
import pytest

from longem import params, search, target as targets
from longem.params import ParamError

from conftest import ROOT

TARGET = "designs/cmbias.toml"

# UNIT GRID OF THE HAND CORE
# With the hand core's devices fixed, RS from 8.5 to 8.8 um gives gm1 from
# 137.9 down to 133.8 uS at typical and 27 C. The supply at fast and 125 C,
# with the kit's temperature coefficients, crosses 45 uA between RS of 8.60 um
# (45.36 uA, gm1 of 136.5 uS) and 8.65 um (135.8 uS). RS is solved for the
# target and put on the nearest step, so a target of 136.0 uS lands on 8.65 um
# and is met, and one of 136.5 uS lands on 8.60 um and misses the supply.
HAND_GRID = """
[grid.pair]
w = [1.0]
l = [1.0]
units = [4]

[grid.mirror]
w = [4.0]
l = [2.0]
units = [1]

[grid.ota_in]
w = [4.0]
l = [1.0]
units = [2]

[grid.ota_load]
w = [2.0]
l = [2.0]
units = [1]

[grid.ota_tail]
w = [1.0]
l = [2.0]
units = [1]

[grid.su_sense]
w = [1.0]
l = [1.0]
units = [1]

[grid.su_load]
w = [0.42]
l = [10.0]
units = [1]

[grid.su_pull]
w = [1.0]
l = [0.5]
units = [1]

[grid.rs]
w = 0.69
l = [{shortest}, {longest}]
step = 0.05
"""


def target_text(root, gm1=131.1, trials=300, shortest=None, longest=None):
    """The committed target, with another gm1 and trial count, and the hand grid when Rs is given."""
    text = (root / TARGET).read_text()
    text = re.sub(r"^gm1_us = \S+", f"gm1_us = {gm1}", text, flags=re.M)
    text = re.sub(r"^trials = \S+", f"trials = {trials}", text, flags=re.M)
    if shortest is not None:
        head, _, rest = text.partition("# UNIT GRID")
        wiring = rest[rest.index("# WIRING CAPACITANCE"):]
        text = head + HAND_GRID.format(shortest=shortest, longest=longest) + "\n" + wiring
    return text


def write(tmp_path, text, name="cmbias.toml"):
    path = tmp_path / name
    path.write_text(text)
    return path


# TARGET FILE
def test_committed_target(root):
    found = targets.load(root / TARGET)
    assert found.gm1 == pytest.approx(131.1e-6)
    assert found.k == 4 and found.trials == 120
    assert found.wiring == pytest.approx({"pg": 37.1e-15, "d2": 35.4e-15, "da": 18.8e-15})
    assert all(units % 2 == 0 for units in found.grid["pair"].units)


@pytest.mark.parametrize("edit, says", [
    (("gm1_us = 131.1", "gm1_us = -131.1"), "'gm1_us' must be a positive number"),
    (("gm1_us = 131.1", "gm1 = 131.1"), "[target]: unknown key 'gm1' (have gm1_us, k)"),
    (("gm1_us = 131.1", "gm1_uS = 131.1"), "[target]: unknown key 'gm1_uS' (have gm1_us, k)"),
    (("gm1_us = 131.1 ", "# gm1_us = 131.1 "), "'gm1_us' is missing"),
    (("seed = 1\n", "seed = 1\njobs = 2\n"), "[search]: unknown key 'jobs' (have seed, trials)"),
    (("kit = \"sky130A\"", "kit = \"sky130A\"\ncorner = \"tt\""),
     "unknown key 'corner' (have cell, kit, target, search, grid, wiring)"),
    (("step = 0.05", "step = 0.05\nstpe = 0.1"), "[grid.rs]: unknown key 'stpe' (have w, l, step)"),
    (("k = 4 ", "k = 1 "), "'k' must be a whole number of at least 2, not 1"),
    (("kit = \"sky130A\"", "kit = \"nokit\""), "'kit' = 'nokit' is not on this machine"),
    (("l = [0.5, 0.75, 1.0, 1.5, 2.0]\nunits = [2, 4, 6]",
      "l = [0.3, 0.75, 1.0, 1.5, 2.0]\nunits = [2, 4, 6]"),
     "[grid.pair]: 'l' holds 0.3, not a length of at least 0.35 um"),
    (("units = [2, 4, 6]", "units = [2, 3, 6]"), "'units' holds 3, but the pair's common centroid"),
    (("pg = 37.1", "pg = -37.1"), "[wiring]: 'pg' must be a positive number"),
])
def test_bad_target_is_refused_naming_the_key(root, tmp_path, edit, says):
    text = (root / TARGET).read_text()
    assert edit[0] in text
    with pytest.raises(ParamError) as error:
        targets.load(write(tmp_path, text.replace(edit[0], edit[1], 1)))
    assert says in str(error.value)


PAIR_LENGTHS = "l = [0.5, 0.75, 1.0, 1.5, 2.0]\nunits = [2, 4, 6]"


def test_grid_length_at_the_least_is_taken(root, tmp_path):
    text = (root / TARGET).read_text().replace(
        PAIR_LENGTHS, "l = [0.35, 0.75, 1.0, 1.5, 2.0]\nunits = [2, 4, 6]", 1)
    assert targets.load(write(tmp_path, text)).grid["pair"].l[0] == 0.35


def test_grid_length_just_below_the_least_is_refused(root, tmp_path):
    text = (root / TARGET).read_text().replace(
        PAIR_LENGTHS, "l = [0.3499, 0.75, 1.0, 1.5, 2.0]\nunits = [2, 4, 6]", 1)
    with pytest.raises(ParamError, match=re.escape(
            "[grid.pair]: 'l' holds 0.3499, not a length of at least 0.35 um")):
        targets.load(write(tmp_path, text))


def test_garbled_target_is_refused(tmp_path):
    with pytest.raises(ParamError, match="not readable as TOML"):
        targets.load(write(tmp_path, "[target\ngm1_us = = 1\n"))


# PICKING THE BETTER TRIAL
def trial(number, objective, missed=None, powerup="intended"):
    found = search.Trial(number, None, objective=objective, missed=dict(missed or {}),
                         powerup=powerup)
    return found


def miss(relative):
    return {"value": 1.0, "limit": 1.0, "least": True, "relative": relative}


@pytest.mark.parametrize("order", [0, 1])
def test_lower_objective_wins_either_order(order):
    pair = [trial(1, 0.05), trial(2, 0.03)]
    first, second = pair if order == 0 else pair[::-1]
    assert search.better(first, second).number == 2


@pytest.mark.parametrize("order", [0, 1])
def test_trial_that_meets_beats_a_lower_objective_either_order(order):
    pair = [trial(1, 0.05), trial(2, 0.01, {"pm": miss(0.1)})]
    first, second = pair if order == 0 else pair[::-1]
    assert search.better(first, second).number == 1


@pytest.mark.parametrize("order", [0, 1])
def test_power_up_elsewhere_loses_either_order(order):
    pair = [trial(1, 0.05), trial(2, 0.01, powerup="not followed")]
    first, second = pair if order == 0 else pair[::-1]
    assert search.better(first, second).number == 1


@pytest.mark.parametrize("order", [0, 1])
def test_smaller_shortfall_wins_among_misses_either_order(order):
    pair = [trial(1, 0.01, {"supply": miss(0.3)}), trial(2, 0.05, {"supply": miss(0.02)})]
    first, second = pair if order == 0 else pair[::-1]
    assert search.better(first, second).number == 2


@pytest.mark.parametrize("order", [0, 1])
def test_trial_at_the_gm1_target_wins_among_misses_either_order(order):
    pair = [trial(1, 0.01, {"supply": miss(0.5)}), trial(2, 0.05, {"gm1": miss(0.01)})]
    first, second = pair if order == 0 else pair[::-1]
    assert search.better(first, second).number == 1


def test_equal_trials_keep_the_first():
    assert search.better(trial(1, 0.05), trial(2, 0.05)).number == 1


def test_miss_is_described_with_its_figure():
    found = trial(1, 0.1, {"supply": {"value": 45.36, "limit": 45.0, "least": False,
                                      "relative": 0.008},
                           "pm": {"value": 40.0, "limit": 50.0, "least": True, "relative": 0.2}})
    assert search.describe_miss(found) == ("pm = 40 deg, wanted at least 50 deg; "
                                           "supply = 45.36 uA, wanted at most 45 uA")


def test_constraint_just_past_its_limit_is_missed():
    found = search.Trial(0, None)
    search._miss(found, "supply", 45.01, 45.0, False)
    search._miss(found, "iout", 0.999, 1.0, True)
    search._miss(found, "pm", 50.0, 50.0, True)
    assert sorted(found.missed) == ["iout", "supply"]
    assert math.isclose(found.missed["supply"]["relative"], 0.01 / 45.0)


# RANKING OF UNSOLVED TRIALS
def unsolved(number):
    return trial(number, math.inf, {"operating_point": {
        "value": math.nan, "limit": math.nan, "least": True, "relative": math.inf,
        "reason": "operating_point: MA2 runs with drain and source swapped"}})


@pytest.mark.parametrize("order", [0, 1])
def test_solved_trial_beats_an_unsolved_one_either_order(order):
    # the solved trial is far off the target and misses more, and still wins
    pair = [unsolved(1), trial(2, math.inf, {"gm1": miss(0.5), "supply": miss(3.0)})]
    first, second = pair if order == 0 else pair[::-1]
    assert search.better(first, second).number == 2


def test_objective_is_the_gm1_error_plus_the_spread_less_one():
    assert search.objective(0.01, 1.05) == pytest.approx(0.06, abs=1e-12)
    assert search.objective(0.0, 1.0) == 0.0


# RS SOLVED FOR THE TARGET
class Curve(search.Evaluator):
    """An evaluator whose gm1 at typical and 27 C is a given function of RS's length."""

    def __init__(self, gm1_us, wanted_us):
        rs = SimpleNamespace(model="res_xhigh_po", w=0.69, shortest=5.0, longest=20.0, step=0.05)
        self.target = SimpleNamespace(rs=rs, gm1=wanted_us * 1e-6)
        self.gm1_us = gm1_us

    def rs_curve(self, params, lengths):
        return np.array([self.gm1_us(length) * 1e-6 for length in lengths]), [{}] * len(lengths)

    def typical_gm1(self, params, length, seed):
        return self.gm1_us(length) * 1e-6


def fitted(gm1_us, wanted_us):
    found = search.Trial(0, search.with_rs(search.propose(
        lambda name, choices: choices[0], targets.load(ROOT / TARGET)), 5.0))
    bracketed = Curve(gm1_us, wanted_us).fit_rs(found)
    return bracketed, found.params.resistors["rs"].l, found.reach


@pytest.mark.parametrize("wanted, length", [
    (1000 / 10.0, 10.0),
    (1000 / 10.024, 10.0),       # just short of half a step
    (1000 / 10.026, 10.05),      # just past it
    (1000 / 19.99, 20.0),
])
def test_rs_is_the_grid_length_nearest_the_root(wanted, length):
    bracketed, found, reach = fitted(lambda rs: 1000 / rs, wanted)
    assert bracketed and found == pytest.approx(length, abs=1e-9)
    assert reach == pytest.approx((50e-6, 200e-6))


@pytest.mark.parametrize("wanted, length", [(201.0, 5.0), (49.9, 20.0)])
def test_target_past_either_end_takes_the_nearer_end(wanted, length):
    bracketed, found, reach = fitted(lambda rs: 1000 / rs, wanted)
    assert not bracketed and found == length
    assert reach == pytest.approx((50e-6, 200e-6))


# gm1 falls, rises over a bump and falls again, crossing 112 uS three times
@pytest.mark.parametrize("bump, longest_crossing", [
    ([5.0, 10.0, 13.0, 20.0], 13.8),
    ([5.0, 6.0, 7.0, 20.0], 8.5),
])
def test_crossing_at_the_longest_rs_is_taken(bump, longest_crossing):
    bracketed, found, _ = fitted(lambda rs: np.interp(rs, bump, [200.0, 100.0, 120.0, 50.0]),
                                 112.0)
    assert bracketed and found == pytest.approx(longest_crossing, abs=1e-9)


@pytest.mark.parametrize("end", [5.0, 20.0])
def test_unsolved_end_of_the_grid_is_unsolved(end):
    with pytest.raises(search.Unsolved, match=f"RS of {end:g} um"):
        fitted(lambda rs: math.nan if rs == end else 1000 / rs, 100.0)


# REACH OF THE GRID
def test_reach_against_a_hand_calculation(root):
    # res_xhigh_po is about 2 kohm a square, so RS of 0.69 um is about
    # 2.9 kohm/um, 8.7 kohm at 3 um and 58 kohm at 20 um. At K = 4 the square
    # law's gm1*RS is 4, so the least gm1 is 2 / 58 kohm = 34.5 uS and the
    # most 4 ln 4 / 8.7 kohm = 638 uS.
    from longem import tables
    grid = tables.load_grid(root / "designs/tables.toml")
    low, high = search.reach(targets.load(root / TARGET), grid, root / "build/tables")
    assert low == pytest.approx(34.5e-6, rel=0.15)
    assert high == pytest.approx(638e-6, rel=0.15)


# THE SEARCH
def size(root, target, out, *more):
    return subprocess.run([sys.executable, "-m", "longem", "size", "cmbias", "--target",
                           str(target), "--out", str(out), *more],
                          cwd=root, capture_output=True, text=True)


def test_target_just_inside_the_supply_bound_is_sized(root, tmp_path):
    text = target_text(root, gm1=136.0, trials=3, shortest=8.5, longest=8.8)
    result = size(root, write(tmp_path, text), tmp_path / "out")
    assert result.returncode == 0, result.stderr
    sized = params.load(tmp_path / "out/cmbias.sized.toml", compensated=False)
    assert sized.resistors["rs"].l == pytest.approx(8.65)
    assert sized.record == params.Record(136.0, 4, targets.digest(tmp_path / "cmbias.toml"))
    assert re.search(r"^gm1_us = 135\.79", result.stdout, re.M), result.stdout
    assert re.search(r"^# trial \d+, gm1 135\.8 uS against the target's 136 uS", result.stdout,
                     re.M)
    assert "# m1: nfet_01v8_lvt W = 1 um, L = 1 um, 4 units" in result.stdout
    assert "# rs: res_xhigh_po W = 0.69 um, L = 8.65 um" in result.stdout


def test_progress_line_for_each_tenth_of_the_trials(root, tmp_path):
    text = target_text(root, gm1=136.0, trials=10, shortest=8.5, longest=8.8)
    result = size(root, write(tmp_path, text), tmp_path / "out")
    assert result.returncode == 0, result.stderr
    lines = re.findall(r"^# (\d+) of 10 trials, (\d+) feasible, best objective (\S+)$",
                       result.stderr, re.M)
    assert [int(done) for done, _, _ in lines] == list(range(1, 11))
    assert [int(feasible) for _, feasible, _ in lines] == list(range(1, 11))


def test_target_just_past_the_supply_bound_is_refused(root, tmp_path):
    text = target_text(root, gm1=136.5, trials=2, shortest=8.5, longest=8.8)
    result = size(root, write(tmp_path, text), tmp_path / "out")
    assert result.returncode == 2
    assert re.search(r"2 of 2 trials reached gm1 = 136\.5 uS within 2% at typical and 27 C; "
                     r"the solved trials reached 133\.8 to 137\.9 uS there between them, with RS "
                     r"from 8\.5 to 8\.8 um; the best trial at the target, trial 0, misses "
                     r"supply = 45\.36 uA, wanted at most 45 uA", result.stderr), result.stderr
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("gm1, says", [
    (140.7, r"misses supply = 46\.\d+ uA"),   # 137.9 uS at 8.5 um is within 2%
    (140.8, r"no trial of 2 reached gm1 = 140\.8 uS within 2% at typical and 27 C; "
            r"the solved trials reached 133\.8 to 137\.9 uS there between them, with RS "
            r"from 8\.5 to 8\.8 um; the nearest, trial 0, reached 137\.9 uS with RS of "
            r"8\.5 um$"),
])
def test_target_just_past_the_shortest_rs(root, tmp_path, gm1, says):
    text = target_text(root, gm1=gm1, trials=2, shortest=8.5, longest=8.8)
    result = size(root, write(tmp_path, text), tmp_path / "out")
    assert result.returncode == 2
    assert re.search(says, result.stderr), result.stderr


def test_failed_sizing_writes_nothing_into_the_folder(root, tmp_path):
    text = target_text(root, gm1=139.5, trials=2, shortest=8.5, longest=8.8)
    out = tmp_path / "out"
    out.mkdir()
    result = size(root, write(tmp_path, text), out)
    assert result.returncode == 2, result.stdout + result.stderr
    assert "no trial meets every constraint" in result.stderr
    assert list(out.iterdir()) == []


def test_two_runs_with_the_same_seed_write_the_same_bytes(root, tmp_path):
    text = target_text(root, gm1=135.0, trials=6, shortest=8.6, longest=8.8)
    target = write(tmp_path, text)
    for name in ("first", "second"):
        result = size(root, target, tmp_path / name)
        assert result.returncode == 0, result.stderr
    assert (tmp_path / "first/cmbias.sized.toml").read_bytes() == \
        (tmp_path / "second/cmbias.sized.toml").read_bytes()


def test_garbled_target_fails_the_command(root, tmp_path):
    result = size(root, write(tmp_path, "[target\n"), tmp_path / "out")
    assert result.returncode == 2
    assert "not readable as TOML" in result.stderr


def test_missing_tables_fail_the_command(root, tmp_path):
    text = target_text(root, trials=2, shortest=8.6, longest=8.8)
    result = size(root, write(tmp_path, text), tmp_path / "out", "--tables", tmp_path / "none")
    assert result.returncode == 2
    assert "no table at" in result.stderr and "run longem tables" in result.stderr


def test_k_of_one_fails_the_command(root, tmp_path):
    text = (root / TARGET).read_text().replace("k = 4 ", "k = 1 ", 1)
    result = size(root, write(tmp_path, text), tmp_path / "out")
    assert result.returncode == 2
    assert "'k' must be a whole number of at least 2, not 1" in result.stderr


# REFUSED BEFORE THE SEARCH
@pytest.mark.parametrize("trials", ["0", "-3"])
def test_trial_count_below_one_is_refused(root, tmp_path, trials):
    result = size(root, root / TARGET, tmp_path / "out", "--trials", trials)
    assert result.returncode == 2
    assert result.stderr.strip().endswith(f"--trials must be at least 1, not {trials}")
    assert "Traceback" not in result.stderr and not (tmp_path / "out").exists()


@pytest.mark.parametrize("gm1", [20, 5000])
def test_target_outside_the_grids_reach_is_refused(root, tmp_path, gm1):
    text = target_text(root, gm1=gm1)
    result = size(root, write(tmp_path, text), tmp_path / "out")
    assert result.returncode == 2
    assert re.search(rf"\[target\]: gm1_us = {gm1} is outside the 31\.7 to 586\.1 uS that "
                     r"K = 4 can reach with RS of 3 to 20 um at 0\.69 um", result.stderr), \
        result.stderr
    assert "trial" not in result.stderr and not (tmp_path / "out").exists()


def test_target_just_inside_the_reach_is_searched(root, tmp_path):
    # the band's lower end is 31.70 uS, so 31.8 uS passes the check and is searched
    text = target_text(root, gm1=31.8, trials=1)
    result = size(root, write(tmp_path, text), tmp_path / "out")
    assert result.returncode == 2
    assert "no trial of 1 reached gm1 = 31.8 uS" in result.stderr, result.stderr


@pytest.mark.parametrize("old, new, says", [
    ("w = [1.0, 2.0, 4.0]", "w = [1.0, 3.0, 4.0]",
     "[grid.pair]: width 3 um is not in the tables' 0.42, 1, 2, 4 um"),
    ("l = [0.5, 0.75, 1.0, 1.5, 2.0]\nunits = [2, 4, 6]",
     "l = [0.5, 0.75, 1.0, 1.5, 10.05]\nunits = [2, 4, 6]",
     "[grid.pair]: length 10.05 um is outside the tables' 0.35 to 10 um"),
])
def test_grid_outside_the_tables_is_refused_before_the_search(root, tmp_path, old, new, says):
    text = (root / TARGET).read_text()
    assert old in text
    result = size(root, write(tmp_path, text.replace(old, new, 1)), tmp_path / "out")
    assert result.returncode == 2
    assert says in result.stderr, result.stderr
    assert "trials" not in result.stderr and not (tmp_path / "out").exists()
