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
