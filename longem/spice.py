import os
import re
import subprocess
from pathlib import Path

from .params import ParamError

DECK = "deck.sp"
LOG = "ngspice.log"

# ngspice reports a failed control command (an alter of a device that does not
# exist, a vector it cannot find) on its output and still exits 0. It also drops
# an element line that has lost a node with no more than a warning, and runs the
# circuit without it.
ERROR = re.compile(r"^[ \t]*error\b.*|^.*is not a valid .* line, ignored.*",
                   re.IGNORECASE | re.MULTILINE)


class SpiceError(ParamError):
    pass


def run(folder, deck, init=()):
    """Run deck in folder with one thread and return what ngspice printed.

    init holds .spiceinit lines for the run. A non-zero exit or an error line
    in the output raises SpiceError.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / DECK).write_text(deck)
    if init:
        (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    for stale in folder.glob("*.raw"):
        stale.unlink()
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", DECK], cwd=folder, capture_output=True, text=True,
                            env=environment)
    output = result.stdout + result.stderr
    (folder / LOG).write_text(output)
    error = ERROR.search(output)
    if result.returncode != 0:
        raise SpiceError(f"ngspice failed in {folder} (exit {result.returncode}): "
                         f"{error[0].strip() if error else f'see {LOG}'}")
    if error:
        raise SpiceError(f"ngspice reported an error in {folder}: {error[0].strip()}")
    return output
