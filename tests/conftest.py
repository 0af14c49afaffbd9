import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from longem import kit, probe, spice, tables

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
OWN_SUBCKT = re.compile(r"^\.subckt cmbias .*?^\.ends\b.*?$", re.MULTILINE | re.DOTALL | re.IGNORECASE)


@pytest.fixture
def root():
    return ROOT


@pytest.fixture
def longem():
    def run(*args):
        return subprocess.run([sys.executable, "-m", "longem", *map(str, args)], cwd=ROOT,
                              capture_output=True, text=True)
    return run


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


def run_bench(root, bench, build, extra=(), corner="tt", temp=27, vdd=None, edits=()):
    """The netlisted bench as sign-off runs it on the schematic: the kit's models, the
    netlist of longem views in place of the deck's own cell, and the supply last.

    extra holds control lines put before .endc, and edits (old, new) pairs of text that
    must each occur exactly once in the deck. vdd defaults to the corner's supply.
    """
    text = netlist_bench(root, bench, build)
    body, count = OWN_SUBCKT.subn("", text)
    assert count == 1, f"the {bench} deck holds {count} copies of cmbias"
    body = "\n".join(line for line in body.splitlines()[1:] if line.strip().lower() != ".end")
    for old, new in edits:
        assert body.count(old) == 1, f"the {bench} deck holds {body.count(old)} of {old!r}"
        body = body.replace(old, new)
    for line in extra:
        body = body.replace("\n.endc", f"\n{line}\n.endc", 1)

    grid = tables.load_grid(root / "designs" / "tables.toml")
    point = grid.corner(corner)
    supply = point.vdd if vdd is None else vdd
    deck = "\n".join([f"* {bench} bench at {corner} and {temp} C", kit.header(grid.kit, point, temp),
                      f".include {build / 'netlist' / 'cmbias.spice'}", body,
                      f".param vdd={supply}", ".end", ""])
    output = spice.run(build / "benches" / "cmbias", deck, probe.SPICE_INIT)
    return {name: float(value) for name, value in FIGURE.findall(output)}


def planted(text, cz=None, drawn=None):
    """The cmbias netlist with cz held by a source and cut from RZ, or a current drawn from IOUT."""
    lines = []
    if cz is not None:
        text = re.sub(r"^(XRZ\[0\]) cz ", r"\1 cz_free ", text, count=1, flags=re.M)
        lines.append(f"vplant cz VSS {cz}")
    if drawn is not None:
        lines.append(f"iplant IOUT VSS dc {drawn:.6g}")
    return re.sub(r"^\.ends\b", "\n".join(lines) + "\n.ends", text, count=1, flags=re.M)
