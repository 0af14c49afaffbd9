import argparse
import re

import pytest

from longem import cli, tables

from conftest import ROOT

GRID = "designs/tables.toml"


def section(text, heading):
    """The body of a markdown section, up to the next heading of the same level or above."""
    level = heading.split()[0]
    lines = text.splitlines()
    start = lines.index(heading) + 1
    end = next((number for number in range(start, len(lines))
                if re.match(rf"#{{1,{len(level)}}} ", lines[number])), len(lines))
    return "\n".join(lines[start:end])


def title(path):
    """The first heading of a note, markdown or reStructuredText."""
    lines = path.read_text().splitlines()
    for number, line in enumerate(lines):
        if line.startswith("# "):
            return line[2:].strip()
        if line.strip() and number + 1 < len(lines) and re.fullmatch(r"=+", lines[number + 1]):
            return line.strip()
    raise AssertionError(f"{path.name} has no title")


# README
def test_readme_folders_exist():
    rows = [line for line in section((ROOT / "README.md").read_text(), "## Repository")
            .splitlines() if line.startswith("| `")]
    assert rows
    for row in rows:
        folder, contents = row.strip("|").split("|", 1)
        for path in re.findall(r"`([^`]+)`", folder):
            assert (ROOT / path).exists(), f"README lists {path}, which does not exist"
        for name in re.findall(r"`([^`]+/)`", contents):
            path = re.findall(r"`([^`]+)`", folder)[0] + name
            assert (ROOT / path).is_dir(), f"README lists {path}, which does not exist"


def test_readme_names_notes_by_title():
    titles = {title(path) for path in (ROOT / "doc").iterdir() if path.suffix in (".md", ".rst")}
    # Literals go in backticks, so double quotes in the README mark note titles.
    cited = set(re.findall(r'"([^"]+)"', (ROOT / "README.md").read_text()))
    assert cited - titles == set(), "README quotes names that are not the notes' titles"
    assert titles - cited == set(), "README does not name every note by its title"


def test_readme_says_what_open_means():
    setting_up = section((ROOT / "README.md").read_text(), "## Setting up")
    paragraph = next(block for block in setting_up.split("\n\n") if "`SIGNOFF OPEN`" in block)
    assert "exits with 0 on `SIGNOFF OPEN`" in paragraph
    assert "`make`" in paragraph and "pending list" in paragraph


# HELP TEXTS
@pytest.fixture
def commands(monkeypatch):
    found = {}

    def capture(parser, args=None, namespace=None):
        found["parser"] = parser
        raise SystemExit(0)

    monkeypatch.setattr(argparse.ArgumentParser, "parse_args", capture)
    with pytest.raises(SystemExit):
        cli.main([])
    actions = found["parser"]._actions
    return next(action for action in actions
                if isinstance(action, argparse._SubParsersAction)).choices


def test_every_option_has_help(commands):
    missing = [f"{name} {action.dest}" for name, parser in commands.items()
               for action in parser._actions
               if not isinstance(action, argparse._HelpAction)
               and (not action.help or action.help == argparse.SUPPRESS
                    or len(action.help.split()) < 2)]
    assert missing == []


def listed(text):
    assert text, "no help text"
    return set(re.findall(r"-?\w[\w.]*", text))


def test_help_lists_corners_and_temperatures(commands):
    grid = tables.load_grid(ROOT / GRID)
    corners = {corner.name for corner in grid.corners}
    temps = {f"{temp:g}" for temp in grid.temps}
    for name in ("lookup", "predict", "startup"):
        options = {action.dest: action.help for action in commands[name]._actions}
        assert corners <= listed(options["corner"]), f"{name} --corner"
        assert temps <= listed(options["temp"]), f"{name} --temp"


def test_lookup_help_lists_devices_and_widths(commands):
    grid = tables.load_grid(ROOT / GRID)
    options = {action.dest: action.help for action in commands["lookup"]._actions}
    devices = set(grid.mos["devices"] + grid.resistor["devices"] + grid.capacitor["devices"])
    assert devices <= listed(options["device"])
    widths = {f"{width:g}" for width in grid.mos["w"] + grid.resistor["w"]}
    assert widths <= listed(options["w"])


# NOTES
def test_startup_names_in_model_note(longem):
    result = longem("startup", "cmbias", "--corner", "tt", "--temp", "27")
    assert result.returncode == 0, result.stderr
    printed = set(re.findall(r"^(?:# least )?(\w+) = ", result.stdout, re.MULTILINE))
    assert "vth1_v" in printed and "sensed_off_margin_v" in printed
    note = section((ROOT / "doc/model.md").read_text(), "## Start-up conditions")
    explained = set(re.findall(r"^\| `(\w+)` \|", note, re.MULTILINE))
    assert printed - explained == set()


def test_tables_note_gives_the_widths():
    grid = tables.load_grid(ROOT / GRID)
    note = section((ROOT / "doc/tables.md").read_text(), "## Transistors")
    row = re.search(r"^\| W \| (.+) \|$", note, re.MULTILINE)
    assert row, "the note has no W row"
    assert [float(value) for value in re.findall(r"[\d.]+", row[1])] == grid.mos["w"]
    words = {2: "two", 3: "three", 4: "four", 5: "five", 6: "six"}
    counted = re.findall(r"\b(two|three|four|five|six) widths\b|\bone of the (two|three|four|"
                         r"five|six)\b", note)
    assert counted
    for pair in counted:
        assert words[len(grid.mos["w"])] in pair, note
