"""The sizing search of the cmbias core: optuna's TPE over the unit grid, each trial solved from the tables."""

import dataclasses
import functools
import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from . import compensate, model, predict, tables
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
               "pm")
POWERUP_CANDIDATES = 5       # feasible trials whose power-up path is followed, best first
PROGRESS_STEPS = 10          # progress lines over a search
RS_TOLERANCE = 0.01          # of the RS step, for the root finder
COARSE_STEPS = 10            # RS steps between the lengths of the first solve
OFF_TARGET_VIOLATION = 100.0  # above the sum of the other shortfalls of a trial at the target
UNSOLVED_VIOLATION = 1e9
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
    gm1: float = math.nan                          # S, at typical and 27 C
    gm1_error: float = math.nan
    spread: float = math.nan
    missed: dict = field(default_factory=dict)     # constraint to its figure and what was wanted
    powerup: str = "not followed"
    figures: dict = None
    reach: tuple = None                            # gm1 (S) at the longest and shortest RS

    @property
    def solved(self):
        return "operating_point" not in self.missed

    @property
    def feasible(self):
        """Every constraint met but the power-up, which is followed after the search."""
        return not self.missed

    @property
    def meets(self):
        return not self.missed and self.powerup == "intended"


def objective(gm1_error, spread):
    """The gm1 error plus the gm1*RS spread less one, both zero for a perfect core."""
    return gm1_error + (spread - 1.0)


