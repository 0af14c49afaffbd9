"""Operating point, loop gain and start-up figures of the cmbias core from the device tables."""

from dataclasses import dataclass

import numpy as np

from . import cmbias, kit as kits, model, tables
from .measure import MeasureError, loop_margins
from .network import GROUND, Network, tian_loop_gain
from .params import ParamError

SINK = 0.6                 # V, the dc bench's IOUT sink
STEP = 0.1                 # V, largest Newton step of a node
ITERATIONS = 200
TOLERANCE = 1e-7           # V, Newton converged when no node moves more
CUT_STEP = 0.01            # V, of pg while the loop is cut there
POWERUP_STEP = 0.01        # V, the dc bench's VDD step
PATH_ITERATIONS = 20       # Newton steps of one supply step
PATH_HALVINGS = 4          # of a supply step that does not converge
POWERUP_MATCH = 0.01       # power-up IOUT within 1% of the intended one
DISTINCT = 1e-3            # V, two solutions differ when a node moves more
LOOP_FREQUENCIES = np.logspace(0, 9, 181)
FIGURES = ("iout_ua", "gm1_us", "gm1rs", "tail_vds_v", "isupply_ua", "pm_deg")
POWERUP_FIGURES = ("iout_powerup_ua", "isupply_powerup_ua")

# CHARGE MATRIX
# Each terminal pair of Network.mos, as the sense and name of a tables' capacitance
CHARGE_MATRIX = {
    ("g", "g"): (1.0, "cgg"), ("g", "d"): (-1.0, "cgd"), ("g", "s"): (-1.0, "cgs"),
    ("d", "g"): (-1.0, "cdg"), ("d", "d"): (1.0, "cdd"), ("d", "s"): (-1.0, "cds"),
    ("s", "g"): (-1.0, "csg"), ("s", "d"): (-1.0, "csd"), ("s", "s"): (1.0, "css"),
}

# MARKS OF THE SPECIFICATION
# Predicted figure and the figure of the rows that mark it. The dc rows read IOUT
# and the supply after VDD is swept up from 0 V, which the power-up figures model.
MARKED = {
    "iout_ua": "dc.iout_ua",
    "isupply_ua": "dc.isupply_ua",
    "pm_deg": "loop.pm_deg",
    "iout_powerup_ua": "dc.iout_ua",
    "isupply_powerup_ua": "dc.isupply_ua",
}


class PredictError(ParamError):
    pass


@dataclass(frozen=True)
class Point:
    corner: kits.Corner
    temp: float

    def describe(self):
        return f"{self.corner.name} {self.temp:g} C"


def points(grid):
    return [Point(corner, temp) for corner in grid.corners for temp in grid.temps]


def pick(found, corner=None, temp=None):
    """Indices of the points of one corner and temperature, or of all of them."""
    chosen = [number for number, point in enumerate(found)
              if (corner is None or point.corner.name == corner)
              and (temp is None or abs(point.temp - temp) < 1e-9)]
    if not chosen:
        raise PredictError(f"no point at corner {corner or 'any'} and "
                           f"{'any temperature' if temp is None else f'{temp:g} C'}")
    return chosen


# DEVICES
def _size(array):
    """W and L of an array in um."""
    values = dict(array.values)
    return float(values["w"]), float(values["l"])


