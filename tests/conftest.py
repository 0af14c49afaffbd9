import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def root():
    return ROOT


@pytest.fixture
def longem():
    def run(*args):
        return subprocess.run([sys.executable, "-m", "longem", *map(str, args)], cwd=ROOT,
                              capture_output=True, text=True)
    return run


def planted(text, cz=None, drawn=None):
    """The cmbias netlist with cz held by a source and cut from RZ, or a current drawn from IOUT."""
    lines = []
    if cz is not None:
        text = re.sub(r"^(XRZ\[0\]) cz ", r"\1 cz_free ", text, count=1, flags=re.M)
        lines.append(f"vplant cz VSS {cz}")
    if drawn is not None:
        lines.append(f"iplant IOUT VSS dc {drawn:.6g}")
    return re.sub(r"^\.ends\b", "\n".join(lines) + "\n.ends", text, count=1, flags=re.M)