def better(first, second):
    """The better of two trials, the first on a tie.

    A trial that meets every constraint beats one that does not, and of two
    such trials the lower objective wins. Of two that miss, a solved trial beats
    one without an operating point, one at the gm1 target beats one off it,
    and then the smaller shortfall wins, so that the miss reported for a target
    is a miss of a solved trial at that target.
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


def best_of(trials):
    """The best of trials by better(), the earliest on a tie, or None when there are none."""
    return functools.reduce(better, trials, None)


def _shortfall(trial):
    """Unsolved, off the gm1 target and by how much, and how far from the other constraints."""
    others = sum(entry["relative"] for name, entry in trial.missed.items() if name != "gm1")
    off = trial.missed.get("gm1")
    return (not trial.solved, off is not None, off["relative"] if off else 0.0, others)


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
                      resistors={"rs": Resistor(rs.model, rs.w, rs.shortest, 1)}, capacitors={})


def with_rs(params, length):
    rs = params.resistors["rs"]
    return dataclasses.replace(params, resistors={
        **params.resistors, "rs": Resistor(rs.model, rs.w, round(length, 6), rs.segments)})


def rs_lengths(rs):
    """Every RS length of the grid (um)."""
    steps = int(round((rs.longest - rs.shortest) / rs.step))
    return [round(rs.shortest + rs.step * number, 6) for number in range(steps + 1)]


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


class Unsolved(Exception):
    pass


class Evaluator:
    """Solves trials at the fifteen points, keeping the stacked tables of every size it meets."""

    def __init__(self, target, grid, tables_dir, netlist):
        self.target = target
        self.netlist = netlist
        self.grid = grid
        self.tables_dir = tables_dir
        self.stacks = {}
        self.passives = {}
        found = predict.points(grid)
        self.typical = [found[predict.pick(found, "tt", 27.0)[0]]]

    def preload(self, found):
        """Fit the stacked tables of every transistor size of the unit grid at once."""
        sizes = set()
        for choices in self.target.grid.values():
            sizes.update((choices.model, w, l) for w in choices.w for l in choices.l)
        for chosen in (found, self.typical):
            predict.load_stacks(self.grid, self.tables_dir, chosen, sorted(sizes), self.stacks)

    def cores(self, params):
        wiring = self.target.wiring
        return (predict.Core(params, self.grid, self.tables_dir, wiring=wiring,
                             stacks=self.stacks, netlist=self.netlist),
                predict.Core(params, self.grid, self.tables_dir, wiring=wiring, tempco=True,
                             stacks=self.stacks, netlist=self.netlist))

    # RS FOR THE TARGET
    def rs_curve(self, params, lengths):
        """gm1 (S) and node voltages at typical and 27 C for each RS length, in one solve."""
        count = len(lengths)
        try:
            core = predict.Core(params, self.grid, self.tables_dir, self.typical * count,
                                stacks=self.stacks, netlist=self.netlist)
            table = core.table(self.tables_dir, self.target.rs.model, self.typical[0])
            core.set_resistance("RS", [table.resistance(self.target.rs.w, length)
                                       for length in lengths])
            voltages, states, converged = core.solve(core.seed())
        except (ParamError, tables.TableError) as error:
            raise Unsolved(f"RS from {lengths[0]:g} to {lengths[-1]:g} um at typical and "
                           f"27 C: {error}") from None
        gm1 = np.where(converged, states["M1"]["gm"], np.nan)
        seeds = [{node: voltages[node][number] for node in core.nodes} for number in range(count)]
        return gm1, seeds

    def typical_gm1(self, params, length, seed):
        """gm1 (S) at typical and 27 C with RS of the given length, from a seed of node voltages."""
        try:
            core = predict.Core(with_rs(params, length), self.grid, self.tables_dir, self.typical,
                                stacks=self.stacks, netlist=self.netlist)
            voltages, states, converged = core.solve(
                {node: np.array([seed[node]]) for node in core.nodes})
        except (ParamError, tables.TableError) as error:
            raise Unsolved(f"RS of {length:g} um at typical and 27 C: {error}") from None
        if not converged[0]:
            raise Unsolved(f"no operating point at typical and 27 C with RS of {length:g} um "
                           f"in {predict.ITERATIONS} Newton steps")
        return float(states["M1"]["gm"][0])

    def fit_rs(self, trial):
        """Put RS on the grid length that meets the gm1 target at typical and 27 C.

        gm1 falls as RS grows. One solve over a coarse ladder of lengths finds
        the interval where gm1 crosses the target, or shows that the ends of
        the grid do not bracket it, and brentq then solves within that
        interval, each solve seeded from the ladder. Returns whether the
        target is bracketed, with the trial's RS set to the root's grid length,
        or else to the nearer end.
        """
        rs = self.target.rs
        lengths = rs_lengths(rs)
        ladder = lengths[::COARSE_STEPS]
        if ladder[-1] != lengths[-1]:
            ladder.append(lengths[-1])
        wanted = self.target.gm1
        gm1, seeds = self.rs_curve(trial.params, ladder)
        for end in (0, -1):
            if not np.isfinite(gm1[end]):
                raise Unsolved(f"no operating point at typical and 27 C with RS of "
                               f"{ladder[end]:g} um in {predict.ITERATIONS} Newton steps")
        trial.reach = (float(gm1[-1]), float(gm1[0]))
        if not gm1[-1] <= wanted <= gm1[0]:
            trial.params = with_rs(trial.params, lengths[0] if wanted > gm1[0] else lengths[-1])
            return False

        # the crossing at the longest RS, where the current is least
        above = np.flatnonzero(np.isfinite(gm1) & (gm1 >= wanted))
        upper = int(above[-1])
        lower = upper + 1 if upper + 1 < len(ladder) else upper
        while not np.isfinite(gm1[lower]):
            lower += 1

        def error(length):
            nearest = min((upper, lower), key=lambda number: abs(ladder[number] - length))
            return math.log(self.typical_gm1(trial.params, length, seeds[nearest]) / wanted)

        if gm1[upper] == wanted:
            root = ladder[upper]
        else:
            root = brentq(error, ladder[upper], ladder[lower], xtol=RS_TOLERANCE * rs.step)
        trial.params = with_rs(trial.params, lengths[int(round((root - lengths[0]) / rs.step))])
        return True

    # TRIAL
    def evaluate(self, trial):
        """Fill in the trial's RS, objective and the constraints it misses, all but the power-up."""
        try:
            bracketed = self.fit_rs(trial)
        except Unsolved as error:
            return _unsolved(trial, str(error))
        if not bracketed:
            # RS sits at the nearer end, which may still be within the tolerance
            gm1 = trial.reach[1] if self.target.gm1 > trial.reach[1] else trial.reach[0]
            if not self._gm1(trial, gm1):
                return trial

        try:
            plain, heated = self.cores(trial.params)
            op = plain.operating_point()
            # RS's temperature coefficient moves the solution a little, and RZ
            # and CC carry no current, so both solves start from the plain one
            heated_op = heated.operating_point(op.voltages)
            margins = predict.startup(plain, op)
        except (ParamError, tables.TableError) as error:
            return _unsolved(trial, str(error))
        try:
            trial.params = compensate.compensate(trial.params, op, self.grid, self.tables_dir,
                                                 self.target.wiring, self.passives).params
            compensated = predict.Core(trial.params, self.grid, self.tables_dir,
                                       wiring=self.target.wiring, stacks=self.stacks,
                                       netlist=self.netlist)
            figures = compensated.operating_point(op.voltages).figures()
        except compensate.CompensationError as error:
            trial.missed["compensation"] = {"value": math.nan, "limit": math.nan,
                                            "least": True, "relative": math.inf,
                                            "reason": str(error)}
            return trial
        except (ParamError, tables.TableError) as error:
            return _unsolved(trial, str(error))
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
        self._gm1(trial, figures["gm1_us"][typical] * 1e-6)
        trial.spread = float(np.max(gm1rs) / np.min(gm1rs))
        trial.objective = objective(trial.gm1_error, trial.spread)
        trial.figures = figures
        return trial

    def _gm1(self, trial, gm1):
        """Record the trial's gm1 (S) at typical and 27 C, and whether it is at the target."""
        trial.gm1 = float(gm1)
        trial.gm1_error = abs(trial.gm1 / self.target.gm1 - 1.0)
        if trial.gm1_error <= GM1_TOLERANCE:
            return True
        trial.missed["gm1"] = {"value": trial.gm1 * 1e6, "limit": self.target.gm1 * 1e6,
                               "least": None, "relative": trial.gm1_error - GM1_TOLERANCE}
        return False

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


