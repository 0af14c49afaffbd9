import math
import re
import subprocess
import sys

import pytest

from longem import params, search, target as targets
from longem.params import ParamError

TARGET = "designs/cmbias.toml"

# UNIT GRID OF THE HAND CORE
# With the hand core's devices fixed the supply at fast and 125 C, with the kit's
# temperature coefficients, crosses 45 uA between Rs of 8.60 um (45.36 uA, gm1 of
# 136.5 uS) and 8.65 um (135.8 uS). A target within 2% of that gm1 is met only by
# Rs of 8.65 um or more.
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
    assert found.k == 4 and found.trials == 300
    assert found.wiring == pytest.approx({"pg": 37.1e-15, "d2": 35.4e-15, "da": 18.8e-15})
    assert all(units % 2 == 0 for units in found.grid["pair"].units)


@pytest.mark.parametrize("edit, says", [
    (("gm1_us = 131.1", "gm1_us = -131.1"), "'gm1_us' must be a positive number"),
    (("gm1_us = 131.1", "gm1 = 131.1"), "'gm1_us' is missing"),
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


# THE SEARCH
def size(root, target, out, *more):
    return subprocess.run([sys.executable, "-m", "longem", "size", "cmbias", "--target",
                           str(target), "--out", str(out), *more],
                          cwd=root, capture_output=True, text=True)


def test_target_just_inside_the_supply_bound_is_sized(root, tmp_path):
    text = target_text(root, gm1=138.0, trials=12, shortest=8.5, longest=8.8)
    result = size(root, write(tmp_path, text), tmp_path / "out")
    assert result.returncode == 0, result.stderr
    sized = params.load(tmp_path / "out/cmbias.sized.toml", compensated=False)
    assert sized.resistors["rs"].l == pytest.approx(8.65)
    assert sized.record == params.Record(138.0, 4, targets.digest(tmp_path / "cmbias.toml"))


def test_target_just_past_the_supply_bound_is_refused(root, tmp_path):
    text = target_text(root, gm1=139.5, trials=12, shortest=8.5, longest=8.8)
    result = size(root, write(tmp_path, text), tmp_path / "out")
    assert result.returncode == 2
    assert re.search(r"misses supply = 45\.\d+ uA, wanted at most 45 uA", result.stderr), \
        result.stderr
    assert not (tmp_path / "out").exists()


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
