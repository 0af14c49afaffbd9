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
from .probe import ProbeError, read_statements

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


# RESISTOR END CAPACITANCES
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}=]+)")


class _Scope:
    """Parameters of a subcircuit over those of its parent, each evaluated when first read."""

    def __init__(self, texts, outer, where, values=()):
        self.texts = texts
        self.outer = outer
        self.where = where
        self.values = dict(values)
        self.open = set()

    def __contains__(self, name):
        return name in self.values or name in self.texts or name in self.outer

    def __getitem__(self, name):
        if name in self.values:
            return self.values[name]
        if name not in self.texts:
            return self.outer[name]
        if name in self.open:
            raise ParamError(f"{self.where}: {name} is defined through itself")
        self.open.add(name)
        try:
            value = _evaluate(self.texts[name], self, self.where)
        finally:
            self.open.discard(name)
        self.values[name] = value
        return value


def _statement(text, where):
    """Positional words and the name = value pairs that follow them, names in lower case."""
    first = re.search(r"\w+\s*=", text)
    head, tail = (text[:first.start()], text[first.start():]) if first else (text, "")
    if ASSIGNMENT.sub("", tail).strip():
        raise ParamError(f"{where}: cannot read {text!r}")
    return head.split(), {name.lower(): value for name, value in ASSIGNMENT.findall(tail)}


def _subckt(path, name):
    """Ports, parameter defaults, .param texts and other statements of a subcircuit."""
    text = path.read_text(errors="replace").lower()
    found = re.search(rf"^\.subckt\s+{re.escape(name.lower())}\s.*?^\.ends", text,
                      re.MULTILINE | re.DOTALL)
    if not found:
        raise ParamError(f"{path}: no subcircuit {name}")

    where = f"{path}: {name}"
    # ngspice ends a line at a semicolon, and the kit puts notes there
    lines = [line.split(";")[0] for line in found[0].splitlines()[:-1]]
    try:
        statements = [" ".join(statement.tokens) for statement in read_statements(lines)]
    except ProbeError as error:
        raise ParamError(f"{where}: {error}") from None
    words, defaults = _statement(statements[0], where)
    texts, body = {}, []
    for statement in statements[1:]:
        if statement.startswith(".param"):
            texts.update(_statement(statement, where)[1])
        else:
            body.append(statement)
    return words[2:], defaults, texts, body


def _corner_scope(kit, corner):
    """The deck's parameters at a corner, from the header's switches and the kit's files."""
    base = root(kit) / "continuous"
    if corner.process not in PROCESSES or corner.cap not in PARAMETER_CORNERS:
        raise ParamError(f"corner {corner.name} has process {corner.process!r} and "
                         f"cap {corner.cap!r}")
    texts = {}
    for path in (base / f"parameters_fet_{corner.process}.spice",
                 base / f"parameters_cap_{PARAMETER_CORNERS[corner.cap]}.spice"):
        if not path.is_file():
            raise ParamError(f"kit {kit!r} lacks {path}")
        # A parameter's Monte Carlo term follows its braces, and MC_PR_SWITCH is 0.
        texts.update((name.lower(), value)
                     for name, value in PARAMETER.findall(path.read_text(errors="replace")))
    switches = {name.lower(): value for name, value in HEADER_PARAMETERS.items()}
    return _Scope(texts, switches, f"kit {kit!r} at {corner.describe()}")


@functools.cache
def resistor_end_capacitance(kit, model, corner, w, l):
    """Capacitance (F) to the substrate at the r0 and r1 ends of one segment, w x l um.

    The kit places a poly-to-substrate capacitor at each end of its resistor
    subcircuit. Each is read from its instance line, the resistor's .param
    block, the capacitor's own subcircuit and the corner's parameter files.
    """
    base = root(kit) / "continuous"
    models = base / "models_resistors.spice"
    capacitors = base / "models_capacitors.spice"
    for path in (models, capacitors):
        if not path.is_file():
            raise ParamError(f"kit {kit!r} lacks {path}")
    ports, defaults, texts, body = _subckt(models, PREFIX + model)
    where = f"{models}: {PREFIX}{model}"
    if len(ports) < 3 or not {"w", "l"} <= defaults.keys():
        raise ParamError(f"{where} has no ends and substrate, or takes no w and l")
    for name in ("w", "l"):
        defaults.pop(name)
    deck = _corner_scope(kit, corner)
    resistor = _Scope({**defaults, **texts}, deck, where, {"w": float(w), "l": float(l)})
    cells = {name.lower() for name in SUBCKT.findall(capacitors.read_text(errors="replace"))}

    ends = dict.fromkeys(ports[:2], 0.0)
    for statement in body:
        if not statement.startswith("x"):
            continue
        words, given = _statement(statement, where)
        nodes, cell = words[1:-1], words[-1]
        if cell not in cells or len(nodes) != 2 or nodes[0] not in ends or nodes[1] != ports[2]:
            continue
        if not {"w", "l", "m"} <= given.keys():
            raise ParamError(f"{where}: {words[0]} gives no w, l or m")

        # Instance values are evaluated in the resistor, and m scales the cell.
        multiplier = _evaluate(given.pop("m"), resistor, where)
        inner_ports, inner_defaults, inner_texts, inner_body = _subckt(capacitors, cell)
        cap_where = f"{capacitors}: {cell}"
        values = {name: _evaluate(value, resistor, where) for name, value in given.items()}
        scope = _Scope({**inner_defaults, **inner_texts}, deck, cap_where, values)
        total = 0.0
        for element in inner_body:
            if not element.startswith("c"):
                continue
            words, given = _statement(element, cap_where)
            if len(words) == 4 and not given:
                value = words[3]
            elif len(words) == 3 and given.keys() == {"c"}:
                value = given["c"]
            else:
                raise ParamError(f"{cap_where}: cannot read {element!r}")
            if set(words[1:3]) == set(inner_ports[:2]):
                total += _evaluate(value, scope, cap_where)
        if not total > 0:
            raise ParamError(f"{cap_where} holds no capacitor between its ports")
        ends[nodes[0]] += multiplier * total

    missing = [end for end, value in ends.items() if not value > 0]
    if missing:
        raise ParamError(f"{where} places no capacitance from {' or '.join(missing)} "
                         f"to {ports[2]}")
    return tuple(ends.values())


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
