import ast
import functools
import hashlib
import operator
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .params import KITS, PREFIX, ParamError, read_toml

# The kit's resistor and capacitor corners have two spellings, one for the
# continuous parameter files and one for the legacy rescap files.
PARAMETER_CORNERS = {None: "nom", "high": "high", "low": "low"}
RESCAP_CORNERS = {None: "typical", "high": "high", "low": "low"}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
MODEL_FILES = ("models_global", "models_fet", "models_bjt", "models_diodes",
               "models_resistors", "models_capacitors")
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)", re.IGNORECASE | re.MULTILINE)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    res: str | None
    cap: str | None
    vdd: float | None = None    # V, the corner's supply

    def describe(self):
        return (f"{self.process}, res {self.res or 'nominal'}, "
                f"cap {self.cap or 'nominal'}")


def root(kit):
    if kit not in KITS:
        raise ParamError(f"kit {kit!r} is not on this machine (have {', '.join(KITS)})")
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kit / "libs.tech" / "combined"
    if not path.is_dir():
        raise ParamError(f"kit {kit!r} has no ngspice models at {path}")
    return path


def header_files(kit, corner):
    base = root(kit)
    resistance = PARAMETER_CORNERS[corner.res]
    capacitance = PARAMETER_CORNERS[corner.cap]
    rescap = f"res_{RESCAP_CORNERS[corner.res]}__cap_{RESCAP_CORNERS[corner.cap]}"
    files = [
        base / "continuous" / f"parameters_fet_{corner.process}.spice",
        base / "continuous" / f"parameters_res_{resistance}.spice",
        base / "continuous" / f"parameters_cap_{capacitance}.spice",
        *(base / "continuous" / f"{name}.spice" for name in MODEL_FILES),
        base / "corners" / f"{corner.process}.spice",
        base / "corners" / corner.process / "specialized_cells.spice",
        base / "rescap" / f"{rescap}.spice",
        base / "rescap" / f"{rescap}__lin.spice",
    ]
    for path in files:
        if not path.is_file():
            raise ParamError(f"kit {kit!r} lacks {path}")
    return files


def header(kit, corner, temp):
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        *(f".include {path}" for path in header_files(kit, corner)),
        f".temp {temp}",
    ]
    return "\n".join(lines) + "\n"


def _included(path, seen):
    """path and every file it includes, depth first, each once."""
    if path in seen:
        return
    seen.add(path)
    yield path
    for match in INCLUDE.finditer(path.read_text(errors="replace")):
        child = (path.parent / match[1]).resolve()
        if not child.is_file():
            raise ParamError(f"{path} includes {match[1]}, which is missing")
        yield from _included(child, seen)


@functools.cache
def ngspice_version():
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    version = re.search(r"ngspice-\S+", result.stdout)
    if result.returncode != 0 or not version:
        raise ParamError("ngspice -v gave no version")
    return version[0]


@functools.cache
def models_digest(kit, corner):
    """Digest of the ngspice version and every model file a deck of the corner reads."""
    digest = hashlib.sha256(ngspice_version().encode())
    seen = set()
    for top in header_files(kit, corner):
        for path in _included(top.resolve(), seen):
            digest.update(str(path).encode())
            digest.update(path.read_bytes())
    return digest.hexdigest()


_subckts = {}


def devices(kit):
    if kit not in _subckts:
        base = root(kit)
        names = set()
        for path in [*(base / "continuous").glob("models_*.spice"),
                     base / "rescap" / "sky130_fd_pr__model__res.model.spice"]:
            names.update(SUBCKT.findall(path.read_text(errors="replace")))
        _subckts[kit] = {name[len(PREFIX):] for name in names if name.startswith(PREFIX)}
    return _subckts[kit]


def check_device(kit, device):
    if device not in devices(kit):
        raise ParamError(f"kit {kit!r} has no device {device!r}")


