"""The sizing search of the cmbias core: optuna's TPE over the unit grid, each trial solved from the tables."""

import math
from dataclasses import dataclass, field

import numpy as np

from . import compensate, predict, tables
from .params import CoreParams, Mos, ParamError, Resistor

# CONSTRAINTS
# The search's own bounds, inside the specification's rows, are taken with the
# kit's resistor temperature coefficients where the row's corner is hot or cold.
LEAST_IOUT = 1e-6            # A, at slow and -40 C
MOST_SUPPLY = 45e-6          # A, at fast and 125 C
LEAST_TAIL_VDS = 0.12        # V, at slow and -40 C, whose supply is 1.08 V
LEAST_PM = 50.0              # degrees, at every point
GM1_TOLERANCE = 0.02         # of the target, at typical and 27 C
CONSTRAINTS = ("operating_point", "compensation", "gm1", "iout", "supply", "tail_vds", "startup_on", "startup_off",
               "pm", "powerup")
START_SCALE = 0.1            # V, of a start-up margin when shortfalls are compared
UNITS = {"gm1": "uS", "iout": "uA", "supply": "uA", "tail_vds": "V", "startup_on": "V", "startup_off": "V",
         "pm": "deg", "powerup": "points"}


class SearchError(ParamError):
    pass


@dataclass
class Trial:
    number: int
    params: CoreParams
    objective: float = math.inf
    gm1_error: float = math.nan
    spread: float = math.nan
    missed: dict = field(default_factory=dict)     # constraint to its figure and what was wanted
    powerup: str = "not followed"
    figures: dict = None

    @property
    def meets(self):
        return not self.missed and self.powerup == "intended"


def better(first, second):
    """The better of two trials, the first on a tie.

    A trial that meets every constraint beats one that does not, and of two
    such trials the lower objective wins. Of two that miss, one that meets the
    gm1 target beats one that does not, and then the smaller shortfall wins,
    so that the miss reported for a target is a miss of a trial at that target.
    """
    if first is None:
        return second
    if second is None:
        return first
    if first.meets != second.meets:
        return first if first.meets else second
    if first.meets:
        return second if second.objective < first.objective else first
    return second if _shortfall(second) < _shortfall(first) else first


def _shortfall(trial):
    """Whether the gm1 target is missed, and how far the trial is from its other constraints."""
    others = sum(entry["relative"] for name, entry in trial.missed.items() if name != "gm1")
    return ("gm1" in trial.missed, others)


# TRIAL PARAMETERS
def propose(suggest, target):
    """The core of one trial, from a function that picks one of a list of choices by name."""
    grid = target.grid

    def device(group, model=None, units=None):
        choices = grid[group]
        w = suggest(f"{group}_w", choices.w)
        l = suggest(f"{group}_l", choices.l)
        count = suggest(f"{group}_units", choices.units) if units is None else units
        return Mos(model or choices.model, float(w), float(l), int(count))

    pair = device("pair")
    mirror = device("mirror")
    rs = target.rs
    steps = int(round((rs.longest - rs.shortest) / rs.step))
    rs_l = round(rs.shortest + rs.step * suggest("rs_step", tuple(range(steps + 1))), 6)
    devices = {
        "m1": pair,
        "m2": pair,
        "m4": mirror,
        "mout": Mos(mirror.model, mirror.w, mirror.l, 1),
        "ota_in": device("ota_in"),
        "ota_load": device("ota_load"),
        "ota_tail": device("ota_tail"),
        "su_sense": device("su_sense"),
        "su_load": device("su_load"),
        "su_pull": device("su_pull"),
    }
    return CoreParams(cell=target.cell, kit=target.kit, k=target.k, devices=devices,
                      resistors={"rs": Resistor(rs.model, rs.w, rs_l, 1)}, capacitors={})


