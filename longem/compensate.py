import dataclasses
import math
from dataclasses import dataclass

import numpy as np

from . import model, params, predict, tables
from .params import Mim, ParamError, Resistor

# RULE
# The bound is a two-pole reading of a loop that has only pg and d2. On the hand
# core's devices the full model gave 36 deg with CC at the bound for 60 deg and
# 64 deg at twice the bound, and it held 50 deg only for RZ between 3.3 and 3.9
# times the largest 1/gme.
TARGET_MARGIN = 60.0      # deg, above the 45 deg row and the search's 50 deg
CC_FACTOR = 2.0           # the full model needs about twice the two-pole bound
RZ_FACTOR = 3.6           # middle of the window above

RZ_MODEL = "res_xhigh_po"
RZ_WIDTH = 0.69           # um, the kit's width used for Rs as well
SEGMENT_LONGEST = 10.0    # um
SEGMENT_STEP = 0.05       # um
CC_MODEL = "cap_mim_m3_1"
SIDE_STEP = 0.5           # um
MOST_UNITS = 4            # the layout stacks the units in one column


class CompensationError(ParamError):
    pass


@dataclass(frozen=True)
class LoopValues:
    """Small-signal values of the regulated loop at each point (S and F)."""
    gm: np.ndarray
    gme: np.ndarray
    go: np.ndarray
    gd: np.ndarray
    cg: np.ndarray
    cd: np.ndarray


@dataclass(frozen=True)
class Compensation:
    params: params.CoreParams     # the sized core with RZ and CC
    rz: Resistor
    cc: Mim
    rz_ohm: np.ndarray            # drawn, at each point
    cc_farad: np.ndarray
    rz_needed: float              # ohm, RZ_FACTOR times the largest bound
    rz_bound_point: predict.Point
    cc_bounds: np.ndarray         # F, at TARGET_MARGIN with the drawn RZ
    cc_needed: float              # F, CC_FACTOR times the largest bound
    cc_bound_point: predict.Point
    values: LoopValues


# LOOP VALUES
def loop_values(op, wiring=None):
    """GM, gme, go, gd, Cg and Cd of the regulated loop from a solved core."""
    wiring = wiring or {}
    states = op.states
    m2 = states["M2"]
    rs = op.core.resistance("RS")

    # M2 is seen through its own source degeneration
    degenerated = m2["gds"] / (1.0 + rs * (m2["gm"] + m2["gmb"] + m2["gds"]))

    on_pg = ("MA2", "MA4", "MS3")
    return LoopValues(
        gm=states["MA1"]["gm"],
        gme=states["M4"]["gm"],
        go=sum(states[name]["gds"] for name in on_pg),
        gd=states["M4"]["gds"] + degenerated,
        cg=(sum(states[name]["cgg"] for name in ("M3", "M4", "MOUT"))
            + sum(states[name]["cdd"] for name in on_pg) + wiring.get("pg", 0.0)),
        cd=(states["M4"]["cdd"] + m2["cdd"] + states["MA1"]["cgg"]
            + wiring.get("d2", 0.0)),
    )


# BOUNDS
def needed_rz(gme, found):
    """RZ_FACTOR times the largest least RZ over the points, and where it falls."""
    largest, point = predict.worst(model.rz_bound(gme), found, least=False)
    return RZ_FACTOR * largest, point


def cc_bounds(values, rz):
    return model.cc_bound(values.gm, values.gme, values.go, values.gd, values.cg, values.cd,
                          rz, TARGET_MARGIN)


def needed_cc(bounds, found):
    """CC_FACTOR times the largest bound over the points, and where it falls."""
    largest, point = predict.worst(bounds, found, least=False)
    return CC_FACTOR * largest, point


# PASSIVE TABLES
def _opened(grid, tables_dir, device, found, cache):
    key = ("passive", str(tables_dir), device, tuple((point.corner.name, point.temp) for point in found))
    if cache is None or key not in cache:
        opened = [tables.open_table(grid, tables_dir, device, point.corner.name, point.temp)
                  for point in found]
        if cache is None:
            return opened
        cache[key] = opened
    return cache[key]


def mim_sides():
    rule = params.MIM_RULES[CC_MODEL]
    count = round((rule["max"] - rule["min"]) / SIDE_STEP)
    return [rule["min"] + number * SIDE_STEP for number in range(count + 1)]