class Mos:
    """One array of the core, with its stacked table across the points."""

    def __init__(self, array, stack, sign):
        self.name = array.name
        self.drain, self.gate, self.source, self.bulk = array.nodes
        self.stack = stack
        self.sign = sign
        self.units = array.units
        self.unit_width = _size(array)[0] * 1e-6             # m
        self.width = array.units * self.unit_width          # m, all units
        self.geometry = {key: float(value) for key, value in array.geometry}   # um², um

    def evaluate(self, voltages):
        """Drain current (drain to source, A) and its conductances at the node voltages.

        Below the tables' least |VDS| the device is taken as a linear resistor
        through the origin, which deep triode is. Drain and source swap when the
        drain falls below the source, as the kit's devices are symmetric.
        """
        sign = self.sign
        drain, gate, source, bulk = (voltages[node] for node in
                                     (self.drain, self.gate, self.source, self.bulk))
        swapped = sign * (drain - source) < 0
        low = np.where(swapped, drain, source)
        high = np.where(swapped, source, drain)
        vgs = sign * (gate - low)
        vds = sign * (high - low)
        vsb = sign * (low - bulk)
        floor = self.stack.least_vds
        table_vds = np.maximum(vds, floor)
        found = self.stack.evaluate(vgs[:, None], table_vds[:, None], vsb[:, None])
        found = {name: value[:, 0] for name, value in found.items()}

        # Below the tables' least VGS the device is deeper in weak inversion, so
        # its current keeps falling at the edge's gm/ID instead of holding there.
        # A forward-biased body (VSB below the axis, as MOUT has while VDD is
        # below the IOUT sink) raises it at the edge's gmb/ID alike.
        axes = self.stack.axes
        below = np.minimum(vgs - axes[0][0], 0.0)
        forward = np.minimum(vsb - axes[2][0], 0.0)
        current = found["id_per_w"] * self.width * np.exp(found["gm_id"] * below
                                                          - found["gmb_id"] * forward)
        scale = np.where(vds < floor, vds / floor, 1.0)
        gm = found["gm_id"] * current * scale
        gmb = found["gmb_id"] * current * scale
        gds = np.where(vds < floor, current / floor, found["gds_id"] * current)
        current = current * scale
        return {
            "current": np.where(swapped, -1.0, 1.0) * sign * current,
            "swapped": swapped, "vgs": vgs, "vds": vds, "vsb": vsb,
            "gm": gm, "gds": gds, "gmb": gmb, "vth": found["vth"],
        }

    def charges(self, state):
        """Capacitances (F) of all units at a solved state, under the tables' names.

        The off-diagonal ones carry their sign turned, as the tables hold them.
        A drain or source for which the netlist gives its area and perimeter
        gets the junction of that geometry, and otherwise the tables' own.
        """
        vds = np.maximum(state["vds"], self.stack.least_vds)
        found = self.stack.charges(state["vgs"][:, None], vds[:, None], state["vsb"][:, None])
        values = {name.removesuffix("_per_w"): value[:, 0] * self.width
                  for name, value in found.items()}
        values["cdd"] = values["cdd"] + self._junction("ad", "pd", state["vds"] + state["vsb"])
        values["css"] = values["css"] + self._junction("as", "ps", state["vsb"])
        return values

    def _junction(self, area, perimeter, reverse):
        """What a drawn diffusion adds to the tables' junction (F), or 0 where none is given."""
        if area not in self.geometry or perimeter not in self.geometry:
            return 0.0
        return self.units * self.stack.junction(reverse, self.geometry[area] * 1e-12,
                                                self.geometry[perimeter] * 1e-6, self.unit_width)

    def check(self, state):
        """Refuse a solution that the tables do not cover."""
        self.stack.check(state["vgs"][:, None],
                         np.maximum(state["vds"], self.stack.least_vds)[:, None],
                         state["vsb"][:, None])


@dataclass
class Passive:
    name: str
    a: str
    b: str
    value: np.ndarray          # ohm, or F for a capacitor
    capacitor: bool = False
    segments: int = 1
    bulk: str = None
    ends: np.ndarray = None    # F, from the first and the second end of a segment to the bulk


def stack_points(found):
    return tuple((point.corner.name, point.temp) for point in found)


def load_stacks(grid, tables_dir, found, sizes, stacks):
    """Stacked tables over the points of every (model, w, l) not yet in stacks.

    Each table file is read once for all the sizes, as reading it costs more
    than fitting one size.
    """
    key_points = stack_points(found)
    wanted = {}
    for device, w, l in sizes:
        if (device, w, l, key_points) not in stacks:
            wanted.setdefault(device, {}).setdefault(w, set()).add(l)
    for device, widths in wanted.items():
        opened = {}
        for point in found:
            found_tables = tables.open_mos_tables(
                grid, tables_dir, device, point.corner.name, point.temp,
                {w: sorted(lengths) for w, lengths in widths.items()})
            for w, table in found_tables.items():
                opened.setdefault(w, []).append(table)
        for w, lengths in widths.items():
            for l in lengths:
                stacks[(device, w, l, key_points)] = tables.MosStack(opened[w], l)
    return stacks


