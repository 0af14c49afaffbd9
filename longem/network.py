"""Small-signal node equations, solved with sympy or, batched, with numpy."""

import numpy as np
import sympy

from . import measure

GROUND = "0"


class NetworkError(ValueError):
    pass


class Network:
    """A linear network in modified nodal form, Y(s) x = b.

    Element values may be sympy expressions or numbers and numpy arrays, as long
    as one network holds one kind. Every name that is not GROUND is a node.
    """

    def __init__(self):
        self.nodes = []
        self.conductances = []       # (a, b, value)
        self.capacitances = []       # (a, b, value)
        self.transconductances = []  # (out_from, out_to, control_plus, control_minus, value)
        self.transcapacitances = []  # the same, with a current s times value times the control
        self.voltage_sources = []    # (name, plus, minus, value)
        self.current_sources = []    # (name, from, to, value)

    def _node(self, name):
        if name != GROUND and name not in self.nodes:
            self.nodes.append(name)

    def _nodes(self, *names):
        for name in names:
            self._node(name)

    def conductance(self, a, b, value):
        self._nodes(a, b)
        self.conductances.append((a, b, value))

    def resistor(self, a, b, value):
        self.conductance(a, b, 1 / value)

    def capacitor(self, a, b, value):
        self._nodes(a, b)
        self.capacitances.append((a, b, value))

    def vccs(self, out_from, out_to, control_plus, control_minus, value):
        """A current value*(v(control_plus) - v(control_minus)) from out_from through the element to out_to."""
        self._nodes(out_from, out_to, control_plus, control_minus)
        self.transconductances.append((out_from, out_to, control_plus, control_minus, value))

    def transcapacitance(self, out_from, out_to, control_plus, control_minus, value):
        """A current s*value*(v(control_plus) - v(control_minus)) from out_from through the element to out_to."""
        self._nodes(out_from, out_to, control_plus, control_minus)
        self.transcapacitances.append((out_from, out_to, control_plus, control_minus, value))

    def mos(self, drain, gate, source, bulk, gm, gds, gmb=0, charge=None):
        """One transistor, its drain current flowing from drain to source.

        charge maps a pair of terminals, each "d", "g" or "s", to the derivative
        of the first one's charge by the second one's voltage (F), with the bulk
        as reference. The matrix need not be symmetric. The bulk carries what
        the other three terminals draw, as the charges sum to zero.
        """
        self.vccs(drain, source, gate, source, gm)
        self.vccs(drain, source, bulk, source, gmb)
        self.conductance(drain, source, gds)
        terminals = {"d": drain, "g": gate, "s": source}
        for pair, value in (charge or {}).items():
            if len(pair) != 2 or not set(pair) <= set(terminals):
                raise NetworkError(f"no terminal pair {''.join(pair)} of a transistor")
            row, column = pair
            self.transcapacitance(terminals[row], bulk, terminals[column], bulk, value)

    def voltage_source(self, name, plus, minus, value):
        """v(plus) - v(minus) = value; its current leaves plus through the source to minus."""
        self._nodes(plus, minus)
        self.voltage_sources.append((name, plus, minus, value))

    def current_source(self, name, from_node, to_node, value):
        """A current value from from_node through the source into to_node."""
        self._nodes(from_node, to_node)
        self.current_sources.append((name, from_node, to_node, value))

    # STAMPS
    def unknowns(self):
        return list(self.nodes) + [f"i({name})" for name, *_ in self.voltage_sources]

    def _stamps(self, sources=None):
        """(row, column, value, with_s) terms of Y(s), and (row, value) terms of b.

        sources maps a source name to a value that replaces its own.
        """
        sources = sources or {}
        index = {name: number for number, name in enumerate(self.nodes)}
        matrix, rhs = [], []

        def put(row, column, value, with_s):
            if row in index and column in index:
                matrix.append((index[row], index[column], value, with_s))

        for elements, with_s in ((self.conductances, False), (self.capacitances, True)):
            for a, b, value in elements:
                put(a, a, value, with_s)
                put(b, b, value, with_s)
                put(a, b, -value, with_s)
                put(b, a, -value, with_s)
        for elements, with_s in ((self.transconductances, False), (self.transcapacitances, True)):
            for out_from, out_to, plus, minus, value in elements:
                put(out_from, plus, value, with_s)
                put(out_from, minus, -value, with_s)
                put(out_to, plus, -value, with_s)
                put(out_to, minus, value, with_s)
        for number, (name, plus, minus, value) in enumerate(self.voltage_sources):
            value = sources.get(name, value)
            branch = len(self.nodes) + number
            for node, sign in ((plus, 1), (minus, -1)):
                if node in index:
                    matrix.append((index[node], branch, sign, False))
                    matrix.append((branch, index[node], sign, False))
            rhs.append((branch, value))
        for name, from_node, to_node, value in self.current_sources:
            value = sources.get(name, value)
            if from_node in index:
                rhs.append((index[from_node], -value))
            if to_node in index:
                rhs.append((index[to_node], value))
        return matrix, rhs

    # SYMBOLIC SOLUTION
    def solve_symbolic(self, s):
        """Every unknown as a sympy expression in s."""
        size = len(self.unknowns())
        matrix = sympy.zeros(size, size)
        rhs = sympy.zeros(size, 1)
        stamps, sources = self._stamps()
        for row, column, value, with_s in stamps:
            matrix[row, column] += value * s if with_s else value
        for row, value in sources:
            rhs[row] += value
        solution = matrix.LUsolve(rhs)
        return {name: sympy.cancel(sympy.together(solution[number]))
                for number, name in enumerate(self.unknowns())}

    # NUMERIC SOLUTION
    def solve_numeric(self, frequencies, sources=None):
        """Every unknown at each frequency (Hz), as arrays of shape batch + (frequencies,).

        Element values may be arrays of one batch shape. sources maps a source
        name to a value that replaces its own, so that one network serves
        several excitations.
        """
        return self.solve_runs(frequencies, [sources])[0]

    def solve_runs(self, frequencies, runs):
        """solve_numeric for each source map of runs, from one factorisation of Y(s)."""
        known = {name for name, *_ in self.voltage_sources} | {name for name, *_ in self.current_sources}
        unknown = set().union(*(set(sources or {}) for sources in runs)) - known
        if unknown:
            raise NetworkError(f"no source named {', '.join(sorted(unknown))}")
        stamps, _ = self._stamps()
        values = [np.asarray(value, dtype=float) for *_, value, _ in stamps]
        excitations = [self._stamps(sources)[1] for sources in runs]
        sizes = [np.asarray(value, dtype=float).shape for rhs in excitations for _, value in rhs]
        batch = np.broadcast_shapes(*(value.shape for value in values), *sizes)
        omega = 2j * np.pi * np.asarray(frequencies, dtype=float)
        size = len(self.unknowns())

        # conductance and capacitance parts apart, so each element is stamped once
        parts = {False: np.zeros(batch + (size, size)), True: np.zeros(batch + (size, size))}
        for (row, column, _, with_s), value in zip(stamps, values):
            parts[with_s][..., row, column] += np.broadcast_to(value, batch)
        matrix = (parts[False][..., None, :, :]
                  + omega[:, None, None] * parts[True][..., None, :, :])

        rhs = np.zeros(batch + omega.shape + (size, len(runs)), dtype=complex)
        for run, found in enumerate(excitations):
            for row, value in found:
                rhs[..., row, run] += np.broadcast_to(np.asarray(value, dtype=float),
                                                      batch)[..., None]
        solution = np.linalg.solve(matrix, rhs)
        return [{name: solution[..., number, run] for number, name in enumerate(self.unknowns())}
                for run in range(len(runs))]


def tian_loop_gain(network, frequencies, plus, minus, probe_voltage, probe_current):
    """Loop gain by Tian's two runs, from a probe already in the network.

    The probe is a voltage source probe_voltage with v(plus) - v(minus) = 0, plus
    being the load side and minus the driver side, and a current source
    probe_current from ground into plus. The result is the return ratio, which
    is positive at DC for negative feedback.
    """
    voltage_run, current_run = network.solve_runs(
        frequencies, [{probe_voltage: 1.0, probe_current: 0.0},
                      {probe_voltage: 0.0, probe_current: 1.0}])
    return measure.tian_loop_gain(voltage_run[plus], voltage_run[minus],
                                  -current_run[f"i({probe_voltage})"])
