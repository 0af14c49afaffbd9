import copy
import hashlib
import json
import math
import os
import time
import zipfile
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import NdBSpline, make_interp_spline
from scipy.optimize import brentq

from . import kit as kits
from . import spice
from .params import PREFIX, ParamError, read_toml, resistor_cell

FORMAT = 5
Q_OVER_K = 11604.518  # K/V
KELVIN = 273.15
MOS_FIELDS = ("id", "gm", "gds", "gmbs", "vth", "cgg", "cgs", "cgd", "cdd", "cdg", "cds",
              "csg", "csd", "css", "cgso", "cgdo", "cgbo", "capbd", "capbs")
MOS_QUANTITIES = ("id", "gm", "gds", "gmb", "vth", "cgg", "cgs", "cgd", "cdd", "cdg", "cds",
                  "csg", "csd", "css", "cjd", "cjs")
JUNCTION_ARRAYS = ("junction_area", "junction_perimeter")
# Drain area (um2) and perimeter past the gate edge (um) of the two junction instances.
# The second is mostly perimeter, so the solve for the two coefficients is well conditioned.
JUNCTION_GEOMETRIES = ((4.0, 4.0), (0.5, 40.0))
POLARITY = {"nfet": 1.0, "pfet": -1.0}
IDENTITY = "identity"                  # array of a table file that names its content
IDENTITY_KEYS = ("device", "corner", "temp", "grid")


class TableError(ParamError):
    pass


def _sign(device):
    """+1 for an nfet and -1 for a pfet, by the kit's name; None for any other device."""
    return POLARITY.get(device.split("_")[0])


# GRID
@dataclass(frozen=True)
class Grid:
    path: Path
    kit: str
    corners: tuple
    temps: tuple
    mos: dict
    resistor: dict
    capacitor: dict
    sanity: dict

    def kind(self, device):
        for kind in ("mos", "resistor", "capacitor"):
            if device in getattr(self, kind)["devices"]:
                return kind
        listed = [name for kind in ("mos", "resistor", "capacitor")
                  for name in getattr(self, kind)["devices"]]
        raise TableError(f"{self.path} tabulates no {device!r} (it has {', '.join(listed)})")

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise TableError(f"no corner {name!r} (the specification has "
                         f"{', '.join(corner.name for corner in self.corners)})")

    def temp(self, value):
        for temp in self.temps:
            if abs(temp - value) < 1e-9:
                return temp
        raise TableError(f"no tables at {value:g} C (the specification has "
                         f"{', '.join(str(temp) for temp in self.temps)} C)")

    def digest(self, device, corner):
        kind = self.kind(device)
        section = {key: (value.tolist() if isinstance(value, np.ndarray) else value)
                   for key, value in getattr(self, kind).items() if key != "devices"}
        record = json.dumps([FORMAT, self.kit, device, section, self.sanity,
                             corner.name, corner.process, corner.res, corner.cap],
                            sort_keys=True)
        return hashlib.sha256(record.encode()).hexdigest()


def _numbers(table, key, where):
    value = table.get(key)
    if not isinstance(value, list) or not value or not all(
            isinstance(item, (int, float)) and not isinstance(item, bool) and item > 0
            for item in value):
        raise ParamError(f"{where}: '{key}' must be a list of positive numbers")
    if sorted(set(value)) != value:
        raise ParamError(f"{where}: '{key}' must rise")
    return [float(item) for item in value]


def _positive(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise ParamError(f"{where}: '{key}' must be a positive number, not {value!r}")
    return float(value)


def _segment(sweep, key, where):
    if not isinstance(sweep, dict) or not {"start", "stop", "steps"} <= set(sweep) \
            or not set(sweep) <= {"start", "stop", "steps", "spacing"}:
        raise ParamError(f"{where}: '{key}' must give start, stop and steps, and may give spacing")
    start, stop, steps = sweep["start"], sweep["stop"], sweep["steps"]
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 1:
        raise ParamError(f"{where}: '{key}' needs a whole number of steps in each segment")
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool)
               for value in (start, stop)) or not 0 <= start < stop:
        raise ParamError(f"{where}: '{key}' must run from a start of 0 or more up to its stop")
    spacing = sweep.get("spacing", "uniform")
    if spacing == "uniform":
        return np.linspace(start, stop, steps + 1)
    if spacing == "geometric":
        if not start > 0:
            raise ParamError(f"{where}: '{key}' needs a start above 0 for geometric spacing")
        return np.geomspace(start, stop, steps + 1)
    raise ParamError(f"{where}: '{key}' spacing must be uniform or geometric, not {spacing!r}")


def _axis(table, key, where):
    """An axis from one segment or a list of joined segments, each uniform or geometric."""
    sweep = table.get(key)
    segments = sweep if isinstance(sweep, list) and sweep else [sweep]
    values = []
    for number, segment in enumerate(segments):
        points = _segment(segment, key, where)
        if values and abs(points[0] - values[-1]) > 1e-9:
            raise ParamError(f"{where}: '{key}' segment {number + 1} must start at "
                             f"{values[-1]:g}, where segment {number} stops")
        values += list(points[1:] if values else points)
    if len(values) < 4:
        raise ParamError(f"{where}: '{key}' needs at least 3 steps")
    return np.round(np.array(values), 9)


def _devices(table, where, kit):
    devices = table.get("devices")
    if not isinstance(devices, list) or not devices or not all(
            isinstance(name, str) for name in devices):
        raise ParamError(f"{where}: 'devices' must list device names")
    for name in devices:
        kits.check_device(kit, name)
    return devices