def _unsolved(trial, reason):
    trial.missed["operating_point"] = {"value": math.nan, "limit": math.nan, "least": True,
                                       "relative": math.inf, "reason": reason}
    return trial


# REACH OF THE GRID
def reach(target, grid, tables_dir):
    """The gm1 (S) that any core on the grid's RS can have at typical and 27 C, at most.

    gm1*RS lies near the square law's 2*sqrt(K)*(sqrt(K) - 1). It is below that
    in strong inversion, where the shortest RS of the committed grid gives 0.75
    of it, and it never exceeds the weak-inversion K*ln(K), because gm/ID
    cannot exceed 1/UT. The lower end therefore takes half the square law at
    the longest RS, and the upper end K*ln(K) at the shortest.
    """
    table = tables.open_table(grid, tables_dir, target.rs.model, "tt", 27.0)
    shortest = table.resistance(target.rs.w, target.rs.shortest)
    longest = table.resistance(target.rs.w, target.rs.longest)
    square = model.gm1_rs(target.k)
    return square / 2.0 / longest, target.k * math.log(target.k) / shortest


def check_reach(target, grid, tables_dir):
    low, high = reach(target, grid, tables_dir)
    if not low <= target.gm1 <= high:
        raise SearchError(
            f"{target.path} [target]: gm1_us = {target.gm1 * 1e6:.4g} is outside the "
            f"{low * 1e6:.4g} to {high * 1e6:.4g} uS that K = {target.k} can reach with RS "
            f"of {target.rs.shortest:g} to {target.rs.longest:g} um at {target.rs.w:g} um")


# SEARCH
@dataclass
class Result:
    best: Trial
    trials: list
    followed: int


