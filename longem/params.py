import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

KITS = ("sky130A",)
PREFIX = "sky130_fd_pr__"

# KIT LIMITS
# Smallest drawable widths in um, from the kit's device generators. A width below
# them has no model bin in ngspice, so it is refused here rather than at run time.
MOS_RULES = {
    "nfet_01v8_lvt": {"wmin": 0.42},
    "pfet_01v8_lvt": {"wmin": 0.42},
}
# The kit draws an nfet down to 0.15 um, but the device tables and the search
# start at 0.35 um, so a shorter transistor could be drawn and never predicted.
LEAST_LENGTH = 0.35
RES_WIDTHS = {"res_xhigh_po": (0.35, 0.69, 1.41, 2.85, 5.73)}
RES_LMIN = 0.5
MIM_RULES = {"cap_mim_m3_1": {"min": 2.0, "max": 30.0}}

# DEVICES OF THE CORE
CORE_DEVICES = ("m1", "m2", "m4", "mout", "ota_in", "ota_load", "ota_tail",
                "su_sense", "su_load", "su_pull")
CORE_RESISTORS = ("rs", "rz")
CORE_CAPACITORS = ("cc",)
COMPENSATION = {"resistor": ("rz",), "capacitor": ("cc",)}
KEYS = {"device": ("model", "w", "l", "units"),
        "resistor": ("model", "w", "l", "segments"),
        "capacitor": ("model", "w", "l", "units")}
RECORD_KEYS = ("gm1_us", "k", "digest")
DIGEST = re.compile(r"[0-9a-f]{16}")
FILE_KEYS = {"cell", "kit", "target", "core", *KEYS}


class ParamError(ValueError):
    pass


def resistor_cell(model, w):
    """The kit's fixed-width resistor cell, such as res_xhigh_po_0p69."""
    return f"{model}_{w:.2f}".replace(".", "p")


@dataclass(frozen=True)
class Mos:
    model: str
    w: float
    l: float
    units: int

    @property
    def subckt(self):
        return PREFIX + self.model


@dataclass(frozen=True)
class Resistor:
    model: str
    w: float
    l: float
    segments: int

    @property
    def subckt(self):
        return PREFIX + resistor_cell(self.model, self.w)


@dataclass(frozen=True)
class Mim:
    model: str
    w: float
    l: float
    units: int

    @property
    def subckt(self):
        return PREFIX + self.model


@dataclass(frozen=True)
class Record:
    gm1_us: float          # the target's gm1 at typical and 27 C
    k: int
    digest: str            # of the target file's values, from target.digest


@dataclass(frozen=True)
class CoreParams:
    cell: str
    kit: str
    k: int
    devices: dict
    resistors: dict
    capacitors: dict
    record: Record = None  # the target that `longem size` sized the core for

    @property
    def m3(self):
        unit = self.devices["m4"]
        return Mos(unit.model, unit.w, unit.l, self.k * unit.units)