def load_grid(path):
    path = Path(path)
    data = read_toml(path, "grid file")

    try:
        kit = data.get("kit")
        kits.root(kit)
        limits = data.get("limits")
        if not isinstance(limits, str):
            raise ParamError("'limits' must name the limits file")
        corners, temps = kits.corners(limits)

        mos = data.get("mos", {})
        where = "[mos]"
        devices = _devices(mos, where, kit)
        for name in devices:
            if _sign(name) is None:
                raise ParamError(f"{where}: {name} is not a transistor")
        mos = {"devices": devices, "w": _numbers(mos, "w", where),
               "l": _numbers(mos, "l", where),
               **{key: _axis(mos, key, where) for key in ("vgs", "vds", "vsb")}}
        # The lookup leaves the first VDS column out of its spline, as ID vanishes there.
        if mos["vds"][0] != 0:
            raise ParamError(f"{where}: 'vds' must start at 0")
        # The junction coefficients are read at VSB = 0, so |VDS| is their reverse bias.
        if mos["vsb"][0] != 0:
            raise ParamError(f"{where}: 'vsb' must start at 0")

        resistor = data.get("resistor", {})
        where = "[resistor]"
        resistor = {"devices": _devices(resistor, where, kit),
                    "w": _numbers(resistor, "w", where),
                    "l": _numbers(resistor, "l", where),
                    "bias": _positive(resistor, "bias", where)}
        if len(resistor["l"]) < 3:
            raise ParamError(f"{where}: 'l' needs at least 3 lengths for the fit")
        for device in resistor["devices"]:
            for width in resistor["w"]:
                kits.check_device(kit, resistor_cell(device, width))

        capacitor = data.get("capacitor", {})
        where = "[capacitor]"
        sizes = capacitor.get("sizes")
        if not isinstance(sizes, list) or len(sizes) < 4 or not all(
                isinstance(size, list) and len(size) == 2 and all(
                    isinstance(side, (int, float)) and side > 0 for side in size)
                for size in sizes):
            raise ParamError(f"{where}: 'sizes' must list at least 4 [w, l] pairs")
        capacitor = {"devices": _devices(capacitor, where, kit),
                     "sizes": [[float(w), float(l)] for w, l in sizes],
                     "frequency": _positive(capacitor, "frequency", where)}

        sanity = data.get("sanity", {})
        sanity = {key: _positive(sanity, key, "[sanity]")
                  for key in ("gm_id_kt", "vth_jump", "gm_id_jump", "fit_error")}
    except ParamError as error:
        raise ParamError(f"{path}: {error}") from None

    return Grid(path, kit, tuple(corners), tuple(temps), mos, resistor, capacitor, sanity)


# DECKS
def _instance(device, index):
    return f"@m.x{index}.m{PREFIX}{device}"


def _terminal(node, values, sign):
    """A B source that puts node at the axis value of the index that source v{node}x sweeps.

    The index runs 0, 1, 2 ... in a dc sweep, so an axis of any spacing is swept
    in one dc, where a plain source could only step uniformly.
    """
    table = ", ".join(f"{index}, {sign * value:.9g}" for index, value in enumerate(values))
    return [f"v{node}x {node}x 0 0", f"b{node} {node} 0 v = pwl(v({node}x), {table})"]


def _junction_size(mos):
    """Width and length (um) of the instances that give the junction coefficients."""
    return mos["w"][0], mos["l"][0]


