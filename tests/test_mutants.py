import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

# Each mutant is applied to a copy of the tool, and the tests that hold the
# mutated line are run from the repository root with the copy on PYTHONPATH.
# Python runs with -P so that the root's own longem is not put ahead of it.
MUTANTS = {
    "loop_grid": ("tests/test_predict.py::test_loop_grid_is_the_bench_grid", 1),
    "unity_crossing": ("tests/test_measure.py::test_margin_at_exactly_unity", 3),
    "swapped_device": ("tests/test_predict.py::test_loop_refuses_a_swapped_device", 2),
    "compensation_blank_line": (
        "tests/test_compensate.py::test_committed_sized_file_compensates_to_the_committed_file", 1),
    "least_length": ("tests/test_search.py::test_grid_length_at_the_least_is_taken", 1),
    "padded_seed": ("tests/test_predict.py::test_solutions_take_only_the_seeds_of_their_point", 2),
    "objective_offset": (
        "tests/test_search.py::test_objective_is_the_gm1_error_plus_the_spread_less_one", 1),
    "rs_first_crossing": ("tests/test_search.py::test_crossing_at_the_longest_rs_is_taken", 2),
    "unsolved_ranked": (
        "tests/test_search.py::test_solved_trial_beats_an_unsolved_one_either_order", 2),
    "charge_reciprocal": ("tests/test_predict.py::test_short_mirror_loop_against_ngspice_tian", 1),
    "resistor_ends": ("tests/test_predict.py::test_short_mirror_loop_against_ngspice_tian", 1),
    "drawn_junction": ("tests/test_predict.py::test_drawn_diffusions_against_ngspice_tian", 1),
}


@pytest.mark.parametrize("name", MUTANTS)
def test_mutant_is_killed(tmp_path, name):
    patch = ROOT / f"tests/cases/mutants/{name}.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    assert shutil.which("patch"), "patch is not installed"

    shutil.copytree(ROOT / "longem", tmp_path / "longem",
                    ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    test, count = MUTANTS[name]
    environment = dict(os.environ, PYTHONPATH=str(tmp_path))
    result = subprocess.run([sys.executable, "-P", "-m", "pytest", "-q", "-p", "no:cacheprovider",
                             test], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 1, result.stdout + result.stderr
    assert re.search(rf"^{count} failed in ", result.stdout, re.M), result.stdout
