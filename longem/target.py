import dataclasses
import hashlib
import json
import math
from dataclasses import dataclass
from pathlib import Path

from .params import KITS, LEAST_LENGTH, MOS_RULES, RES_WIDTHS, ParamError, check_keys, check_ratio
from .params import Record, read_toml

GROUPS = {                 # unit grid of each device group, and its transistor model
    "pair": "nfet_01v8_lvt",
    "mirror": "pfet_01v8_lvt",
    "ota_in": "nfet_01v8_lvt",
    "ota_load": "pfet_01v8_lvt",
    "ota_tail": "nfet_01v8_lvt",
    "su_sense": "nfet_01v8_lvt",
    "su_load": "pfet_01v8_lvt",
    "su_pull": "nfet_01v8_lvt",
}
WIRED_NETS = ("pg", "d2", "da")
FILE_KEYS = ("cell", "kit", "target", "search", "grid", "wiring")


@dataclass(frozen=True)
class Choices:
    model: str
    w: tuple
    l: tuple
    units: tuple


@dataclass(frozen=True)
class RsChoices:
    model: str
    w: float
    shortest: float
    longest: float
    step: float


@dataclass(frozen=True)
class Target:
    path: str
    cell: str
    kit: str
    gm1: float             # S, at typical and 27 C
    k: int
    seed: int
    trials: int
    grid: dict             # group name to Choices
    rs: RsChoices
    wiring: dict           # net to F


def _positive(table, key, where):
    value = table.get(key)
    if value is None:
        raise ParamError(f"{where}: '{key}' is missing")
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or value <= 0:
        raise ParamError(f"{where}: '{key}' must be a positive number, not {value!r}")
    return float(value)


def _whole(table, key, where, least):
    value = table.get(key)
    if value is None:
        raise ParamError(f"{where}: '{key}' is missing")
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise ParamError(f"{where}: '{key}' must be a whole number of at least {least}, "
                         f"not {value!r}")
    return value


def _list(table, key, where, check):
    values = table.get(key)
    if not isinstance(values, list) or not values:
        raise ParamError(f"{where}: '{key}' must be a list of at least one value")
    for value in values:
        check(value, f"{where}: '{key}'")
    if len(set(values)) != len(values):
        raise ParamError(f"{where}: '{key}' repeats a value")
    return tuple(sorted(values))


def _table(data, name, where):
    table = data.get(name)
    if not isinstance(table, dict):
        raise ParamError(f"{where}: [{name}] is missing")
    return table


def _choices(grid, group, model, where):
    table = _table(grid, group, where)
    where = f"{where} [grid.{group}]"
    rule = MOS_RULES[model]

    def width(value, key):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or value < rule["wmin"] - 1e-9:
            raise ParamError(f"{key} holds {value!r}, not a width of at least {rule['wmin']} um")

    def length(value, key):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or value < LEAST_LENGTH - 1e-9:
            raise ParamError(f"{key} holds {value!r}, not a length of at least "
                             f"{LEAST_LENGTH} um")

    def count(value, key):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise ParamError(f"{key} holds {value!r}, not a unit count of at least 1")
        if group == "pair" and value % 2:
            raise ParamError(f"{key} holds {value}, but the pair's common centroid needs an "
                             f"even count")

    check_keys(table, ("w", "l", "units"), where)
    return Choices(model, _list(table, "w", where, width), _list(table, "l", where, length),
                   _list(table, "units", where, count))


def _rs(grid, where):
    table = _table(grid, "rs", where)
    where = f"{where} [grid.rs]"
    check_keys(table, ("w", "l", "step"), where)
    model = "res_xhigh_po"
    w = _positive(table, "w", where)
    if not any(abs(w - allowed) < 1e-9 for allowed in RES_WIDTHS[model]):
        raise ParamError(f"{where}: 'w' = {w} um is not one of the kit's widths for {model}")
    lengths = table.get("l")
    if not isinstance(lengths, list) or len(lengths) != 2:
        raise ParamError(f"{where}: 'l' must be the shortest and longest length")
    shortest, longest = (_positive({"l": value}, "l", where) for value in lengths)
    if shortest >= longest:
        raise ParamError(f"{where}: 'l' must rise, not {lengths!r}")
    step = _positive(table, "step", where)
    return RsChoices(model, w, shortest, longest, step)