# RESISTOR TEMPERATURE COEFFICIENTS
# The deck's own values of the switches that header() sets.
HEADER_PARAMETERS = {"corner_factor": 1.0, "process_mc_factor": 1.0, "MC_PR_SWITCH": 0.0,
                     "MC_MM_SWITCH": 0.0, "mismatch_factor": 1.0}
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.USub: operator.neg, ast.UAdd: operator.pos}
PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=\s*\{([^}]*)\}", re.IGNORECASE | re.MULTILINE)
TEMPCO_MODEL = re.compile(r"^\.model\s+(\w+)\s+r\s+tc1\s*=\s*(\{[^}]*\}|\S+)\s+"
                          r"tc2\s*=\s*(\{[^}]*\}|\S+)\s+tnom\s*=\s*(\S+)",
                          re.IGNORECASE | re.MULTILINE)


def _evaluate(text, names, where):
    """A number from the arithmetic of a model file, with the given parameters."""
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in names:
            return names[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise ParamError(f"{where}: cannot evaluate {text!r}")

    try:
        return walk(ast.parse(text.strip().strip("{}"), mode="eval"))
    except SyntaxError:
        raise ParamError(f"{where}: cannot evaluate {text!r}") from None


@functools.cache
def resistor_tempco(kit, model, res):
    """tc1 (1/K), tc2 (1/K^2) and tnom (C) of a resistor's body and heads at a resistor corner.

    They are read from the subcircuit of the model in the kit's continuous
    resistor models, with the sheet resistance of the corner's parameter file.
    """
    base = root(kit) / "continuous"
    models = base / "models_resistors.spice"
    text = models.read_text(errors="replace")
    found = re.search(rf"^\.subckt\s+{PREFIX}{model}\s.*?^\.ends", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not found:
        raise ParamError(f"{models}: no subcircuit {PREFIX}{model}")

    parameters = base / f"parameters_res_{PARAMETER_CORNERS[res]}.spice"
    if not parameters.is_file():
        raise ParamError(f"kit {kit!r} lacks {parameters}")
    # A parameter's Monte Carlo term follows its braces, and MC_PR_SWITCH is 0.
    names = dict(HEADER_PARAMETERS)
    for name, value in PARAMETER.findall(parameters.read_text(errors="replace")):
        try:
            names[name] = _evaluate(value, HEADER_PARAMETERS, parameters)
        except ParamError:
            continue

    coefficients = {}
    for name, tc1, tc2, tnom in TEMPCO_MODEL.findall(found[0]):
        coefficients[name.lower()] = tuple(_evaluate(value, names, models)
                                           for value in (tc1, tc2, tnom))
    for part in ("resbody", "reshead"):
        if part not in coefficients:
            raise ParamError(f"{models}: {PREFIX}{model} has no model {part} with tc1, tc2 and tnom")
    return coefficients["resbody"], coefficients["reshead"]


def resistor_factors(kit, model, res, temp):
    """Resistance at temp over resistance at tnom, of the body and of the heads."""
    factors = []
    for tc1, tc2, tnom in resistor_tempco(kit, model, res):
        rise = temp - tnom
        factors.append(1.0 + tc1 * rise + tc2 * rise**2)
    return tuple(factors)


# CORNERS OF THE SPECIFICATION
def corners(limits):
    """Corners and temperatures of a limits file, in its own order."""
    data = read_toml(limits, "limits file")

    found = []
    temps = set()
    for entry in data.get("corner", []):
        name = entry.get("name")
        process = entry.get("process")
        if not isinstance(name, str) or process not in PROCESSES:
            raise ParamError(f"{limits}: corner {name!r} has no process of {PROCESSES}")
        res, cap = entry.get("res"), entry.get("cap")
        if res not in PARAMETER_CORNERS or cap not in PARAMETER_CORNERS:
            raise ParamError(f"{limits}: corner {name} has res {res!r} and cap {cap!r}")
        vdd = entry.get("vdd")
        if vdd is not None and (isinstance(vdd, bool) or not isinstance(vdd, (int, float))
                                or not vdd > 0):
            raise ParamError(f"{limits}: corner {name} has vdd {vdd!r}")
        found.append(Corner(name, process, res, cap, None if vdd is None else float(vdd)))
        if "temp" in entry:
            temps.add(entry["temp"])
    for row in data.get("spec", []):
        temps.update(row.get("at", {}).get("temp", []))
    if not found:
        raise ParamError(f"{limits}: no corners")
    if not all(isinstance(temp, (int, float)) and not isinstance(temp, bool) for temp in temps):
        raise ParamError(f"{limits}: a temperature is not a number")
    return found, sorted(temps)