def _number(table, key, where):
    if key not in table:
        raise ParamError(f"{where}: '{key}' is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParamError(f"{where}: '{key}' must be a number, not {value!r}")
    return float(value)


def _count(table, key, where):
    if key not in table:
        raise ParamError(f"{where}: '{key}' is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ParamError(f"{where}: '{key}' must be a whole number of at least 1, not {value!r}")
    return value


def _section(data, group, name):
    table = data.get(group, {}).get(name)
    if not isinstance(table, dict):
        raise ParamError(f"[{group}.{name}] is missing")
    unknown = sorted(set(table) - set(KEYS[group]))
    if unknown:
        raise ParamError(f"[{group}.{name}]: unknown key '{unknown[0]}' "
                         f"(have {', '.join(KEYS[group])})")
    model = table.get("model")
    if not isinstance(model, str):
        raise ParamError(f"[{group}.{name}]: 'model' is missing")
    return table, model, f"[{group}.{name}]"


def mos(data, name):
    table, model, where = _section(data, "device", name)
    if model not in MOS_RULES:
        raise ParamError(f"{where}: {model} is not a transistor this tool draws "
                         f"({', '.join(MOS_RULES)})")
    w = _number(table, "w", where)
    l = _number(table, "l", where)
    rule = MOS_RULES[model]
    if w < rule["wmin"] - 1e-9:
        raise ParamError(f"{where}: w = {w} um is below the kit's {rule['wmin']} um for {model}")
    if l < LEAST_LENGTH - 1e-9:
        raise ParamError(f"{where}: l = {l} um is below {LEAST_LENGTH} um, the shortest length "
                         f"of the device tables")
    return Mos(model, w, l, _count(table, "units", where))


def resistor(data, name):
    table, model, where = _section(data, "resistor", name)
    if model not in RES_WIDTHS:
        raise ParamError(f"{where}: {model} is not a resistor this tool draws")
    w = _number(table, "w", where)
    if not any(abs(w - allowed) < 1e-9 for allowed in RES_WIDTHS[model]):
        raise ParamError(f"{where}: w = {w} um is not one of the kit's widths for {model} "
                         f"{RES_WIDTHS[model]}")
    l = _number(table, "l", where)
    if l < RES_LMIN - 1e-9:
        raise ParamError(f"{where}: l = {l} um is below the kit's {RES_LMIN} um")
    return Resistor(model, w, l, _count(table, "segments", where))


def capacitor(data, name):
    table, model, where = _section(data, "capacitor", name)
    if model not in MIM_RULES:
        raise ParamError(f"{where}: {model} is not a capacitor this tool draws")
    rule = MIM_RULES[model]
    sides = {}
    for key in ("w", "l"):
        value = _number(table, key, where)
        if not rule["min"] - 1e-9 <= value <= rule["max"] + 1e-9:
            raise ParamError(f"{where}: {key} = {value} um is outside the kit's "
                             f"{rule['min']} to {rule['max']} um")
        sides[key] = value
    return Mim(model, sides["w"], sides["l"], _count(table, "units", where))


def check_pair(devices):
    """Refuse M1 and M2 counts that the common-centroid rows cannot place."""
    first, second = devices["m1"].units, devices["m2"].units
    if first != second or first % 2:
        raise ParamError(f"[device.m1] and [device.m2]: 'units' = {first} and {second}, but the "
                         f"pair's common-centroid rows need one even count for both")


def check_ratio(k, where):
    """Refuse K = 1, at which M3 and M4 run at one current density and no current flows."""
    if k == 1 and not isinstance(k, bool):
        raise ParamError(f"{where}: 'k' must be a whole number of at least 2, not 1, as K = 1 "
                         f"leaves the beta multiplier only its zero-current state")


def check_keys(table, keys, where):
    """Refuse a table with a key outside keys, naming it and the keys it may have."""
    unknown = sorted(set(table) - set(keys))
    if unknown:
        raise ParamError(f"{where}: unknown key '{unknown[0]}' (have {', '.join(keys)})")


def read_record(data, path):
    """The [target] table that `longem size` writes, refused when missing or garbled."""
    table = data.get("target")
    if table is None:
        raise ParamError(f"{path}: [target] is missing, so the file was not written by "
                         f"`longem size`")
    where = f"{path}: [target]"
    if not isinstance(table, dict):
        raise ParamError(f"{where} must be a table")
    check_keys(table, RECORD_KEYS, where)
    gm1 = _number(table, "gm1_us", where)
    if gm1 <= 0:
        raise ParamError(f"{where}: 'gm1_us' must be positive, not {gm1!r}")
    k = _count(table, "k", where)
    if "digest" not in table:
        raise ParamError(f"{where}: 'digest' is missing")
    digest = table["digest"]
    if not isinstance(digest, str) or not DIGEST.fullmatch(digest):
        raise ParamError(f"{where}: 'digest' must be 16 lower-case hex digits, not {digest!r}")
    return Record(gm1, k, digest)


def read_toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise ParamError(f"{path}: no such {what}")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ParamError(f"{path}: not readable as TOML ({error})") from None


def load(path, compensated=True, cell=None):
    """The core of a parameter file, or of a sized file without CC and RZ.

    With cell given, a file that names another cell is refused.
    """
    path = Path(path)
    data = read_toml(path, "parameter file")

    unknown = sorted(set(data) - FILE_KEYS)
    if unknown:
        raise ParamError(f"{path}: unknown key or table '{unknown[0]}'")
    kit = data.get("kit")
    if kit not in KITS:
        raise ParamError(f"{path}: kit {kit!r} is not on this machine (have {', '.join(KITS)})")
    named = data.get("cell")
    if not isinstance(named, str) or not named.isidentifier():
        raise ParamError(f"{path}: 'cell' must name the cell")
    if cell is not None and named != cell:
        raise ParamError(f"{path}: 'cell' = {named!r}, not {cell!r}")
    core = data.get("core", {})
    if not isinstance(core, dict):
        raise ParamError(f"{path}: [core] must be a table")
    unknown = sorted(set(core) - {"k"})
    if unknown:
        raise ParamError(f"{path}: [core]: unknown key '{unknown[0]}'")
    k = _count(core, "k", f"{path}: [core]")
    record = read_record(data, path)

    names = {"device": CORE_DEVICES, "resistor": CORE_RESISTORS, "capacitor": CORE_CAPACITORS}
    if not compensated:
        for group, compensation in COMPENSATION.items():
            for name in compensation:
                if name in data.get(group, {}):
                    raise ParamError(f"{path}: [{group}.{name}] belongs in the compensated "
                                     f"parameters, not the sized ones")
            names[group] = tuple(name for name in names[group] if name not in compensation)
    for group, allowed in names.items():
        tables = data.get(group, {})
        if not isinstance(tables, dict):
            raise ParamError(f"{path}: [{group}] must hold one table for each {group}")
        unknown = sorted(set(tables) - set(allowed))
        if unknown:
            note = ", as M3 is K units of M4" if (group, unknown[0]) == ("device", "m3") else ""
            raise ParamError(f"{path}: [{group}.{unknown[0]}] is not a {group} of {named}{note} "
                             f"(have {', '.join(allowed)})")

    try:
        devices = {name: mos(data, name) for name in names["device"]}
        check_pair(devices)
        return CoreParams(
            cell=named,
            kit=kit,
            k=k,
            devices=devices,
            resistors={name: resistor(data, name) for name in names["resistor"]},
            capacitors={name: capacitor(data, name) for name in names["capacitor"]},
            record=record,
        )
    except ParamError as error:
        raise ParamError(f"{path}: {error}") from None


# WRITING
GROUPS = {"m1": "BETA MULTIPLIER", "ota_in": "OTA", "su_sense": "START-UP", "rs": "PASSIVES"}


def number_text(value):
    return f"{value:.6g}" if value != int(value) else f"{value:.1f}"


def section_lines(group, name, model, sizes, count):
    """One table of a parameter file: its model, its sizes in um and a count."""
    return ["", f"[{group}.{name}]", f'model = "{model}"',
            *(f"{key} = {number_text(value)}" for key, value in sizes), *count]


def record_lines(record):
    return ["", "[target]", f"gm1_us = {record.gm1_us!r}", f"k = {record.k}",
            f'digest = "{record.digest}"']


def dumps(core, header):
    """A parameter file of the core, with header as its first lines, the same bytes for the same core."""
    if core.record is None:
        raise ParamError("the core carries no record of its target")
    lines = [*(f"# {line}" for line in header), "", f'cell = "{core.cell}"', f'kit = "{core.kit}"',
             *record_lines(core.record), "", "[core]", f"k = {core.k}"]
    tables = ([("device", name, part, [f"units = {part.units}"])
               for name, part in core.devices.items()]
              + [("resistor", name, part, [f"segments = {part.segments}"])
                 for name, part in core.resistors.items()]
              + [("capacitor", name, part, [f"units = {part.units}"])
                 for name, part in core.capacitors.items()])
    for group, name, part, count in tables:
        if name in GROUPS:
            lines += ["", f"# {GROUPS[name]}"]
        lines += section_lines(group, name, part.model, (("w", part.w), ("l", part.l)), count)
    return "\n".join(lines) + "\n"