def load(path):
    path = Path(path)
    data = read_toml(path, "target file")
    where = str(path)

    check_keys(data, FILE_KEYS, where)
    kit = data.get("kit")
    if kit not in KITS:
        raise ParamError(f"{where}: 'kit' = {kit!r} is not on this machine "
                         f"(have {', '.join(KITS)})")
    cell = data.get("cell")
    if cell != "cmbias":
        raise ParamError(f"{where}: 'cell' = {cell!r}, and only cmbias has a search")

    target = _table(data, "target", where)
    check_keys(target, ("gm1_us", "k"), f"{where} [target]")
    gm1 = _positive(target, "gm1_us", f"{where} [target]") * 1e-6
    check_ratio(target.get("k"), f"{where} [target]")
    k = _whole(target, "k", f"{where} [target]", 2)

    search = _table(data, "search", where)
    check_keys(search, ("seed", "trials"), f"{where} [search]")
    seed = _whole(search, "seed", f"{where} [search]", 0)
    trials = _whole(search, "trials", f"{where} [search]", 1)

    grid = _table(data, "grid", where)
    unknown = set(grid) - set(GROUPS) - {"rs"}
    if unknown:
        raise ParamError(f"{where}: unknown table [grid.{sorted(unknown)[0]}]")
    choices = {group: _choices(grid, group, model, where) for group, model in GROUPS.items()}

    wiring = _table(data, "wiring", where)
    unknown = set(wiring) - set(WIRED_NETS)
    if unknown:
        raise ParamError(f"{where}: [wiring] names net '{sorted(unknown)[0]}', which is not "
                         f"one of {', '.join(WIRED_NETS)}")
    capacitance = {net: _positive(wiring, net, f"{where} [wiring]") * 1e-15
                   for net in WIRED_NETS}

    return Target(str(path), cell, kit, gm1, k, seed, trials, choices, _rs(grid, where),
                  capacitance)


# RECORD CARRIED BY THE DESIGN
def digest(path):
    """The first 16 hex digits of the sha256 of the target file's values.

    The parsed file is hashed as JSON with sorted keys, so that an edited
    comment or a moved line keeps the digest and any changed value does not.
    """
    data = read_toml(path, "target file")
    canonical = json.dumps(data, sort_keys=True, separators=(",", ":"), default=str)
    return hashlib.sha256(canonical.encode()).hexdigest()[:16]


def record(target):
    return Record(round(target.gm1 * 1e6, 9), target.k, digest(target.path))


def stamp(core, target):
    """The core with the record of the target that it was sized for."""
    return dataclasses.replace(core, record=record(target))


def check_record(core, source, target):
    """Refuse a core from source whose recorded target is not the loaded target."""
    held, wanted = core.record, record(target)
    if held is None:
        raise ParamError(f"{source}: [target] is missing, so the file was not written by "
                         f"`longem size`")
    again = f"so the core must be sized again with `longem size {core.cell}`"
    if held.gm1_us != wanted.gm1_us or held.k != wanted.k:
        raise ParamError(f"{source}: sized for gm1 = {held.gm1_us:.10g} uS and K = {held.k}, "
                         f"but {target.path} asks for gm1 = {wanted.gm1_us:.10g} uS and "
                         f"K = {wanted.k}, {again}")
    if held.digest != wanted.digest:
        raise ParamError(f"{source}: sized for the target of digest {held.digest}, but "
                         f"{target.path} has digest {wanted.digest}, {again}")