class Core:
    """A core at every corner and temperature point of the specification.

    The devices and their nets come from netlist (a netlist.Netlist of the
    sized schematic), their sizes from params. wiring maps nets to their wiring
    capacitance to ground (F), which the loop carries. With tempco the
    resistors follow the kit's temperature coefficients, which ngspice does not
    apply to them. stacks is a dictionary that keeps the stacked tables of each
    transistor size for later cores.
    """

    def __init__(self, params, grid, tables_dir, found=None, wiring=None, tempco=False,
                 stacks=None, *, netlist):
        self.params = params
        self.grid = grid
        self.points = found or points(grid)
        self.wiring = dict(wiring or {})
        self.tempco = tempco
        if params.kit != grid.kit:
            raise PredictError(f"the parameters are for kit {params.kit}, the tables for {grid.kit}")
        self.vdd = np.array([self._vdd(point) for point in self.points])
        self.netlist = netlist
        self.arrays = cmbias.sized(netlist, params)

        # A point may repeat, to solve one corner at several values of a resistor
        # at once, and its tables are then fitted once.
        stacks = {} if stacks is None else stacks
        self.opened = stacks
        keys = stack_points(self.points)
        unique = list(dict.fromkeys(keys))
        key_points = tuple(unique)
        rows = None if len(unique) == len(keys) else [unique.index(key) for key in keys]
        load_stacks(grid, tables_dir, [self.points[keys.index(key)] for key in unique],
                    [(array.model, *_size(array)) for array in self.arrays
                     if array.model in grid.mos["devices"]], stacks)

        self.mos, self.passives = [], []
        for array in self.arrays:
            if array.model in grid.mos["devices"]:
                stack = stacks[(array.model, *_size(array), key_points)]
                if rows is not None:
                    stack = stack.repeated(rows)
                self.mos.append(Mos(array, stack, tables._sign(array.model)))
            elif array.chain:
                self.passives.append(Passive(array.name, array.nodes[0], array.nodes[1],
                                             self._chain(array, tables_dir), False,
                                             array.units, array.nodes[2], self._ends(array)))
            else:
                capacitance = self._capacitance(array.model, *_size(array), tables_dir)
                self.passives.append(Passive(array.name, *array.nodes,
                                             array.units * capacitance, True))
        for net in self.wiring:
            if net not in {node for array in self.arrays for node in array.nodes}:
                raise PredictError(f"wiring capacitance on {net}, which the core does not have")

        self.fixed = {"VDD": self.vdd, "VSS": np.zeros(len(self.points)),
                      "IOUT": np.full(len(self.points), SINK)}
        nets = []
        for device in self.mos:
            nets += [device.drain, device.gate, device.source, device.bulk]
        for passive in self.passives:
            if not passive.capacitor:
                nets += [passive.a, passive.b]
        self.nodes = [net for net in dict.fromkeys(nets) if net not in self.fixed]

    def _vdd(self, point):
        if point.corner.vdd is None:
            raise PredictError(f"corner {point.corner.name} gives no vdd")
        return point.corner.vdd

    def _chain(self, array, tables_dir):
        resistor = self.params.resistors[array.name.lower()]
        values = []
        for point in self.points:
            table = self.table(tables_dir, resistor.model, point)
            value = array.units * table.resistance(resistor.w, resistor.l)
            if self.tempco:
                body, head = kits.resistor_factors(self.params.kit, resistor.model,
                                                   point.corner.res, point.temp)
                end, _ = table.end_and_body(resistor.w)
                value = value * body + array.units * end * (head - body)
            values.append(value)
        return np.array(values)

    def _ends(self, array):
        resistor = self.params.resistors[array.name.lower()]
        return np.array([kits.resistor_end_capacitance(self.params.kit, resistor.model,
                                                       point.corner, resistor.w, resistor.l)
                         for point in self.points]).T

    def _capacitance(self, device, w, l, tables_dir):
        return np.array([self.table(tables_dir, device, point).capacitance(w, l)
                         for point in self.points])

    def table(self, tables_dir, device, point):
        """A passive's table at one point, read once for every core that shares the stacks."""
        key = ("passive", str(tables_dir), device, point.corner.name, point.temp)
        if key not in self.opened:
            self.opened[key] = tables.open_table(self.grid, tables_dir, device,
                                                 point.corner.name, point.temp)
        return self.opened[key]

    def resistance(self, name):
        return next(passive.value for passive in self.passives if passive.name == name)

    def set_resistance(self, name, values):
        """Give a resistor its own value (ohm) at each point."""
        values = np.asarray(values, dtype=float)
        if values.shape != (len(self.points),):
            raise PredictError(f"{len(self.points)} values of {name} wanted, got {values.shape}")
        next(passive for passive in self.passives if passive.name == name).value = values

    # DC SOLUTION
    def _residual(self, voltages, nodes=None):
        """KCL residual (A, current leaving each node) and its Jacobian over the nodes."""
        nodes = self.nodes if nodes is None else nodes
        count, size = len(self.points), len(nodes)
        index = {node: number for number, node in enumerate(nodes)}
        residual = np.zeros((count, size))
        jacobian = np.zeros((count, size, size))
        states = {}

        def put(node, current):
            if node in index:
                residual[:, index[node]] += current

        def derivative(row, column, value):
            if row in index and column in index:
                jacobian[:, index[row], index[column]] += value

        for device in self.mos:
            state = device.evaluate(voltages)
            states[device.name] = state
            current = state["current"]
            put(device.drain, current)
            put(device.source, -current)

            # d(current)/d(terminal voltage), taken between the terminals in the
            # roles they play; the sense flips when drain and source are swapped
            gm, gds, gmb = state["gm"], state["gds"], state["gmb"]
            swapped = state["swapped"]
            sense = np.where(swapped, -1.0, 1.0)
            by_drain = np.where(swapped, -(gm + gds + gmb), gds)
            by_source = np.where(swapped, gds, -(gm + gds + gmb))
            terms = {}
            for node, value in ((device.gate, gm), (device.bulk, gmb),
                                (device.drain, by_drain), (device.source, by_source)):
                terms[node] = terms.get(node, 0.0) + value
            for node, value in terms.items():
                derivative(device.drain, node, sense * value)
                derivative(device.source, node, -sense * value)

        for passive in self.passives:
            if passive.capacitor:
                continue
            conductance = 1.0 / passive.value
            current = (voltages[passive.a] - voltages[passive.b]) * conductance
            put(passive.a, current)
            put(passive.b, -current)
            derivative(passive.a, passive.a, conductance)
            derivative(passive.a, passive.b, -conductance)
            derivative(passive.b, passive.b, conductance)
            derivative(passive.b, passive.a, -conductance)
        return residual, jacobian, states

    def seed(self):
        """Node voltages from the square law, which only starts the Newton solve."""
        count = len(self.points)
        rs = self.resistance("RS")
        gm1 = model.gm1_rs(self.params.k) / rs
        m1 = next(device for device in self.mos if device.name == "M1")
        grid = np.linspace(0.3, 1.0, 71)
        found = m1.stack.evaluate(np.tile(grid, (count, 1)), np.tile(grid, (count, 1)),
                                  np.zeros((count, len(grid))))
        gm = found["gm_id"] * found["id_per_w"] * m1.width
        vbn = np.array([np.interp(target, row, grid) for target, row in zip(gm1, gm)])
        current = np.array([np.interp(target, row_gm, row_id) for target, row_gm, row_id
                            in zip(gm1, gm, found["id_per_w"] * m1.width)]) / self.params.k
        guess = {"VBN": vbn, "d2": vbn, "s2": current * rs, "pg": self.vdd - 0.6,
                 "da": self.vdd - 0.6, "tail": np.full(count, 0.15), "su": np.full(count, 0.01)}
        return {node: np.array(guess.get(node, vbn), dtype=float) for node in self.nodes}

    def solve(self, seed, vdd=None, iterations=ITERATIONS):
        """Newton's method from the seed at the given supplies (the corners' own by default).

        Returns the node voltages, the device states and which points converged.
        """
        supply = self.vdd if vdd is None else np.asarray(vdd, dtype=float)
        voltages = {**self.fixed, "VDD": supply,
                    **{node: np.array(seed[node], dtype=float) for node in self.nodes}}
        return self._newton(voltages, self.nodes, iterations)

    def _newton(self, voltages, nodes, iterations=ITERATIONS):
        voltages = dict(voltages)
        for _ in range(iterations):
            residual, jacobian, states = self._residual(voltages, nodes)
            step = np.linalg.solve(jacobian, -residual[..., None])[..., 0]
            largest = np.max(np.abs(step), axis=1)
            converged = largest < TOLERANCE
            if converged.all():
                break
            step *= np.minimum(1.0, STEP / np.maximum(largest, 1e-30))[:, None]
            for number, node in enumerate(nodes):
                voltages[node] = voltages[node] + step[:, number]
        _, _, states = self._residual(voltages, nodes)
        return voltages, states, converged

    def refusal(self, states, number):
        """Why the tables do not cover the solution at one point, or None."""
        for device in self.mos:
            state = states[device.name]
            table = device.stack.tables[number]
            query = (float(state["vgs"][number]),
                     float(max(state["vds"][number], device.stack.least_vds)),
                     float(state["vsb"][number]))
            try:
                table._bounds(*query)
                table._check(device.stack.l, *query)
            except tables.TableError as error:
                return f"{device.name}: {error}"
        return None

    def operating_point(self, seed=None):
        """The solution from the square-law seed, with the nodes that seed gives taken from it."""
        start = self.seed()
        start.update({node: seed[node] for node in self.nodes if node in (seed or {})})
        voltages, states, converged = self.solve(start)
        if not converged.all():
            worst = int(np.argmin(converged))
            raise PredictError(f"the operating point did not converge in {ITERATIONS} Newton "
                               f"steps at {self.points[worst].describe()}")
        for device in self.mos:
            device.check(states[device.name])
        return OperatingPoint(self, voltages, states)

    def powerup(self, step=POWERUP_STEP):
        """Follow VDD up from 0 V to each corner's supply, each solve seeded from the last.

        The supply passes every multiple of the step. A step that does not
        converge is retried from the last solution in halves, down to a
        sixty-fourth, as a simulator steps its sources. Returns the operating
        point at the end of the path and, for each point, None or the reason
        why the path could not be followed there.
        """
        count = len(self.points)
        voltages = {node: np.zeros(count) for node in self.nodes}
        supply = np.zeros(count)
        size = np.full(count, step)
        lost = [None] * count
        stuck = np.zeros(count, dtype=bool)
        stuck_at = np.zeros(count)
        while True:
            going = (supply < self.vdd - 1e-9) & np.array([reason is None for reason in lost])
            active = going & ~stuck
            if not active.any():
                if not stuck.any():
                    break
                self._jump(voltages, supply, stuck, stuck_at, lost, step)
                size = np.where(stuck, step, size)
                stuck[:] = False
                continue
            grid = (np.floor(supply / step + 1e-6) + 1) * step
            target = np.where(active, np.minimum(np.minimum(supply + size, grid), self.vdd), supply)
            trial, states, converged = self.solve(voltages, target, PATH_ITERATIONS)
            gaps = np.zeros(count, dtype=bool)
            for device in self.mos:
                state = states[device.name]
                found = device.stack.gaps(state["vgs"], state["vds"], state["vsb"])
                for point in np.flatnonzero(found & converged & active & ~gaps):
                    lost[point] = (f"{device.name} crosses flagged points of its table at "
                                   f"VDD = {target[point]:.3f} V")
                gaps |= found
            accepted = active & converged & ~gaps
            for node in self.nodes:
                voltages[node] = np.where(accepted, trial[node], voltages[node])
            supply = np.where(accepted, target, supply)
            size = np.where(accepted, np.minimum(size * 2, step),
                            np.where(active & ~converged, size / 2, size))
            halted = active & ~converged & (size < step / 2**PATH_HALVINGS)
            stuck |= halted
            stuck_at = np.where(halted, target, stuck_at)
        voltages, states, _ = self.solve(voltages)
        for point in range(count):
            if lost[point] is None:
                refused = self.refusal(states, point)
                if refused:
                    lost[point] = f"the end of the path leaves the tables ({refused})"
        return OperatingPoint(self, voltages, states), lost

    def _jump(self, voltages, supply, stuck, stuck_at, lost, step):
        """Carry each stuck point of the power-up path across the fold where its branch ends.

        Beyond a fold the simulator jumps to another state. The path does so
        too where exactly one state lies beyond, and is lost otherwise. The
        stuck points are taken together, as the cut that finds the states
        costs as much for all points as for one.
        """
        # the points that are not stuck are cut too, at a supply that keeps the cut short
        beyond = self.solutions(np.where(stuck, stuck_at, np.max(stuck_at[stuck])))
        for point in np.flatnonzero(stuck):
            if len(beyond[point]) == 1:
                for node in self.nodes:
                    voltages[node][point] = beyond[point][0][node]
                supply[point] = stuck_at[point]
            else:
                lost[point] = (f"no convergence in {PATH_ITERATIONS} Newton steps at "
                               f"VDD = {stuck_at[point]:.3f} V, also in steps of "
                               f"{step / 2**PATH_HALVINGS * 1e3:.2g} mV, with "
                               f"{len(beyond[point])} operating points there")

    def high_seed(self):
        """pg near VSS and VBN near VDD, where the mirror is fully on."""
        count = len(self.points)
        high = {"VBN": self.vdd - 0.1, "d2": self.vdd - 0.1, "pg": np.full(count, 0.1),
                "da": self.vdd - 0.3, "tail": self.vdd - 0.6, "su": np.full(count, 0.0)}
        return {node: np.array(high.get(node, self.vdd - 0.1), dtype=float)
                for node in self.nodes}

    def zero_seed(self, vdd=None):
        """Every device off: pg at VDD and the NMOS gates at VSS."""
        count = len(self.points)
        supply = self.vdd if vdd is None else vdd
        zero = {"pg": supply, "da": supply, "su": supply}
        return {node: np.array(zero.get(node, np.zeros(count)), dtype=float)
                for node in self.nodes}

    def leaving(self, voltages, states, net):
        """DC current leaving a net through the devices and resistors on it (A)."""
        total = np.zeros(len(self.points))
        for device in self.mos:
            current = states[device.name]["current"]
            total += np.where(device.drain == net, current, 0.0)
            total -= np.where(device.source == net, current, 0.0)
        for passive in self.passives:
            if passive.capacitor or net not in (passive.a, passive.b):
                continue
            current = (voltages[passive.a] - voltages[passive.b]) / passive.value
            total += current if passive.a == net else -current
        return total

    def solutions(self, vdd=None):
        """The distinct operating points that the cut's seeds converge to, at the given supplies."""
        supply = self.vdd if vdd is None else np.asarray(vdd, dtype=float)
        count = len(self.points)
        seeds, _ = self.cut(vdd=supply)
        found = [[] for _ in range(count)]
        for rank in range(max([len(row) for row in seeds] + [0])):
            seed = {node: np.array([row[rank][node] if rank < len(row) else 0.0
                                    for row in seeds]) for node in self.nodes}
            voltages, _, converged = self.solve(seed, supply)
            for point in range(count):
                if rank >= len(seeds[point]) or not converged[point]:
                    continue
                nodes = {node: float(voltages[node][point]) for node in self.nodes}
                if not any(max(abs(nodes[node] - other[node]) for node in self.nodes) < DISTINCT
                           for other in found[point]):
                    found[point].append(nodes)
        return found

    def cut(self, step=CUT_STEP, vdd=None):
        """Seeds at every sign change of the current leaving pg, with pg held and swept.

        With pg held, every other node follows from it alone, so the core's
        operating points are exactly the zeros of the current that the rest of
        the circuit draws from pg. pg is swept down from VDD, each solve seeded
        from the last, and the state on each side of a zero seeds a full solve.
        Returns, for each point, a list of seeds and the pg values that did not
        converge.
        """
        count = len(self.points)
        supply = self.vdd if vdd is None else np.asarray(vdd, dtype=float)
        others = [node for node in self.nodes if node != "pg"]
        voltages = {**self.fixed, "VDD": supply, **self.zero_seed(supply)}
        seeds = [[] for _ in range(count)]
        lost = [[] for _ in range(count)]
        before = None
        for pg in np.arange(np.max(supply), -step / 2, -step):
            voltages["pg"] = np.minimum(pg, supply)
            voltages, states, converged = self._newton(voltages, others)
            drawn = self.leaving(voltages, states, "pg")
            for point in np.flatnonzero(~converged):
                lost[point].append(float(voltages["pg"][point]))
            if before is not None:
                last_drawn, last_voltages = before
                for point in np.flatnonzero(np.sign(drawn) != np.sign(last_drawn)):
                    share = last_drawn[point] / (last_drawn[point] - drawn[point])
                    seeds[point].append({node: last_voltages[node][point] + share * (
                        voltages[node][point] - last_voltages[node][point])
                        for node in self.nodes})
            before = (drawn, dict(voltages))
        return seeds, lost

    def operating_points(self, powerup=None, lost=None):
        """The distinct solutions from the fixed seeds, the cut's seeds and the power-up point.

        Returns, for each point, every distinct solution (its IOUT in uA and its
        node voltages) in ascending IOUT, the names of the fixed seeds that did
        not converge, and the pg values at which the cut did not converge.
        """
        count = len(self.points)
        found = [[] for _ in range(count)]
        failed = [[] for _ in range(count)]
        solutions = []
        for name, seed in (("zero", self.zero_seed()), ("intended", self.seed()),
                           ("high", self.high_seed())):
            solutions.append((name, *self.solve(seed)))
        seeds, lost = self.cut()
        fallback = self.seed()
        for rank in range(max(len(row) for row in seeds)):
            seed = {node: np.array([row[rank][node] if rank < len(row) else fallback[node][point]
                                    for point, row in enumerate(seeds)])
                    for node in self.nodes}
            solutions.append(("cut", *self.solve(seed)))
        if powerup is not None:
            followed = np.array([reason is None for reason in (lost or [None] * count)])
            solutions.append(("powerup", powerup.voltages, powerup.states, followed))
        for name, voltages, states, converged in solutions:
            iout = -states["MOUT"]["current"] * 1e6
            for point in range(count):
                if not converged[point]:
                    if name not in ("cut", "powerup"):
                        failed[point].append(name)
                    continue
                nodes = np.array([voltages[node][point] for node in self.nodes])
                if not any(np.max(np.abs(nodes - other)) < DISTINCT for other, _ in found[point]):
                    found[point].append((nodes, float(iout[point])))
        solutions = [[{"iout_ua": current, **dict(zip(self.nodes, nodes))}
                      for nodes, current in sorted(row, key=lambda pair: pair[1])]
                     for row in found]
        return solutions, failed, lost

    # SMALL-SIGNAL LOOP
    def loop_network(self, op):
        """The core's small-signal network, with Tian's probe in series with the drivers of pg."""
        network = Network()
        ground = set(self.fixed)

        def node(net):
            return GROUND if net in ground else net

        for device in self.mos:
            state = op.states[device.name]
            drain, source = device.drain, device.source
            if "pg" in (drain, source) and device.gate != "pg":
                drain = "pg_driver" if drain == "pg" else drain
                source = "pg_driver" if source == "pg" else source
            if np.any(state["swapped"]):
                raise PredictError(f"{device.name} runs with drain and source swapped")
            charge = {(row, column): sense * state[name] for (row, column), (sense, name) in
                      CHARGE_MATRIX.items()}
            network.mos(node(drain), node(device.gate), node(source), node(device.bulk),
                        state["gm"], state["gds"], state["gmb"], charge)
        for passive in self.passives:
            if passive.capacitor:
                network.capacitor(node(passive.a), node(passive.b), passive.value)
                continue

            # each segment with the kit's capacitance to the bulk at both its ends
            ends = [passive.a] + [f"{passive.name}.{number}"
                                  for number in range(1, passive.segments)] + [passive.b]
            for start, end in zip(ends, ends[1:]):
                network.resistor(node(start), node(end), passive.value / passive.segments)
                for net, capacitance in zip((start, end), passive.ends):
                    network.capacitor(node(net), node(passive.bulk), capacitance)
        for net, capacitance in self.wiring.items():
            network.capacitor(node(net), GROUND, np.full(len(self.points), capacitance))
        network.voltage_source("probe_v", "pg", "pg_driver", 0.0)
        network.current_source("probe_i", GROUND, "pg", 0.0)
        return network

    def loop_gain(self, op, frequencies=LOOP_FREQUENCIES):
        return tian_loop_gain(self.loop_network(op), frequencies, "pg", "pg_driver",
                              "probe_v", "probe_i")