def check_grid(target, grid):
    """Refuse a unit grid that the device tables do not cover."""
    for group, choices in target.grid.items():
        widths = grid.mos["w"]
        lengths = grid.mos["l"]
        for w in choices.w:
            if not any(abs(w - value) < 1e-9 for value in widths):
                raise SearchError(f"{target.path} [grid.{group}]: width {w:g} um is not in the "
                                  f"tables' {', '.join(f'{value:g}' for value in widths)} um")
        for l in choices.l:
            if not lengths[0] - 1e-9 <= l <= lengths[-1] + 1e-9:
                raise SearchError(f"{target.path} [grid.{group}]: length {l:g} um is outside "
                                  f"the tables' {lengths[0]:g} to {lengths[-1]:g} um")


# EVALUATION
def _at(core, corner, temp):
    return predict.pick(core.points, corner, temp)


def _miss(trial, name, value, limit, least, scale=None):
    """Record a miss, with its shortfall as a share of the limit (or of scale)."""
    short = (limit - value) if least else (value - limit)
    if short > 0 or not math.isfinite(value):
        relative = short / (scale or abs(limit)) if math.isfinite(value) else math.inf
        trial.missed[name] = {"value": value, "limit": limit, "least": least,
                              "relative": relative}


class Evaluator:
    """Solves trials at the fifteen points, keeping the stacked tables of every size it meets."""

    def __init__(self, target, grid, tables_dir, netlist):
        self.target = target
        self.netlist = netlist
        self.grid = grid
        self.tables_dir = tables_dir
        self.stacks = {}
        self.passives = {}

    def preload(self, found):
        """Fit the stacked tables of every transistor size of the unit grid at once."""
        sizes = set()
        for choices in self.target.grid.values():
            sizes.update((choices.model, w, l) for w in choices.w for l in choices.l)
        predict.load_stacks(self.grid, self.tables_dir, found, sorted(sizes), self.stacks)

    def cores(self, params):
        wiring = self.target.wiring
        return (predict.Core(params, self.grid, self.tables_dir, wiring=wiring,
                             stacks=self.stacks, netlist=self.netlist),
                predict.Core(params, self.grid, self.tables_dir, wiring=wiring, tempco=True,
                             stacks=self.stacks, netlist=self.netlist))

    def evaluate(self, trial):
        """Fill in the trial's objective and the constraints it misses, all but the power-up."""
        try:
            plain, heated = self.cores(trial.params)
            op = plain.operating_point()
            heated_op = heated.operating_point()
            margins = predict.startup(plain, op)
        except (ParamError, tables.TableError) as error:
            trial.missed["operating_point"] = {"value": math.nan, "limit": math.nan,
                                               "least": True, "relative": math.inf,
                                               "reason": str(error)}
            return trial
        try:
            trial.params = compensate.compensate(trial.params, op, self.grid, self.tables_dir,
                                                 self.target.wiring, self.passives).params
            compensated = predict.Core(trial.params, self.grid, self.tables_dir,
                                       wiring=self.target.wiring, stacks=self.stacks,
                                       netlist=self.netlist)
            figures = compensated.operating_point().figures()
        except compensate.CompensationError as error:
            trial.missed["compensation"] = {"value": math.nan, "limit": math.nan,
                                            "least": True, "relative": math.inf,
                                            "reason": str(error)}
            return trial
        except (ParamError, tables.TableError) as error:
            trial.missed["operating_point"] = {"value": math.nan, "limit": math.nan,
                                               "least": True, "relative": math.inf,
                                               "reason": str(error)}
            return trial
        heated_figures = {"iout_ua": -heated_op.current("MOUT") * 1e6,
                          "isupply_ua": heated_op.supply() * 1e6}

        cold = _at(plain, "slow", -40.0)
        hot = _at(plain, "fast", 125.0)
        iout = min(min(figures["iout_ua"][cold]), min(heated_figures["iout_ua"][cold]))
        supply = max(max(figures["isupply_ua"][hot]), max(heated_figures["isupply_ua"][hot]))
        _miss(trial, "iout", iout, LEAST_IOUT * 1e6, True)
        _miss(trial, "supply", supply, MOST_SUPPLY * 1e6, False)
        _miss(trial, "tail_vds", float(min(figures["tail_vds_v"][cold])), LEAST_TAIL_VDS, True)
        _miss(trial, "startup_on",
              float(min(margins["sensed_on_margin_v"][_at(plain, "slow", None)])), 0.0, True,
              START_SCALE)
        _miss(trial, "startup_off",
              float(min(margins["sensed_off_margin_v"][_at(plain, "fast", None)])), 0.0, True,
              START_SCALE)
        _miss(trial, "pm", float(np.min(figures["pm_deg"])), LEAST_PM, True)

        typical = _at(plain, "tt", 27.0)[0]
        gm1rs = figures["gm1rs"]
        gm1 = figures["gm1_us"][typical] * 1e-6
        trial.gm1_error = abs(gm1 / self.target.gm1 - 1.0)
        if trial.gm1_error > GM1_TOLERANCE:
            trial.missed["gm1"] = {"value": gm1 * 1e6, "limit": self.target.gm1 * 1e6,
                                   "least": None,
                                   "relative": trial.gm1_error - GM1_TOLERANCE}
        trial.spread = float(np.max(gm1rs) / np.min(gm1rs))
        trial.objective = trial.gm1_error + (trial.spread - 1.0)
        trial.figures = figures
        return trial

    def powerup(self, trial):
        """Follow the supply up from 0 V and count the points that do not reach the intended state."""
        core = predict.Core(trial.params, self.grid, self.tables_dir, wiring=self.target.wiring,
                            stacks=self.stacks, netlist=self.netlist)
        found, _, _ = predict.powerup_figures(core, trial.figures)
        other = [state for state in found["powerup"] if state != "intended"]
        trial.powerup = "intended" if not other else f"{len(other)} points elsewhere"
        if other:
            trial.missed["powerup"] = {"value": float(len(other)), "limit": 0.0, "least": False,
                                       "relative": len(other) / len(core.points)}
        return trial