def draw_rz(needed, resistor_tables):
    """The least res_xhigh_po chain whose least resistance over the points is at least needed.

    The count is set by the longest segment, and the length is then shortened on
    the step grid as far as the count allows.
    """
    def least(length):
        return min(table.resistance(RZ_WIDTH, length) for table in resistor_tables)

    segments = max(1, math.ceil(needed / least(SEGMENT_LONGEST)))
    shortest = max(params.RES_LMIN, float(resistor_tables[0].arrays["l"][0]))
    steps = round((SEGMENT_LONGEST - shortest) / SEGMENT_STEP)
    length = SEGMENT_LONGEST
    for number in range(steps + 1):
        trial = round(shortest + number * SEGMENT_STEP, 6)
        if segments * least(trial) >= needed:
            length = trial
            break
    resistor = Resistor(RZ_MODEL, RZ_WIDTH, length, segments)
    drawn = np.array([segments * table.resistance(RZ_WIDTH, length) for table in resistor_tables])
    return resistor, drawn


def pick_side(needed, capacitances):
    """The least (units, side) whose capacitance is at least needed.

    capacitances maps each count of equal square units and their side (um) to
    the capacitance of them all in parallel at every point (F), and the least of
    them is compared. Fewer units come first, so one unit is kept while it is enough.
    """
    for drawing in sorted(capacitances):
        capacitance = float(np.min(capacitances[drawing]))
        fits = capacitance >= needed
        if fits:
            return drawing
    units, side = max(capacitances)
    raise CompensationError(
        f"CC must be at least {needed * 1e12:.4g} pF ({CC_FACTOR:g} times the loop's bound "
        f"at {TARGET_MARGIN:g} deg), above {units} units of the largest {CC_MODEL} of "
        f"{side:g} x {side:g} um ({float(np.min(capacitances[units, side])) * 1e12:.4g} pF)")


def draw_cc(needed, capacitor_tables):
    """CC as the fewest equal square units that reach needed, each of the least side."""
    single = {side: np.array([table.capacitance(side, side) for table in capacitor_tables])
              for side in mim_sides()}
    capacitances = {(units, side): units * capacitance
                    for units in range(1, MOST_UNITS + 1) for side, capacitance in single.items()}
    units, side = pick_side(needed, capacitances)
    return Mim(CC_MODEL, side, side, units), capacitances[units, side]


# COMPENSATION
def compensate(sized, op, grid, tables_dir, wiring=None, cache=None):
    """RZ and CC of a sized core from the regulated loop's bound.

    op is the operating point of the sized core (predict.Core without CC and RZ)
    at the points of its core. cache keeps the opened passive tables between calls.
    """
    if "rz" in sized.resistors or "cc" in sized.capacitors:
        raise CompensationError("the core already carries RZ or CC")
    found = op.core.points
    values = loop_values(op, wiring)

    rz_needed, rz_point = needed_rz(values.gme, found)
    rz, rz_ohm = draw_rz(rz_needed, _opened(grid, tables_dir, RZ_MODEL, found, cache))

    bounds = cc_bounds(values, rz_ohm)
    cc_needed, cc_point = needed_cc(bounds, found)
    cc, cc_farad = draw_cc(cc_needed, _opened(grid, tables_dir, CC_MODEL, found, cache))

    compensated = dataclasses.replace(sized, resistors={**sized.resistors, "rz": rz},
                                      capacitors={**sized.capacitors, "cc": cc})
    return Compensation(compensated, rz, cc, rz_ohm, cc_farad, rz_needed, rz_point, bounds,
                        cc_needed, cc_point, values)


def predicted_margins(compensation, grid, tables_dir, wiring=None, found=None, stacks=None, *,
                      netlist):
    """Phase margin (deg) of the compensated core from the full model, at each point."""
    core = predict.Core(compensation.params, grid, tables_dir, found, wiring=wiring,
                        stacks=stacks, netlist=netlist)
    return core.operating_point().figures()["pm_deg"]


# PARAMETER FILE
HEADER = ("# Generated by `longem size cmbias` and `longem compensate cmbias`. "
          "Do not edit, run them again.")


def dumps(sized_text, compensation):
    """The sized file's text with RZ and CC added, under the generated header."""
    lines = sized_text.splitlines()
    if lines and lines[0].startswith("#"):
        lines = lines[1:]
    rz, cc = compensation.rz, compensation.cc
    body = "\n".join(lines).strip("\n")
    return "\n".join([
        HEADER, body, "", "# COMPENSATION",
        *params.section_lines("resistor", "rz", rz.model, (("w", rz.w), ("l", rz.l)),
                              [f"segments = {rz.segments}"])[1:],
        *params.section_lines("capacitor", "cc", cc.model, (("w", cc.w), ("l", cc.l)),
                              [f"units = {cc.units}"]),
        ""])