class OperatingPoint:
    def __init__(self, core, voltages, states):
        self.core = core
        self.voltages = voltages
        self.states = states
        for device in core.mos:
            states[device.name].update(device.charges(states[device.name]))

    def current(self, name):
        return self.states[name]["current"]

    def supply(self):
        """Current drawn from VDD (A): every device whose source or drain is on VDD."""
        total = np.zeros(len(self.core.points))
        for device in self.core.mos:
            current = self.states[device.name]["current"]
            if device.drain == "VDD":
                total += current
            if device.source == "VDD":
                total -= current
        return total

    def figures(self, loop_failures=None):
        """The predicted figures at every point.

        A loop that gives no phase margin, such as one in the positive-feedback
        sense, raises PredictError. With a dictionary as loop_failures its point
        gets a NaN margin instead, and the reason is kept under the point's index.
        """
        core = self.core
        gm1 = self.states["M1"]["gm"]
        margins = []
        gain = core.loop_gain(self)
        for number, point in enumerate(core.points):
            try:
                margins.append(loop_margins(LOOP_FREQUENCIES, gain[number]).pm_deg)
            except MeasureError as error:
                if loop_failures is None:
                    raise PredictError(f"loop at {point.describe()}: {error}") from None
                loop_failures[number] = str(error)
                margins.append(np.nan)
        return {
            "iout_ua": -self.current("MOUT") * 1e6,
            "gm1_us": gm1 * 1e6,
            "gm1rs": gm1 * core.resistance("RS"),
            "tail_vds_v": self.voltages["tail"],
            "isupply_ua": self.supply() * 1e6,
            "pm_deg": np.array(margins),
        }