# SEARCH
def search(target, grid, tables_dir, trials=None, report=None, *, netlist):
    """Run the TPE search and return the best trial and the number of power-up paths followed.

    The power-up path costs about sixty evaluations, so it is followed only on a
    trial that meets every other constraint and has a lower objective than the
    best trial found so far, since no other trial can become the pick.
    """
    import optuna

    check_grid(target, grid)
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    evaluator = Evaluator(target, grid, tables_dir, netlist)
    evaluator.preload(predict.points(grid))
    sampler = optuna.samplers.TPESampler(seed=target.seed)
    study = optuna.create_study(direction="minimize", sampler=sampler)
    best = None
    followed = 0

    def objective(trial):
        nonlocal best, followed
        params = propose(lambda name, choices: trial.suggest_categorical(name, choices), target)
        found = evaluator.evaluate(Trial(trial.number, params))
        if not found.missed and (best is None or not best.meets
                                 or found.objective < best.objective):
            evaluator.powerup(found)
            followed += 1
        best = better(best, found)
        for name in CONSTRAINTS:
            trial.set_constraint(name, _violation(found, name))
        if report:
            report(found)
        return found.objective if math.isfinite(found.objective) else 1e9

    study.optimize(objective, n_trials=trials or target.trials, n_jobs=1)
    return best, followed


def _violation(trial, name):
    if name not in trial.missed:
        return 0.0
    relative = trial.missed[name]["relative"]
    return float(relative) if math.isfinite(relative) else 1e9


def describe_miss(trial):
    """Every constraint that a trial missed, with its figure, the largest share of its bound first."""
    return "; ".join(_describe(name, entry) for name, entry in
                     sorted(trial.missed.items(), key=lambda item: -item[1]["relative"]))


def _describe(name, entry):
    if name in ("operating_point", "compensation"):
        return f"{name}: {entry['reason']}"
    if name == "gm1":
        return (f"gm1 = {entry['value']:.4g} uS at typical and 27 C, wanted within "
                f"{GM1_TOLERANCE:.0%} of {entry['limit']:.4g} uS")
    sense = "at least" if entry["least"] else "at most"
    unit = UNITS[name]
    return f"{name} = {entry['value']:.4g} {unit}, wanted {sense} {entry['limit']:.4g} {unit}"
