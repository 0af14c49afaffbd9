import re
import shutil
import subprocess

import pytest

from longem import params, target as targets
from longem.params import ParamError

from conftest import ROOT

TARGET = "designs/cmbias.toml"
PARAMS = "designs/cmbias.params.toml"
SIZED = "designs/cmbias.sized.toml"
DIGEST = targets.digest(ROOT / TARGET)
RECORD = f'gm1_us = 131.1\nk = 4\ndigest = "{DIGEST}"\n'
NOT_SIZED = "[target] is missing, so the file was not written by `longem size`"


def edited(root, folder, old, new, source=TARGET):
    """A copy of a committed file with one edit."""
    text = (root / source).read_text()
    assert old in text, old
    path = folder / source.split("/")[-1]
    path.write_text(text.replace(old, new, 1))
    return path


def designs_with(root, folder, params_path):
    designs = folder / "designs"
    designs.mkdir()
    shutil.copy(params_path, designs / "cmbias.params.toml")
    shutil.copy(root / "designs/cmbias.sch", designs)
    return designs


def refused_by(longem, command, root, tmp_path, target):
    """Run a command that reads the committed design against target; stdout and stderr."""
    if command == "views":
        designs = designs_with(root, tmp_path, root / PARAMS)
        build = tmp_path / "build"
        result = longem("views", "cmbias", "--designs", designs, "--build", build,
                        "--target", target)
        assert not build.exists()
        return result, f"{designs}/cmbias.params.toml"
    if command == "compensate":
        out = tmp_path / "out"
        result = longem("compensate", "cmbias", "--sized", SIZED, "--out", out, "--target", target)
        assert not out.exists()
        return result, SIZED
    result = longem(command, "cmbias", "--target", target, "--corner", "tt", "--temp", "27")
    assert not result.stdout
    return result, PARAMS


# THE COMMITTED RECORD
def test_committed_files_carry_the_committed_target(root):
    record = targets.record(targets.load(root / TARGET))
    assert record == params.Record(131.1, 4, DIGEST)
    assert params.load(root / PARAMS).record == record
    assert params.load(root / SIZED, compensated=False).record == record
    assert f"\n[target]\n{RECORD}\n[core]\n" in (root / PARAMS).read_text()


# DIGEST
def test_digest_ignores_comments_and_layout(root, tmp_path):
    text = (root / TARGET).read_text()
    changed = ("# A comment that was not there.\n" + text.replace("seed = 1", "seed   =   1  # moved")
               .replace("w = [1.0, 2.0, 4.0]", "w = [ 1.0,\n      2.0, 4.0 ]", 1))
    path = tmp_path / "cmbias.toml"
    path.write_text(changed)
    assert targets.digest(path) == targets.digest(root / TARGET)


@pytest.mark.parametrize("old, new", [
    ("seed = 1", "seed = 2"),
    ("pg = 37.1", "pg = 37.2"),
    ("units = [2, 4, 6]", "units = [2, 4]"),
    ("step = 0.05", "step = 0.1"),
])
def test_digest_follows_every_value(root, tmp_path, old, new):
    digest = targets.digest(edited(root, tmp_path, old, new))
    assert re.fullmatch(r"[0-9a-f]{16}", digest)
    assert digest != targets.digest(root / TARGET)


def test_digest_of_a_garbled_target_fails(tmp_path):
    path = tmp_path / "cmbias.toml"
    path.write_text("[target\ngm1_us = = 1\n")
    with pytest.raises(ParamError, match="not readable as TOML"):
        targets.digest(path)


# READING THE RECORD
@pytest.mark.parametrize("source", [PARAMS, SIZED])
def test_file_without_the_record_is_refused(root, tmp_path, source):
    path = edited(root, tmp_path, f"[target]\n{RECORD}\n", "", source)
    with pytest.raises(ParamError) as error:
        params.load(path, compensated=source == PARAMS)
    assert str(error.value) == f"{path}: {NOT_SIZED}"


@pytest.mark.parametrize("old, new, says", [
    ("k = 4\ndigest", "k = 4\nseed = 1\ndigest", "[target]: unknown key 'seed'"),
    (f'digest = "{DIGEST}"\n', "", "[target]: 'digest' is missing"),
    ("gm1_us = 131.1\n", "", "[target]: 'gm1_us' is missing"),
    ("k = 4\ndigest", "digest", "[target]: 'k' is missing"),
    ("gm1_us = 131.1", 'gm1_us = "131.1"', "[target]: 'gm1_us' must be a number"),
    ("gm1_us = 131.1", "gm1_us = -131.1", "[target]: 'gm1_us' must be positive"),
    ("k = 4\ndigest", "k = 0\ndigest", "[target]: 'k' must be a whole number of at least 1"),
    (f'"{DIGEST}"', f'"{DIGEST[:-1]}"', "'digest' must be 16 lower-case hex digits"),
    (f'"{DIGEST}"', f'"{DIGEST}a"', "'digest' must be 16 lower-case hex digits"),
    (f'"{DIGEST}"', f'"{DIGEST[:-1]}G"', "'digest' must be 16 lower-case hex digits"),
    (f'"{DIGEST}"', "431", "'digest' must be 16 lower-case hex digits, not 431"),
    (f"[target]\n{RECORD}", "target = 4\n", "[target] must be a table"),
])
def test_garbled_record_is_refused(root, tmp_path, old, new, says):
    path = edited(root, tmp_path, old, new, PARAMS)
    with pytest.raises(ParamError) as error:
        params.load(path)
    assert str(error.value).startswith(f"{path}: ")
    assert says in str(error.value)