# POWER-UP
def powerup_state(intended, reached):
    """"intended" where the power-up IOUT lies within 1% of the intended IOUT, else "other"."""
    intended = np.asarray(intended, dtype=float)
    reached = np.asarray(reached, dtype=float)
    within = np.abs(reached - intended) <= POWERUP_MATCH * np.abs(intended)
    return ["intended" if near else "other" for near in within]


def powerup_figures(core, figures):
    """IOUT and supply at the end of the power-up path, and whether that is the intended point.

    A point whose path could not be followed gets NaN figures and the state
    "lost", never the intended figures. Returns the figures, the reasons of the
    lost points and the operating point reached.
    """
    reached, lost = core.powerup()
    iout = -reached.current("MOUT") * 1e6
    supply = reached.supply() * 1e6
    state = powerup_state(figures["iout_ua"], iout)
    for number, reason in enumerate(lost):
        if reason is not None:
            iout[number] = supply[number] = np.nan
            state[number] = "lost"
    return ({"iout_powerup_ua": iout, "isupply_powerup_ua": supply, "powerup": state},
            lost, reached)


# START-UP
def _threshold(stack, count, vsb=0.0):
    """VTH of a diode-connected device (VGS = VDS = VTH) at each point."""
    vth = np.full((count, 1), 0.45)
    vsb = np.broadcast_to(np.asarray(vsb, dtype=float), (count,))[:, None]
    for _ in range(8):
        vth = stack.evaluate(vth, np.maximum(vth, stack.least_vds), vsb)["vth"]
    return vth[:, 0]