def _mos_deck(grid, device, corner, temp):
    sign = _sign(device)
    mos = grid.mos
    vgs, vds, vsb = mos["vgs"], mos["vds"], mos["vsb"]
    lines = [f"* {device} at {corner.name} ({corner.describe()}), {temp} C",
             kits.header(grid.kit, corner, temp)]
    sizes = [(width, length) for width in mos["w"] for length in mos["l"]]
    for index, (width, length) in enumerate(sizes):
        lines.append(f"X{index} d g 0 b {PREFIX}{device} w={width} l={length}")

    # junction instances
    width, length = _junction_size(mos)
    for number, (area, perimeter) in enumerate(JUNCTION_GEOMETRIES):
        lines.append(f"X{len(sizes) + number} d g 0 b {PREFIX}{device} w={width} l={length} "
                     f"ad={area:g} pd={width + perimeter:g}")

    lines += [*_terminal("g", vgs, sign), *_terminal("d", vds, sign), "vb b 0 0", ".control",
              "set num_threads=1", "set filetype=binary"]
    vectors = ["v(g)", "v(d)", "v(b)"] + [f"{_instance(device, index)}[{field}]"
                                         for index in range(len(sizes))
                                         for field in MOS_FIELDS]
    vectors += [f"{_instance(device, len(sizes) + number)}[capbd]"
                for number in range(len(JUNCTION_GEOMETRIES))]
    lines.append("save " + " ".join(vectors))
    sweep = f"dc vgx 0 {len(vgs) - 1} 1 vdx 0 {len(vds) - 1} 1"
    for index, value in enumerate(vsb):
        lines += [f"alter vb dc = {-sign * value:.9g}", sweep,
                  f"write vsb{index}.raw " + " ".join(vectors)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def _resistor_deck(grid, device, corner, temp):
    table = grid.resistor
    lines = [f"* {device} at {corner.name} ({corner.describe()}), {temp} C",
             kits.header(grid.kit, corner, temp)]
    vectors = []
    index = 0
    for width in table["w"]:
        for length in table["l"]:
            cell = PREFIX + resistor_cell(device, width)
            lines.append(f"X{index} n{index} 0 0 {cell} l={length}")
            lines.append(f"v{index} n{index} 0 {table['bias']}")
            vectors.append(f"i(v{index})")
            index += 1
    lines += [".control", "set num_threads=1", "set filetype=binary", "op",
              "write passive.raw " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def _capacitor_deck(grid, device, corner, temp):
    table = grid.capacitor
    lines = [f"* {device} at {corner.name} ({corner.describe()}), {temp} C",
             kits.header(grid.kit, corner, temp)]
    vectors = []
    for index, (width, length) in enumerate(table["sizes"]):
        lines.append(f"X{index} n{index} 0 {PREFIX}{device} w={width} l={length}")
        lines.append(f"v{index} n{index} 0 0 ac 1")
        vectors.append(f"i(v{index})")
    frequency = table["frequency"]
    lines += [".control", "set num_threads=1", "set filetype=binary",
              f"ac lin 1 {frequency} {frequency}",
              "write passive.raw " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


# RAW FILES
def _plain(name):
    """A raw file's vector name without the i() or v() that ngspice adds to @ vectors."""
    if name[:3] in ("i(@", "v(@") and name.endswith(")"):
        return name[2:-1]
    return name


def read_raw(path, names):
    """Vectors of a binary ngspice raw file, checked against the names asked for."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: ngspice wrote no output")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise TableError(f"{path}: not a binary ngspice raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    variables = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise TableError(f"{path}: unreadable variable line {line!r}")
            variables.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        else:
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise TableError(f"{path}: header lacks its variable and point counts") from None
    complex_values = "complex" in fields.get("Flags", "")
    if len(variables) != count:
        raise TableError(f"{path}: lists {len(variables)} of its {count} vectors")
    found = [_plain(name) for name in variables[1:]]
    expected = [name.lower() for name in names]
    if len(found) != len(expected):
        raise TableError(f"{path}: holds {len(found)} vectors, expected {len(expected)}")
    for have, want in zip(found, expected):
        if have != want:
            raise TableError(f"{path}: holds {have} where {want} was expected")
    dtype = np.complex128 if complex_values else np.float64
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != points * count * np.dtype(dtype).itemsize:
        raise TableError(f"{path}: {len(body)} bytes for {points} points of {count} vectors")
    values = np.frombuffer(body, dtype=dtype).reshape(points, count)
    return {name: values[:, index + 1] for index, name in enumerate(names)}


# SANITY
def gm_id_limit(temp, factor=1.0):
    return factor * Q_OVER_K / (temp + KELVIN)


def jumps(values, axis, bound):
    """Steps between neighbours along axis that exceed bound, one per interval."""
    return np.abs(np.diff(np.asarray(values, dtype=float), axis=axis)) > bound


@dataclass
class MosFlags:
    points: np.ndarray      # point mask over (L, VGS, VDS, VSB)
    lengths: np.ndarray     # interval mask, from each L to the next
    gates: np.ndarray       # interval mask, from each VGS to the next
    summary: list


def mos_flags(axes, values, temp, sanity):
    """Flagged points and intervals of a transistor table."""
    current = values["id"]
    valid = np.zeros(current.shape, dtype=bool)
    valid[:, :, 1:, :] = True
    positive = valid & (current > 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        gm_id = np.where(positive, values["gm"] / current, 0.0)
    limit = gm_id_limit(temp, sanity["gm_id_kt"])
    points = {
        "ID not positive": valid & ~positive,
        f"gm/ID above q/kT ({limit:.4g} 1/V)": positive & (gm_id > limit),
    }
    lengths = valid[1:] & jumps(values["vth"], 0, sanity["vth_jump"])
    gates = (positive[:, 1:] & positive[:, :-1]
             & jumps(gm_id, 1, sanity["gm_id_jump"]))

    summary = []
    names = ("l", "vgs", "vds", "vsb")

    def note(reason, mask, axis=None):
        hits = np.argwhere(mask)
        if not len(hits):
            return
        first = {}
        for name, index, position in zip(names, hits[0], range(4)):
            value = axes[name][index]
            first[name] = ([float(value), float(axes[name][index + 1])] if position == axis
                           else float(value))
        summary.append({"reason": reason, "points": int(len(hits)), "first": first})

    for reason, mask in points.items():
        note(reason, mask)
    for index in range(len(axes["l"]) - 1):
        mask = np.zeros(lengths.shape, dtype=bool)
        mask[index] = lengths[index]
        note(f"VTH steps more than {sanity['vth_jump']:g} V between lengths", mask, axis=0)
    note(f"gm/ID steps more than {sanity['gm_id_jump']:g} 1/V between VGS points", gates,
         axis=1)
    mask = np.zeros(current.shape, dtype=bool)
    for mask_part in points.values():
        mask |= mask_part
    return MosFlags(mask, lengths, gates, summary)


def fit_line(x, y):
    """Least-squares intercept and slope, and the largest relative departure."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    slope, intercept = np.polyfit(x, y, 1)
    error = np.max(np.abs(intercept + slope * x - y) / np.abs(y))
    return float(intercept), float(slope), float(error)


# BUILD
@dataclass(frozen=True)
class Job:
    kind: str
    device: str
    corner: object
    temp: float

    @property
    def stem(self):
        return f"{self.corner.name}_{self.temp:g}C"

    def describe(self):
        return f"{self.device} {self.corner.name} {self.temp:g} C"


def table_path(out, device, corner_name, temp):
    return Path(out) / device / f"{corner_name}_{temp:g}C.npz"


def _meta_path(path):
    return path.with_suffix(".json")


def jobs(grid):
    found = []
    for kind in ("mos", "resistor", "capacitor"):
        for device in getattr(grid, kind)["devices"]:
            for corner in grid.corners:
                for temp in grid.temps:
                    found.append(Job(kind, device, corner, temp))
    return found


def _expected_meta(grid, job, models):
    return {"format": FORMAT, "kit": grid.kit, "kind": job.kind, "device": job.device,
            "corner": job.corner.name, "process": job.corner.process,
            "res": job.corner.res, "cap": job.corner.cap, "temp": job.temp,
            "grid": grid.digest(job.device, job.corner), "models": models}


def _identity(expected):
    """What a table file holds, stored inside it so that a renamed or copied file shows."""
    return {key: expected[key] for key in IDENTITY_KEYS}


def _current(path, expected):
    """True when the table at path was built for the expected grid and models."""
    meta_path = _meta_path(path)
    if not (path.is_file() and meta_path.is_file()):
        return False
    try:
        meta = json.loads(meta_path.read_text())
        if any(meta.get(key) != value for key, value in expected.items()):
            return False
        load_arrays(path, meta, expected)
    except (ValueError, TableError):
        return False
    return True


def _ngspice(folder, deck):
    try:
        spice.run(folder, deck)
    except spice.SpiceError as error:
        raise TableError(str(error)) from None


def _run_mos(grid, job, folder):
    deck, vectors = _mos_deck(grid, job.device, job.corner, job.temp)
    _ngspice(folder, deck)
    mos = grid.mos
    sign = _sign(job.device)
    shape = (len(mos["w"]), len(mos["l"]), len(mos["vgs"]), len(mos["vds"]),
             len(mos["vsb"]))
    raw = {field: np.zeros(shape) for field in MOS_FIELDS}
    for k, vsb in enumerate(mos["vsb"]):
        data = read_raw(folder / f"vsb{k}.raw", vectors)
        points = len(mos["vgs"]) * len(mos["vds"])
        if len(data["v(g)"]) != points:
            raise TableError(f"{folder}/vsb{k}.raw: {len(data['v(g)'])} points, "
                             f"expected {points}")
        gate = sign * data["v(g)"].reshape(len(mos["vds"]), len(mos["vgs"])).T
        drain = sign * data["v(d)"].reshape(len(mos["vds"]), len(mos["vgs"])).T
        body = -sign * data["v(b)"]
        if (np.abs(gate - mos["vgs"][:, None]).max() > 1e-6
                or np.abs(drain - mos["vds"][None, :]).max() > 1e-6
                or np.abs(body - vsb).max() > 1e-6):
            raise TableError(f"{folder}/vsb{k}.raw: the sweep does not follow the grid")
        for index in range(len(mos["w"]) * len(mos["l"])):
            row, column = divmod(index, len(mos["l"]))
            for field in MOS_FIELDS:
                values = data[f"{_instance(job.device, index)}[{field}]"]
                raw[field][row, column, :, :, k] = values.reshape(
                    len(mos["vds"]), len(mos["vgs"])).T
        if k == 0:
            first = len(mos["w"]) * len(mos["l"])
            drains = [data[f"{_instance(job.device, first + number)}[capbd]"]
                      .reshape(len(mos["vds"]), len(mos["vgs"]))[:, 0]
                      for number in range(len(JUNCTION_GEOMETRIES))]

    # ngspice gives id and vth of a pfet with the signs of an nfet, so the
    # table holds magnitudes for both without a sign change.
    width = np.asarray(mos["w"])[:, None, None, None, None] * 1e-6
    values = {
        "id": raw["id"] / width,
        "gm": raw["gm"] / width,
        "gds": raw["gds"] / width,
        "gmb": raw["gmbs"] / width,
        "vth": raw["vth"],
        "cgg": (raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"]) / width,
        "cgs": (-raw["cgs"] + raw["cgso"]) / width,
        "cgd": (-raw["cgd"] + raw["cgdo"]) / width,
        "cdd": (raw["cdd"] + raw["cgdo"] + raw["capbd"]) / width,
        "cdg": (-raw["cdg"] + raw["cgdo"]) / width,
        "cds": -raw["cds"] / width,
        "csg": (-raw["csg"] + raw["cgso"]) / width,
        "csd": -raw["csd"] / width,
        "css": (raw["css"] + raw["cgso"] + raw["capbs"]) / width,
        "cjd": raw["capbd"] / width,
        "cjs": raw["capbs"] / width,
    }

    # JUNCTION COEFFICIENTS
    # Drain junction at VGS = 0 and VSB = 0, over |VDS|, less that of the plain instance
    # of the same size, which holds only the gate edge.
    plain = raw["capbd"][0, 0, 0, :, 0]
    basis = np.array(JUNCTION_GEOMETRIES) * [1e-12, 1e-6]
    excess = np.stack([drain - plain for drain in drains])
    area, perimeter = np.linalg.solve(basis, excess)
    junctions = {"junction_area": area, "junction_perimeter": perimeter}
    axes = {name: np.asarray(mos[name], dtype=float)
            for name in ("w", "l", "vgs", "vds", "vsb")}
    summary = []
    for row, width in enumerate(mos["w"]):
        flags = mos_flags(axes, {name: value[row] for name, value in values.items()},
                          job.temp, grid.sanity)
        summary += [{**flag, "first": {"w": float(width), **flag["first"]}}
                    for flag in flags.summary]
    return {**axes, **values, **junctions}, {"flags": summary}


def _run_resistor(grid, job, folder):
    deck, vectors = _resistor_deck(grid, job.device, job.corner, job.temp)
    _ngspice(folder, deck)
    data = read_raw(folder / "passive.raw", vectors)
    table = grid.resistor
    currents = np.array([-data[name][0] for name in vectors])
    if not np.all(currents > 0):
        raise TableError(f"{folder}/passive.raw: a resistor carries no current")
    resistance = (table["bias"] / currents).reshape(len(table["w"]), len(table["l"]))
    ends, bodies, flags = [], [], []
    for width, row in zip(table["w"], resistance):
        end, body, error = fit_line(table["l"], row)
        ends.append(end)
        bodies.append(body)
        if error > grid.sanity["fit_error"]:
            flags.append({"reason": f"departs {error:.3%} from a straight line in length",
                          "w": width})
    arrays = {"w": np.array(table["w"]), "l": np.array(table["l"]), "r": resistance,
              "end": np.array(ends), "body": np.array(bodies)}
    return arrays, {"flags": flags}


def _run_capacitor(grid, job, folder):
    deck, vectors = _capacitor_deck(grid, job.device, job.corner, job.temp)
    _ngspice(folder, deck)
    data = read_raw(folder / "passive.raw", vectors)
    table = grid.capacitor
    omega = 2 * math.pi * table["frequency"]
    capacitance = np.array([-data[name][0].imag / omega for name in vectors])
    if not np.all(capacitance > 0):
        raise TableError(f"{folder}/passive.raw: a capacitor shows no capacitance")
    sizes = np.array(table["sizes"])
    area = sizes[:, 0] * sizes[:, 1] * 1e-12
    perimeter = 2 * (sizes[:, 0] + sizes[:, 1]) * 1e-6
    basis = np.column_stack([area, perimeter, np.ones(len(sizes))])
    (per_area, per_perimeter, corners), *_ = np.linalg.lstsq(
        basis * (1 / capacitance)[:, None], np.ones(len(sizes)), rcond=None)
    fitted = basis @ np.array([per_area, per_perimeter, corners])
    error = float(np.max(np.abs(fitted - capacitance) / capacitance))
    flags = []
    if error > grid.sanity["fit_error"]:
        flags.append({"reason": f"departs {error:.3%} from the area and perimeter fit"})
    arrays = {"sizes": sizes, "c": capacitance,
              "fit": np.array([per_area, per_perimeter, corners])}
    return arrays, {"flags": flags}


RUNNERS = {"mos": _run_mos, "resistor": _run_resistor, "capacitor": _run_capacitor}


def _run(grid, job, out, expected):
    start = time.perf_counter()
    folder = Path(out) / "runs" / job.device / job.stem
    arrays, extra = RUNNERS[job.kind](grid, job, folder)
    path = table_path(out, job.device, job.corner.name, job.temp)
    path.parent.mkdir(parents=True, exist_ok=True)
    meta_path = _meta_path(path)
    meta_path.unlink(missing_ok=True)
    with open(path, "wb") as handle:
        np.savez(handle, **arrays, **{IDENTITY: np.array(json.dumps(_identity(expected)))})
    for stale in folder.glob("*.raw"):
        stale.unlink()
    seconds = time.perf_counter() - start
    meta = {**expected, **extra, "seconds": seconds, "arrays": sorted(arrays)}
    meta_path.write_text(json.dumps(meta, indent=1) + "\n")
    return job, seconds, extra["flags"]


def _listed(values, unit=""):
    words = [f"{value:g}" for value in sorted(values)]
    text = words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"
    return f"{text} {unit}" if unit else text


def flag_summary(kind, device, found):
    """What is flagged in a device's tables and what the lookup does there, in one line.

    found holds the flag list of each table of the device. None when none is flagged.
    """
    flagged = [flags for flags in found if flags]
    if not flagged:
        return None
    groups = {}
    for number, flags in enumerate(found):
        for flag in flags:
            first = flag.get("first", flag)
            span = tuple(first["l"]) if isinstance(first.get("l"), list) else None
            widths, tables = groups.setdefault((flag["reason"], span), (set(), set()))
            if "w" in first:
                widths.add(first["w"])
            tables.add(number)

    parts = []
    for (reason, span), (widths, tables) in groups.items():
        where = [f"L = {span[0]:g} to {span[1]:g} um"] if span else []
        where += [f"W = {_listed(widths, 'um')}"] if widths else []
        place = f" at {' and '.join(where)}" if where else ""
        plural = "" if len(tables) == 1 else "s"
        count = f" in {len(tables)} table{plural}" if len(groups) > 1 else ""
        parts.append(f"{reason}{place}{count}")
    spans = sorted({span for _, span in groups if span})
    if kind == "mos" and len(spans) == len(groups):
        between = " or ".join(f"{low:g} and {high:g} um" for low, high in spans)
        meaning = (f"The lookup refuses a length between {between} next to these flags "
                   f"and reads every tabulated length as usual, so a design drawn at "
                   f"tabulated lengths is not affected.")
    elif kind == "mos":
        meaning = ("The lookup refuses a query whose spline cell, widened by one, touches a "
                   "flagged point or step, and a length inside a flagged interval, so a design "
                   "that needs those points stops with the lookup's message.")
    else:
        meaning = ("The lookup refuses the flagged width or capacitor at those corners and "
                   "temperatures, so a design that uses it stops with the lookup's message.")
    return (f"tables: {device} has {len(flagged)} of {len(found)} tables flagged for "
            f"{'; '.join(parts)}. {meaning}")


def build(grid_path, out, workers=None, echo=print):
    grid = load_grid(grid_path)
    workers = workers or len(os.sched_getaffinity(0))
    models = {corner.name: kits.models_digest(grid.kit, corner) for corner in grid.corners}
    todo = []
    for job in jobs(grid):
        expected = _expected_meta(grid, job, models[job.corner.name])
        if not _current(table_path(out, job.device, job.corner.name, job.temp), expected):
            todo.append((job, expected))
    total = len(jobs(grid))
    echo(f"tables: {total} tables, {total - len(todo)} current, "
         f"{len(todo)} to run on {workers} workers")

    failures = []
    start = time.perf_counter()
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(_run, grid, job, out, expected): job for job, expected in todo}
        for done, future in enumerate(as_completed(futures), 1):
            job = futures[future]
            try:
                _, seconds, flags = future.result()
            except Exception as error:
                failures.append(f"{job.describe()}: {error}")
                echo(f"[{done}/{len(todo)}] {job.describe()}: failed")
                continue
            note = f", {len(flags)} flags" if flags else ""
            echo(f"[{done}/{len(todo)}] {job.describe()}: {seconds:.1f} s{note}")
    if todo:
        echo(f"tables: {len(todo)} runs in {time.perf_counter() - start:.1f} s wall")
    if failures:
        raise TableError("tables failed:\n  " + "\n  ".join(failures))

    # one line a device
    found = {}
    for job in jobs(grid):
        path = _meta_path(table_path(out, job.device, job.corner.name, job.temp))
        found.setdefault((job.kind, job.device), []).append(json.loads(path.read_text())["flags"])
    for (kind, device), flags in found.items():
        line = flag_summary(kind, device, flags)
        if line:
            echo(line)
    return grid


# LOOKUP
def _describe_identity(identity):
    return f"{identity['device']} {identity['corner']} {identity['temp']:g} C"


def load_arrays(path, meta, expected):
    try:
        with np.load(path) as data:
            arrays = {name: np.array(data[name]) for name in data.files}
    except (OSError, ValueError, EOFError, KeyError, zipfile.BadZipFile) as error:
        raise TableError(f"{path}: not a readable table ({error})") from None

    # IDENTITY
    stored = arrays.pop(IDENTITY, None)
    try:
        identity = json.loads(str(stored)) if stored is not None and stored.ndim == 0 else None
    except ValueError:
        identity = None
    if not isinstance(identity, dict) or set(identity) != set(IDENTITY_KEYS):
        raise TableError(f"{path} does not record what it holds; run longem tables")
    wanted = _identity(expected)
    if any(identity[key] != wanted[key] for key in ("device", "corner", "temp")):
        raise TableError(f"{path} holds {_describe_identity(identity)}, not "
                         f"{_describe_identity(wanted)}; run longem tables")
    if identity["grid"] != wanted["grid"]:
        raise TableError(f"{path} holds {_describe_identity(identity)} of another grid; "
                         f"run longem tables")

    if sorted(arrays) != meta.get("arrays"):
        raise TableError(f"{path}: holds {sorted(arrays)}, its .json lists {meta.get('arrays')}")
    for name, values in arrays.items():
        if not np.all(np.isfinite(values)):
            raise TableError(f"{path}: {name} holds values that are not finite")
    if meta["kind"] == "mos":
        axes = ("w", "l", "vgs", "vds", "vsb")
        missing = [name for name in (*axes, *MOS_QUANTITIES, *JUNCTION_ARRAYS)
                   if name not in arrays]
        if missing:
            raise TableError(f"{path}: lacks {', '.join(missing)}; run longem tables")
        shape = tuple(len(arrays[axis]) for axis in axes)
        for name in MOS_QUANTITIES:
            if arrays[name].shape != shape:
                raise TableError(f"{path}: {name} has shape {arrays[name].shape}, not {shape}")
        for name in JUNCTION_ARRAYS:
            if arrays[name].shape != shape[3:4]:
                raise TableError(f"{path}: {name} has shape {arrays[name].shape}, "
                                 f"not {shape[3:4]}")
    return arrays


def _open(grid, out, device, corner_name, temp):
    kind = grid.kind(device)
    corner = grid.corner(corner_name)
    temp = grid.temp(temp)
    path = table_path(out, device, corner.name, temp)
    meta_path = _meta_path(path)
    if not path.is_file() or not meta_path.is_file():
        raise TableError(f"no table at {path}; run longem tables")
    try:
        meta = json.loads(meta_path.read_text())
    except (ValueError, UnicodeDecodeError):
        raise TableError(f"{meta_path}: not readable as JSON") from None
    expected = _expected_meta(grid, Job(kind, device, corner, temp),
                              kits.models_digest(grid.kit, corner))
    for key, value in expected.items():
        if meta.get(key) != value:
            raise TableError(f"{path} was built for another {key}; run longem tables")
    return kind, corner, temp, path, meta, load_arrays(path, meta, expected)


def _mos_table(grid, device, corner, temp, path, arrays, w, lengths=None):
    row = _width_index(path, arrays["w"], w)
    sliced = {name: (value[row] if name in MOS_QUANTITIES else value)
              for name, value in arrays.items()}
    if lengths:
        # A contiguous run of lengths keeps every interval check of the full table.
        indices = [_length_index(arrays["l"], l) for l in lengths]
        keep = slice(min(index[0] for index in indices), max(index[-1] for index in indices) + 1)
        sliced = {name: (value[keep] if name in MOS_QUANTITIES or name == "l" else value)
                  for name, value in sliced.items()}
    # copies, so that the table of every width is not kept alive by its slices
    sliced = {name: np.array(value) for name, value in sliced.items()}
    return MosTable(device, sliced, temp, grid.sanity,
                    f"{device} W = {w:g} um {corner.name} {temp:g} C")


def open_table(grid, out, device, corner_name, temp, w=1.0):
    """The table of a device at one corner and temperature, at width w for a transistor."""
    kind, corner, temp, path, meta, arrays = _open(grid, out, device, corner_name, temp)
    if kind == "mos":
        return _mos_table(grid, device, corner, temp, path, arrays, w)
    if kind == "resistor":
        return ResistorTable(device, arrays, meta["flags"], f"{device} {corner.name} {temp:g} C")
    return CapacitorTable(device, arrays, meta["flags"], f"{device} {corner.name} {temp:g} C")


def open_mos_tables(grid, out, device, corner_name, temp, sizes):
    """Tables of one transistor file at several widths, read once.

    sizes maps each width to the lengths wanted there, and each table keeps
    only the run of tabulated lengths that spans them.
    """
    kind, corner, temp, path, _, arrays = _open(grid, out, device, corner_name, temp)
    if kind != "mos":
        raise TableError(f"{device} is not a transistor")
    return {w: _mos_table(grid, device, corner, temp, path, arrays, w, lengths)
            for w, lengths in sizes.items()}


def _length_index(lengths, l):
    """Indices of the tabulated lengths at or around l."""
    lengths = np.asarray(lengths)
    _within("L", l, lengths[0], lengths[-1], "um")
    exact = np.nonzero(np.abs(lengths - l) < 1e-9)[0]
    if exact.size:
        return [int(exact[0])]
    upper = int(np.searchsorted(lengths, l))
    return [upper - 1, upper]


def _width_index(name, widths, w):
    match = np.nonzero(np.abs(np.asarray(widths) - w) < 1e-9)[0]
    if not match.size:
        raise TableError(f"{name}: no width {w:g} um (the table has "
                         f"{', '.join(f'{value:g}' for value in widths)} um)")
    return int(match[0])


def _within(name, value, low, high, unit):
    if not low - 1e-12 <= value <= high + 1e-12:
        raise TableError(f"{name} = {value:g} {unit} is outside the table's "
                         f"{low:g} to {high:g} {unit}")


def _fill(field, flagged):
    """A field whose flagged or non-finite points are interpolated from good ones along VGS.

    Queries near such points are refused anyway, but a wild value there would
    bend the spline for several cells around it.
    """
    field = np.array(field, dtype=float)
    bad = flagged | ~np.isfinite(field)
    for j, k in zip(*np.nonzero(bad.any(axis=0))):
        line = bad[:, j, k]
        if line.all():
            field[:, j, k] = 0.0
        else:
            good = np.nonzero(~line)[0]
            field[line, j, k] = np.interp(np.nonzero(line)[0], good, field[good, j, k])
    return field


def _named_dc(value, current):
    """DC quantities under the names that a lookup returns."""
    return {"id_per_w": current,
            **{name: value[name] for name in ("gm_id", "gds_id", "gmb_id", "vth")}}


def _named_charges(value):
    """Capacitances under the names that a lookup returns."""
    return {f"{name}_per_w": value[name] for name in MosTable.CAPACITANCES}


_SOLVERS = {}


def _axis_solver(axis):
    """Knots of the not-a-knot cubic on one axis, and the matrix that turns values into coefficients."""
    axis = np.asarray(axis, dtype=float)
    key = axis.tobytes()
    if key not in _SOLVERS:
        unit = make_interp_spline(axis, np.eye(len(axis)), k=3)
        _SOLVERS[key] = (unit.t, unit.c)
    return _SOLVERS[key]


def tensor_spline(axes, values):
    """Not-a-knot cubic spline over a regular grid, fitted one axis at a time.

    values may carry trailing axes beyond the grid's, which are fitted alike.
    The fit along an axis is linear in the values, so the spline of the unit
    vectors is fitted once for each axis and applied as a matrix, which is
    about ten times faster than a fit for every size.
    """
    coefficients = np.asarray(values, dtype=float)
    knots = []
    for number, axis in enumerate(axes):
        found, solver = _axis_solver(axis)
        coefficients = np.moveaxis(np.tensordot(solver, coefficients, axes=(1, number)), 0, number)
        knots.append(found)
    return NdBSpline(tuple(knots), coefficients, 3)


def length_weights(lengths, l, linear=False):
    """(index, weight) of the tabulated lengths that make up l, linear in L or in log L."""
    indices = _length_index(lengths, l)
    if len(indices) == 1:
        return [(indices[0], 1.0)]
    low, high = lengths[indices[0]], lengths[indices[1]]
    weight = (l - low) / (high - low) if linear else math.log(l / low) / math.log(high / low)
    return [(indices[0], 1.0 - weight), (indices[1], weight)]


class MosTable:
    """A transistor at one corner and temperature, per metre of width.

    Within a length the table is a cubic spline in |VGS|, |VDS| and |VSB| of
    log ID and of the ratios to ID. Between lengths, capacitances are linear in
    L and every other quantity is linear in log L. The DC quantities and the
    capacitances have a spline each, so a solver that needs only the first
    does not pay for the second.
    """

    DC = ("log_id", "gm_id", "gds_id", "gmb_id", "vth")
    CAPACITANCES = ("cgg", "cgs", "cgd", "cdd", "cdg", "cds", "csg", "csd", "css", "cjd", "cjs")
    GROUPS = {False: DC, True: CAPACITANCES}    # by linear in L

    def __init__(self, device, arrays, temp, sanity, name="table"):
        self.device = device
        self.name = name
        self.axes = {axis: np.asarray(arrays[axis], dtype=float)
                     for axis in ("l", "vgs", "vds", "vsb")}
        self.values = {quantity: np.asarray(arrays[quantity], dtype=float)
                       for quantity in MOS_QUANTITIES}
        self.junctions = {name: np.asarray(arrays[name], dtype=float)
                          for name in JUNCTION_ARRAYS}
        self.flags = mos_flags(self.axes, self.values, temp, sanity)
        self._splines = {}

    def fields(self, index, quantities):
        """The fitted fields at one length, over (VGS, VDS > 0, VSB, quantity), and their scales."""
        values = {name: self.values[name][index, :, 1:, :] for name in MOS_QUANTITIES}
        current = np.where(values["id"] > 0, values["id"], np.nan)
        flagged = self.flags.points[index, :, 1:, :]
        fields, scales = [], []
        for quantity in quantities:
            field = {
                "log_id": np.log(current),
                "gm_id": values["gm"] / current,
                "gds_id": values["gds"] / current,
                "gmb_id": values["gmb"] / current,
            }.get(quantity, values.get(quantity))
            field = _fill(field, flagged)
            # Capacitances per metre are near 1e-9, so every field is fitted at a
            # scale of order one to keep the spline's solve well conditioned.
            scale = float(np.max(np.abs(field))) or 1.0
            fields.append(field / scale)
            scales.append(scale)
        return np.stack(fields, axis=-1), np.array(scales)

    def _spline(self, index, linear):
        if (index, linear) not in self._splines:
            field, scales = self.fields(index, self.GROUPS[linear])
            self._splines[index, linear] = (tensor_spline(self.spline_axes(), field), scales)
        return self._splines[index, linear]

    def spline_axes(self):
        return (self.axes["vgs"], self.axes["vds"][1:], self.axes["vsb"])

    def _lengths(self, l, linear=False):
        return length_weights(self.axes["l"], l, linear)

    def _cell(self, name, value):
        axis = self.axes[name]
        exact = np.nonzero(np.abs(axis - value) < 1e-12)[0]
        if exact.size:
            return [int(exact[0])]
        upper = min(max(int(np.searchsorted(axis, value)), 1), len(axis) - 1)
        return [upper - 1, upper]

    def _refuse(self, reason, l, vgs, vds, vsb):
        raise TableError(f"{self.name}: refused at L = {l:g} um, VGS = {vgs:g} V, "
                         f"VDS = {vds:g} V, VSB = {vsb:g} V, next to {reason}")

    def _near(self, name, value):
        """Grid indices of the cell around value, widened by one on each side."""
        cell = self._cell(name, value)
        return range(max(cell[0] - 1, 0), min(cell[-1] + 2, len(self.axes[name])))

    def _check(self, l, vgs, vds, vsb):
        lengths = [index for index, _ in self._lengths(l)]
        # Refusals reach one cell past the query's own, as the spline spans them.
        gates = self._near("vgs", vgs)
        drains = [j for j in self._near("vds", vds) if j > 0]
        bodies = self._near("vsb", vsb)
        steps = range(gates[0], gates[-1])
        for index in lengths:
            points = self.flags.points[index][np.ix_(gates, drains, bodies)]
            if points.any():
                self._refuse("a flagged point (ID not positive or gm/ID above q/kT)",
                             l, vgs, vds, vsb)
            if self.flags.gates[index][np.ix_(steps, drains, bodies)].any():
                self._refuse("a step of gm/ID between VGS points", l, vgs, vds, vsb)
        if len(lengths) == 2:
            cell = [self._cell(name, value) for name, value in
                    (("vgs", vgs), ("vds", vds), ("vsb", vsb))]
            if self.flags.lengths[lengths[0]][np.ix_(*cell)].any():
                self._refuse(f"a step of VTH between L = {self.axes['l'][lengths[0]]:g} "
                             f"and {self.axes['l'][lengths[1]]:g} um", l, vgs, vds, vsb)

    def _values(self, l, vgs, vds, vsb, groups=(False, True)):
        """The interpolated quantities of the given groups at one point, by name."""
        total = {}
        for linear in groups:
            quantities = self.GROUPS[linear]
            total.update(dict.fromkeys(quantities, 0.0))
            for index, weight in self._lengths(l, linear):
                spline, scales = self._spline(index, linear)
                row = spline([[vgs, vds, vsb]])[0] * scales
                for number, quantity in enumerate(quantities):
                    total[quantity] += weight * float(row[number])
        return total

    def _value(self, quantity, l, vgs, vds, vsb, check=True):
        if check:
            self._check(l, vgs, vds, vsb)
        return self._values(l, vgs, vds, vsb, (quantity in self.CAPACITANCES,))[quantity]

    def _bounds(self, vgs, vds, vsb):
        axes = self.axes
        _within("VGS", vgs, axes["vgs"][0], axes["vgs"][-1], "V")
        _within("VDS", vds, axes["vds"][1], axes["vds"][-1], "V")
        _within("VSB", vsb, axes["vsb"][0], axes["vsb"][-1], "V")

    def point(self, l, vgs, vds, vsb):
        self._bounds(vgs, vds, vsb)
        self._check(l, vgs, vds, vsb)
        value = self._values(l, vgs, vds, vsb)
        return {**_named_dc(value, math.exp(value["log_id"])), **_named_charges(value)}

    def vgs_for_id(self, id_per_w, l, vds, vsb):
        """|VGS| that carries id_per_w (A/m) at the given |VDS| and |VSB|."""
        axes = self.axes
        self._bounds(axes["vgs"][0], vds, vsb)
        if not id_per_w > 0:
            raise TableError(f"{self.name}: ID/W must be positive, not {id_per_w!r}")
        target = math.log(id_per_w)

        def error(vgs):
            return self._value("log_id", l, vgs, vds, vsb, check=False) - target

        low, high = error(axes["vgs"][0]), error(axes["vgs"][-1])
        if not low <= 0 <= high:
            raise TableError(f"{self.name}: ID/W = {id_per_w:g} A/m is outside what VGS "
                             f"from {axes['vgs'][0]:g} to {axes['vgs'][-1]:g} V gives")
        vgs = brentq(error, axes["vgs"][0], axes["vgs"][-1], xtol=1e-9)
        self._check(l, vgs, vds, vsb)
        return vgs

    def id_for_gm_id(self, gm_id, l, vds, vsb):
        """ID/W (A/m) and |VGS| at which gm/ID equals gm_id, on its falling side."""
        axes = self.axes
        self._bounds(axes["vgs"][0], vds, vsb)
        grid = axes["vgs"]

        def ratio(vgs):
            return self._value("gm_id", l, vgs, vds, vsb, check=False)

        ratios = [ratio(vgs) for vgs in grid]
        for upper in range(len(grid) - 1, 0, -1):
            if ratios[upper - 1] >= gm_id >= ratios[upper]:
                vgs = brentq(lambda value: ratio(value) - gm_id, grid[upper - 1], grid[upper],
                             xtol=1e-9)
                self._check(l, vgs, vds, vsb)
                return math.exp(self._value("log_id", l, vgs, vds, vsb, check=False)), vgs
        raise TableError(f"{self.name}: gm/ID = {gm_id:g} 1/V is outside the table's "
                         f"{min(ratios):.4g} to {max(ratios):.4g} 1/V")


class MosStack:
    """One transistor size over several tables (corners and temperatures), evaluated together.

    Queries are arrays of shape (tables, n), one row for each table. Voltages are
    held inside the grid while a solver iterates, and check() refuses what the
    lookup of a single point would refuse.
    """

    def __init__(self, tables, l):
        self.tables = list(tables)
        self.l = l
        first = self.tables[0]
        self.axes = first.spline_axes()
        for table in self.tables[1:]:
            if any(not np.array_equal(a, b) for a, b in zip(table.spline_axes(), self.axes)) \
                    or not np.array_equal(table.axes["l"], first.axes["l"]):
                raise TableError(f"{table.name} has another grid than {first.name}")
        self.weights = {linear: length_weights(first.axes["l"], l, linear)
                        for linear in (False, True)}
        self.parts = {}
        for linear, quantities in MosTable.GROUPS.items():
            for index, _ in self.weights[linear]:
                stacked = [table.fields(index, quantities) for table in self.tables]
                field = np.stack([field for field, _ in stacked], axis=-2)
                scales = np.stack([scales for _, scales in stacked])
                self.parts[index, linear] = (tensor_spline(self.axes, field), scales)
        self.rows = None

    def repeated(self, rows):
        """The same fitted stack read at repeated points, query row i in table rows[i]."""
        view = copy.copy(self)
        view.rows = np.asarray(rows, dtype=int)
        view.tables = [self.tables[row] for row in view.rows]
        return view

    @property
    def least_vds(self):
        """The least |VDS| of the spline (V), the first tabulated one above 0."""
        return float(self.axes[1][0])

    def clip(self, vgs, vds, vsb):
        return tuple(np.clip(value, axis[0], axis[-1])
                     for value, axis in zip((vgs, vds, vsb), self.axes))

    def _interpolate(self, linear, vgs, vds, vsb):
        vgs, vds, vsb = np.broadcast_arrays(*self.clip(vgs, vds, vsb))
        count, per_table = vgs.shape
        queries = np.stack([vgs.ravel(), vds.ravel(), vsb.ravel()], axis=-1)
        rows = np.repeat(np.arange(count) if self.rows is None else self.rows, per_table)
        quantities = MosTable.GROUPS[linear]
        total = np.zeros((count * per_table, len(quantities)))
        for index, weight in self.weights[linear]:
            spline, scales = self.parts[index, linear]
            # Each query is evaluated in every table and its own one kept.
            total += weight * spline(queries)[np.arange(len(rows)), rows] * scales[rows]
        return {quantity: total[:, number].reshape(count, per_table)
                for number, quantity in enumerate(quantities)}

    def evaluate(self, vgs, vds, vsb):
        """DC quantities, each of the queries' shape, by the names of point()."""
        value = self._interpolate(False, vgs, vds, vsb)
        return _named_dc(value, np.exp(value["log_id"]))

    def charges(self, vgs, vds, vsb):
        """Capacitances per metre of width (F/m), each of the queries' shape, by the names of point()."""
        return _named_charges(self._interpolate(True, vgs, vds, vsb))

    def junction(self, reverse_bias, area, perimeter, width):
        """Junction capacitance (F) of a drawn drain or source beyond that of the tables.

        reverse_bias (V) holds one value for each row of the stack, area is in m2
        and perimeter and width in m. The perimeter is the drawn one (pd or ps) and
        includes the gate edge, which the tables already hold, so only the part
        beyond the width adds sidewall.
        """
        reverse_bias, area, perimeter, width = np.broadcast_arrays(
            np.asarray(reverse_bias, dtype=float), area, perimeter, width)
        if reverse_bias.shape != (len(self.tables),):
            raise TableError(f"junction: reverse bias of shape {reverse_bias.shape} for "
                             f"{len(self.tables)} rows")
        found = np.zeros(reverse_bias.shape)
        for number, table in enumerate(self.tables):
            axis = table.axes["vds"]
            bias = np.clip(reverse_bias[number], axis[0], axis[-1])
            per_area = np.interp(bias, axis, table.junctions["junction_area"])
            per_perimeter = np.interp(bias, axis, table.junctions["junction_perimeter"])
            found[number] = (per_area * area[number]
                             + per_perimeter * max(perimeter[number] - width[number], 0.0))
        return found

    def gaps(self, vgs, vds, vsb):
        """For each table, True where its query's cell, widened by one, touches a flagged point.

        Queries are one value for each table. A query outside the grid takes the
        cell at the grid's edge.
        """
        found = np.zeros(len(self.tables), dtype=bool)
        for number, table in enumerate(self.tables):
            ranges = []
            for name, value in (("vgs", vgs[number]), ("vds", vds[number]), ("vsb", vsb[number])):
                axis = table.axes[name]
                upper = min(max(int(np.searchsorted(axis, value)), 1), len(axis) - 1)
                ranges.append(slice(max(upper - 2, 0), min(upper + 2, len(axis))))
            for index, _ in self.weights[False]:
                if table.flags.points[index][tuple(ranges)].any():
                    found[number] = True
        return found

    def check(self, vgs, vds, vsb):
        """Raise TableError at the first query that a single lookup would refuse."""
        vgs, vds, vsb = np.broadcast_arrays(vgs, vds, vsb)
        for number, table in enumerate(self.tables):
            for point in zip(vgs[number], vds[number], vsb[number]):
                point = tuple(float(value) for value in point)
                table._bounds(*point)
                table._check(self.l, *point)


class _PassiveTable:
    def __init__(self, device, arrays, flags, name="table"):
        self.device = device
        self.name = name
        self.arrays = arrays
        self.flags = flags


class ResistorTable(_PassiveTable):
    """A resistor at one corner and temperature, at each tabulated width."""

    def _row(self, w):
        row = _width_index(self.name, self.arrays["w"], w)
        for flag in self.flags:
            if abs(flag.get("w", -1) - w) < 1e-9:
                raise TableError(f"{self.name}: width {w:g} um is flagged ({flag['reason']})")
        return row

    def resistance(self, w, l):
        row = self._row(w)
        lengths = self.arrays["l"]
        _within("L", l, lengths[0], lengths[-1], "um")
        return float(np.interp(l, lengths, self.arrays["r"][row]))

    def end_and_body(self, w):
        """Resistance of one segment apart from its length (ohm), and per um of length.

        The first is the two heads less the body of the length that the kit
        trims from the drawn one, so it can be small or negative.
        """
        row = self._row(w)
        return float(self.arrays["end"][row]), float(self.arrays["body"][row])


class CapacitorTable(_PassiveTable):
    """A capacitor at one corner and temperature, fitted over area and perimeter."""

    def capacitance(self, w, l):
        if self.flags:
            raise TableError(f"{self.name}: refused ({self.flags[0]['reason']})")
        sizes = self.arrays["sizes"]
        for name, value, column in (("W", w, 0), ("L", l, 1)):
            _within(name, value, sizes[:, column].min(), sizes[:, column].max(), "um")
        per_area, per_perimeter, corners = self.arrays["fit"]
        return float(per_area * w * l * 1e-12 + per_perimeter * 2 * (w + l) * 1e-6 + corners)