def test_core_without_a_record_is_refused(root):
    core = params.load(root / PARAMS)
    bare = params.CoreParams(core.cell, core.kit, core.k, core.devices, core.resistors,
                             core.capacitors)
    with pytest.raises(ParamError, match=re.escape(f"somewhere: {NOT_SIZED}")):
        targets.check_record(bare, "somewhere", targets.load(root / TARGET))
    with pytest.raises(ParamError, match="carries no record of its target"):
        params.dumps(bare, ["header"])


def test_written_record_reads_back(root):
    core = params.load(root / SIZED, compensated=False)
    header = [line[2:] for line in (root / SIZED).read_text().splitlines()[:2]]
    assert params.dumps(core, header) == (root / SIZED).read_text()


# TARGET CHANGED AFTER SIZING
COMMANDS = ["views", "predict", "startup", "compensate"]


@pytest.mark.parametrize("command", COMMANDS)
@pytest.mark.parametrize("old, new, held, wanted", [
    ("gm1_us = 131.1", "gm1_us = 140.0", "gm1 = 131.1 uS and K = 4", "gm1 = 140 uS and K = 4"),
    ("k = 4 ", "k = 8 ", "gm1 = 131.1 uS and K = 4", "gm1 = 131.1 uS and K = 8"),
])
def test_changed_target_is_refused(root, longem, tmp_path, command, old, new, held, wanted):
    target = edited(root, tmp_path, old, new)
    result, source = refused_by(longem, command, root, tmp_path, target)
    assert result.returncode == 2, result.stdout + result.stderr
    assert result.stderr == (f"longem: {source}: sized for {held}, but {target} asks for "
                             f"{wanted}, so the core must be sized again with "
                             f"`longem size cmbias`\n")


@pytest.mark.parametrize("command", COMMANDS)
@pytest.mark.parametrize("old, new", [("seed = 1", "seed = 2"), ("pg = 37.1", "pg = 40.0")])
def test_digest_only_change_is_refused(root, longem, tmp_path, command, old, new):
    target = edited(root, tmp_path, old, new)
    result, source = refused_by(longem, command, root, tmp_path, target)
    assert result.returncode == 2, result.stdout + result.stderr
    assert result.stderr == (f"longem: {source}: sized for the target of digest "
                             f"{DIGEST}, but {target} has digest "
                             f"{targets.digest(target)}, so the core must be sized again with "
                             f"`longem size cmbias`\n")


def test_comment_change_is_accepted_by_views(root, longem, tmp_path):
    target = edited(root, tmp_path, "# PMOS ratio", "# PMOS mirror ratio")
    build = tmp_path / "build"
    result = longem("views", "cmbias", "--build", build, "--target", target)
    assert result.returncode == 0, result.stderr
    assert (build / "netlist/cmbias.spice").is_file()


def test_comment_change_is_accepted_by_predict(root, longem, tmp_path):
    target = edited(root, tmp_path, "# PMOS ratio", "# PMOS mirror ratio")
    result = longem("predict", "cmbias", "--target", target, "--corner", "tt", "--temp", "27")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "# no misses"


# FILES THAT `longem size` DID NOT WRITE
def test_views_refuses_parameters_without_the_record(root, longem, tmp_path):
    path = edited(root, tmp_path, f"[target]\n{RECORD}\n", "", PARAMS)
    designs = designs_with(root, tmp_path, path)
    build = tmp_path / "build"
    result = longem("views", "cmbias", "--designs", designs, "--build", build)
    assert result.returncode == 2, result.stderr
    assert result.stderr == f"longem: {designs}/cmbias.params.toml: {NOT_SIZED}\n"
    assert not build.exists()


@pytest.mark.parametrize("command", ["predict", "startup"])
def test_prediction_refuses_parameters_without_the_record(root, longem, tmp_path, command):
    path = edited(root, tmp_path, f"[target]\n{RECORD}\n", "", PARAMS)
    result = longem(command, "cmbias", "--params", path, "--corner", "tt", "--temp", "27")
    assert result.returncode == 2, result.stderr
    assert result.stderr == f"longem: {path}: {NOT_SIZED}\n"
    assert not result.stdout


def test_compensation_refuses_a_sized_file_without_the_record(root, longem, tmp_path):
    path = edited(root, tmp_path, f"[target]\n{RECORD}\n", "", SIZED)
    result = longem("compensate", "cmbias", "--sized", path, "--out", tmp_path / "out")
    assert result.returncode == 2, result.stderr
    assert result.stderr == f"longem: {path}: {NOT_SIZED}\n"
    assert not (tmp_path / "out").exists()


# FAULT
# k_one edits K in [core] only, so the record still matches and the views build.
def test_k_one_fault_applies_and_builds(root, longem, tmp_path):
    designs = designs_with(root, tmp_path, root / PARAMS)
    patch = (root / "tests/faults/k_one.patch").read_text()
    applied = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch"], input=patch,
                             cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert "fuzz" not in applied.stdout and "offset" not in applied.stdout, applied.stdout
    assert "[core]\nk = 1\n" in (designs / "cmbias.params.toml").read_text()

    build = tmp_path / "build"
    result = longem("views", "cmbias", "--designs", designs, "--build", build)
    assert result.returncode == 0, result.stderr
    netlist = (build / "netlist/cmbias.spice").read_text().splitlines()
    assert len([line for line in netlist if line.startswith("XM3[")]) == 1