def _inverter(core, vbn):
    """The sensed helper's inverter output su at a given VBN, by bisection on the tables."""
    sense = next(device for device in core.mos if device.name == "MS1")
    load = next(device for device in core.mos if device.name == "MS2")
    low = np.zeros(len(core.points))
    high = core.vdd.copy()
    for _ in range(50):
        middle = (low + high) / 2
        voltages = {**core.fixed, "VBN": vbn, "su": middle}
        pulled = sense.evaluate(voltages)["current"]      # su to VSS
        pushed = -load.evaluate(voltages)["current"]      # VDD to su
        rising = pushed > pulled
        low = np.where(rising, middle, low)
        high = np.where(rising, high, middle)
    return (low + high) / 2


def startup(core, op):
    """Margins (V, positive when met) of the notes' start-up helper and of ours, at each point.

    The notes' helper M5 is taken as a diode-connected unit of M1 between the
    PMOS gates and VBN. Its source sits near VTH1 and VBN, above the tables'
    VSB range, so its VTH is read at the tables' largest VSB and is a lower bound.
    """
    count = len(core.points)
    by_name = {device.name: device for device in core.mos}
    m1, m3, m4 = by_name["M1"].stack, by_name["M3"].stack, by_name["M4"].stack
    pull = by_name["MS3"].stack
    largest_vsb = m1.axes[2][-1]

    vth1 = _threshold(m1, count)
    vth5 = _threshold(m1, count, vsb=np.minimum(vth1, largest_vsb))
    vth3 = _threshold(m3, count)
    vbn, pg = op.voltages["VBN"], op.voltages["pg"]
    vgs3 = core.vdd - pg
    vth5_running = m1.evaluate(np.maximum(pg - vbn, 0.0)[:, None],
                               np.maximum(np.abs(pg - vbn), m1.least_vds)[:, None],
                               np.minimum(vbn, largest_vsb)[:, None])["vth"][:, 0]

    # sensed helper, off: VBN at 0 V, pg where the mirror begins to conduct
    su_off_core = _inverter(core, np.zeros(count))
    pg_start = core.vdd - _threshold(m4, count)
    vtn_start = pull.evaluate(su_off_core[:, None], np.maximum(pg_start, pull.least_vds)[:, None],
                              np.zeros((count, 1)))["vth"][:, 0]
    su_running = op.voltages["su"]
    vtn_running = pull.evaluate(su_running[:, None], np.maximum(pg, pull.least_vds)[:, None],
                                np.zeros((count, 1)))["vth"][:, 0]
    return {
        "vth1_v": vth1,
        "vth5_v": vth5,
        "vth3_v": vth3,
        "notes_on_margin_v": model.helper_on_margin(core.vdd, vth1, vth5, vth3),
        "notes_off_margin_v": model.helper_off_margin(core.vdd, vbn, vth5_running, vgs3),
        "su_core_off_v": su_off_core,
        "su_running_v": su_running,
        "sensed_on_margin_v": model.sensed_on_margin(su_off_core, vtn_start),
        "sensed_off_margin_v": model.sensed_off_margin(su_running, vtn_running),
    }


def worst(values, found, least=True):
    """The least (or greatest) value and the point where it falls."""
    values = np.asarray(values, dtype=float)
    if values.shape != (len(found),) or not np.all(np.isfinite(values)):
        raise PredictError(f"{len(found)} finite values wanted, got {values!r}")
    number = int(np.argmin(values) if least else np.argmax(values))
    return float(values[number]), found[number]
