"""Write the [target] record of each test case's parameter and sized files, from the repository root."""

import re
import sys
import tomllib
from pathlib import Path

from longem import params, target as targets

CASES = Path("tests/cases")
COMMITTED = Path("designs/cmbias.toml")
NAMES = ("cmbias.params.toml", "cmbias.sized.toml")
RECORD = re.compile(r"^\[target\]\n(?:[^\[\n].*\n)*\n", re.M)


def recorded(text, record):
    """text with its [target] table replaced, or placed ahead of [core]."""
    text = RECORD.sub("", text)
    lines = params.record_lines(record)[1:] + [""]
    core = re.search(r"^\[core\]", text, re.M)
    if not core:
        raise SystemExit("no [core] table to place the record ahead of")
    return text[:core.start()] + "\n".join(lines) + "\n" + text[core.start():]


def main():
    written = []
    for folder in sorted(path for path in CASES.iterdir() if path.is_dir()):
        # A case with a target file of its own is recorded against it. The record
        # keeps the target's K where [core] sets another to be refused or to build
        # a fault, as the k_one fault does.
        own = folder / "cmbias.toml"
        record = targets.record(targets.load(own if own.is_file() else COMMITTED))
        for name in NAMES:
            path = folder / name
            if not path.is_file():
                continue
            text = path.read_text()
            try:
                tomllib.loads(text)
            except tomllib.TOMLDecodeError:
                continue            # the garbled cases stay as they are
            new = recorded(text, record)
            if new != text:
                path.write_text(new)
                written.append(path)
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