def search(target, grid, tables_dir, trials=None, report=None, progress=None, *, netlist):
    """Run the TPE search over the device sizes, with RS solved in each trial.

    The power-up path costs about sixty evaluations, so it is followed after
    the search, on the feasible trials in order of their objective, until one
    reaches the intended state at every point or POWERUP_CANDIDATES have failed.
    progress is called with the trials done, the feasible count and the best
    objective, PROGRESS_STEPS times over the search.
    """
    import optuna

    check_grid(target, grid)
    count = trials or target.trials
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    evaluator = Evaluator(target, grid, tables_dir, netlist)
    evaluator.preload(predict.points(grid))
    sampler = optuna.samplers.TPESampler(seed=target.seed)
    study = optuna.create_study(direction="minimize", sampler=sampler)
    done = []
    marks = {math.ceil(count * step / PROGRESS_STEPS) for step in range(1, PROGRESS_STEPS + 1)}

    def run(trial):
        params = propose(lambda name, choices: trial.suggest_categorical(name, choices), target)
        found = evaluator.evaluate(Trial(trial.number, params))
        done.append(found)
        for name in CONSTRAINTS:
            trial.set_constraint(name, _violation(found, name))
        if report:
            report(found)
        if progress and len(done) in marks:
            feasible = [each.objective for each in done if each.feasible]
            progress(len(done), count, len(feasible), min(feasible, default=math.nan))
        if math.isfinite(found.objective):
            return found.objective
        return 1.0 + found.gm1_error if math.isfinite(found.gm1_error) else 1e9

    study.optimize(run, n_trials=count, n_jobs=1)

    followed = 0
    candidates = sorted((each for each in done if each.feasible),
                        key=lambda each: (each.objective, each.number))
    for candidate in candidates[:POWERUP_CANDIDATES]:
        evaluator.powerup(candidate)
        followed += 1
        if candidate.meets:
            break
    if not any(each.meets for each in candidates):
        for candidate in candidates[POWERUP_CANDIDATES:]:
            candidate.missed["powerup"] = {
                "value": math.nan, "limit": 0.0, "least": False, "relative": math.inf,
                "reason": f"not followed, as the power-up of the best {POWERUP_CANDIDATES} "
                          f"feasible trials was"}
    return Result(best_of(done), done, followed)


def _violation(trial, name):
    """The constraint's value for TPE, in the order of better().

    TPE ranks trials that miss by the sum of these values, so a trial off the
    gm1 target is put behind every trial at it, and an unsolved one behind
    both. Without the offset the trials whose current the start-up helper
    holds, off the target by 0.1 to 0.4 of it, ranked ahead of trials at the
    target, and TPE kept drawing them.
    """
    if name not in trial.missed:
        return 0.0
    relative = trial.missed[name]["relative"]
    if not math.isfinite(relative):
        return UNSOLVED_VIOLATION
    return float(relative) + (OFF_TARGET_VIOLATION if name == "gm1" else 0.0)


# MESSAGES
def failure(result, target):
    """Why no trial meets every constraint: the gm1 target, the gm1 reached, and the best miss."""
    solved = [each for each in result.trials if each.solved]
    at_target = [each for each in solved if each.reach and "gm1" not in each.missed]
    wanted = f"gm1 = {target.gm1 * 1e6:.4g} uS within {GM1_TOLERANCE:.0%} at typical and 27 C"
    parts = [f"{len(at_target)} of {len(result.trials)} trials reached {wanted}" if at_target
             else f"no trial of {len(result.trials)} reached {wanted}"]
    reached = [value for each in solved if each.reach for value in each.reach]
    if reached:
        parts.append(f"the solved trials reached {min(reached) * 1e6:.4g} to "
                     f"{max(reached) * 1e6:.4g} uS there between them, with RS from "
                     f"{target.rs.shortest:g} to {target.rs.longest:g} um")
        if not at_target:
            nearest = min((each for each in solved if each.reach),
                          key=lambda each: (each.gm1_error, each.number))
            parts.append(f"the nearest, trial {nearest.number}, reached "
                         f"{nearest.gm1 * 1e6:.4g} uS with RS of "
                         f"{nearest.params.resistors['rs'].l:g} um")
    else:
        first = result.trials[0] if result.trials else None
        reason = first.missed["operating_point"]["reason"] if first else "no trials were run"
        parts.append(f"no trial was solved (trial 0: {reason})")
    if at_target:
        best = best_of(at_target)
        parts.append(f"the best trial at the target, trial {best.number}, misses "
                     f"{describe_miss(best)}")
    return "; ".join(parts)


def describe_miss(trial):
    """Every constraint that a trial missed, with its figure, the largest share of its bound first."""
    return "; ".join(_describe(name, entry) for name, entry in
                     sorted(trial.missed.items(), key=lambda item: -item[1]["relative"]))


def _describe(name, entry):
    if "reason" in entry:
        return f"{name}: {entry['reason']}"
    if name == "gm1":
        return (f"gm1 = {entry['value']:.4g} uS at typical and 27 C, wanted within "
                f"{GM1_TOLERANCE:.0%} of {entry['limit']:.4g} uS")
    sense = "at least" if entry["least"] else "at most"
    unit = UNITS[name]
    return f"{name} = {entry['value']:.4g} {unit}, wanted {sense} {entry['limit']:.4g} {unit}"
