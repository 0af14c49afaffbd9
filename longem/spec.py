import math
from dataclasses import dataclass
from numbers import Real
from pathlib import Path

from .params import ParamError, read_toml

INTENDED = "intended"      # the power-up state that passes


class SpecError(ParamError):
    pass


def _is_number(value):
    return isinstance(value, Real) and not isinstance(value, bool)


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    temps: tuple | None       # C, from at.temp
    corners: tuple | None
    samples: int | None
    conditions: tuple         # keys of `at` other than temp, such as tramp

    def applies(self, corner, temp):
        if self.corners is not None and corner not in self.corners:
            return False
        return self.temps is None or any(abs(temp - listed) < 1e-9 for listed in self.temps)

    def meets(self, value):
        """True when value lies within the row's limits, the limits themselves included."""
        if not _is_number(value) or not math.isfinite(value):
            return False
        if self.minimum is not None and value < self.minimum:
            return False
        return self.maximum is None or value <= self.maximum

    def need(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.maximum is None:
            return f"at least {self.minimum:g}{unit}"
        if self.minimum is None:
            return f"at most {self.maximum:g}{unit}"
        return f"{self.minimum:g} to {self.maximum:g}{unit}"


@dataclass(frozen=True)
class Limits:
    path: Path
    rows: tuple

    def corner_rows(self, figure):
        """The rows of a figure over corners and temperature, refusing a figure without one."""
        found = tuple(row for row in self.rows if row.figure == figure and row.samples is None)
        if not found:
            raise SpecError(f"{self.path}: no [[spec]] row without samples has figure {figure!r}")
        for row in found:
            if row.conditions:
                raise SpecError(f"{self.path}: row {row.name}: the prediction has no "
                                f"at.{row.conditions[0]}")
        return found

    def marking(self, marked):
        """The rows that mark each predicted figure, from a map of figure to row figure."""
        return {name: self.corner_rows(figure) for name, figure in marked.items()}


# READING
def _limit(entry, key, where):
    if key not in entry:
        return None
    value = entry[key]
    if not _is_number(value) or not math.isfinite(value):
        raise SpecError(f"{where}: '{key}' must be a number, not {value!r}")
    return float(value)


def _row(entry, number, corner_names, path):
    where = f"{path}: row {number}"
    if not isinstance(entry, dict):
        raise SpecError(f"{where} is not a table")
    name = entry.get("name")
    if not isinstance(name, str) or not name:
        raise SpecError(f"{where}: 'name' is missing")
    where = f"{path}: row {name}"

    figure = entry.get("figure")
    if not isinstance(figure, str) or not figure:
        raise SpecError(f"{where}: 'figure' is missing")
    minimum = _limit(entry, "min", where)
    maximum = _limit(entry, "max", where)
    if minimum is None and maximum is None:
        raise SpecError(f"{where}: neither 'min' nor 'max' is given")
    if minimum is not None and maximum is not None and minimum > maximum:
        raise SpecError(f"{where}: 'min' {minimum:g} is above 'max' {maximum:g}")
    unit = entry.get("unit", "")
    if not isinstance(unit, str):
        raise SpecError(f"{where}: 'unit' must be text, not {unit!r}")

    at = entry.get("at", {})
    if not isinstance(at, dict):
        raise SpecError(f"{where}: 'at' must be a table")
    temps = at.get("temp")
    if temps is not None:
        if not isinstance(temps, list) or not temps or not all(_is_number(temp) for temp in temps):
            raise SpecError(f"{where}: 'at.temp' must list temperatures, not {temps!r}")
        temps = tuple(float(temp) for temp in temps)

    corners = entry.get("corners")
    if corners is not None:
        if not isinstance(corners, list) or not corners:
            raise SpecError(f"{where}: 'corners' must list corners, not {corners!r}")
        for corner in corners:
            if corner not in corner_names:
                raise SpecError(f"{where}: corner {corner!r} is not a [[corner]] of the file")
        corners = tuple(corners)

    samples = entry.get("samples")
    if samples is not None and (isinstance(samples, bool) or not isinstance(samples, int)
                                or samples < 1):
        raise SpecError(f"{where}: 'samples' must be a whole number of at least 1, "
                        f"not {samples!r}")

    return Row(name, figure, minimum, maximum, unit, temps, corners, samples,
               tuple(key for key in at if key != "temp"))


def load(path):
    path = Path(path)
    data = read_toml(path, "limits file")

    entries = data.get("spec")
    if not isinstance(entries, list) or not entries:
        raise SpecError(f"{path}: no [[spec]] rows")
    corner_names = {entry.get("name") for entry in data.get("corner", [])
                    if isinstance(entry, dict)}
    rows = tuple(_row(entry, number, corner_names, path)
                 for number, entry in enumerate(entries, start=1))
    names = [row.name for row in rows]
    for name in names:
        if names.count(name) > 1:
            raise SpecError(f"{path}: two rows are named {name}")
    return Limits(path, rows)


# MARKING
@dataclass(frozen=True)
class Miss:
    row: str
    figure: str
    number: int           # index of the point
    point: object
    text: str             # what the row needs, after "miss: "

    def describe(self):
        return f"{self.row} ({self.figure}) at {self.point.describe()}"


def _value(figures, name, number):
    values = figures.get(name)
    if values is None or number >= len(values):
        return None
    return values[number]


def mark(marking, figures, found, powerup=False):
    """Every miss of the predicted figures at the points found, point by point.

    marking is what Limits.marking returns. A figure that is absent, NaN or not
    a number misses every row that applies at its point. With powerup set, a
    point whose `powerup` figure is not "intended" is a miss of its own.
    """
    misses = []
    for number, point in enumerate(found):
        for name, rows in marking.items():
            value = _value(figures, name, number)
            for row in rows:
                if row.applies(point.corner.name, point.temp) and not row.meets(value):
                    misses.append(Miss(row.name, name, number, point,
                                       f"{row.name} needs {row.need()}"))
        if powerup and _value(figures, "powerup", number) != INTENDED:
            misses.append(Miss("powerup", "powerup", number, point,
                               "the VDD sweep from 0 V must reach the intended state"))
    return misses


def note(misses, figure, number):
    """The mark that ends the line of a figure at one point, or nothing when it meets its rows."""
    texts = [miss.text for miss in misses if miss.figure == figure and miss.number == number]
    return f"  # miss: {', '.join(texts)}" if texts else ""


def summary(misses):
    if not misses:
        return "# no misses"
    return "# misses: " + ", ".join(miss.describe() for miss in misses)
