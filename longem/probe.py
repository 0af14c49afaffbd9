"""Tian's probe in series with the drivers of a net, and the loop gain it measures."""

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spice
from .measure import MeasureError, loop_margins, tian_loop_gain
from .params import PREFIX

VOLTAGE = "vprobe"
CURRENT = "iprobe"
DC_LIMIT = 1e-9                    # A, largest current in the probe's 0 V source at DC
POINTS_PER_DECADE = 20
START = 1.0                        # Hz
STOP = 1e9                         # Hz
SPICE_INIT = ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck")
SWEEP_STEP = 0.01                  # V, the dc bench's step of VDD
RAIL_MARGIN = 0.1                  # V, how far a node may lie outside 0 V to VDD
IOUT_LEAST = 1e-6                  # A, least IOUT of a started core
FIGURE = re.compile(r"^(\w+) = (\S+)", re.MULTILINE)

# The kit's device cells by class. Only a MOS can drive the net, and the
# order of its four terminals is the kit's: drain, gate, source, body.
KIT_CLASSES = (
    ("mos", re.compile(r"^(special_)?[np]fet_")),
    ("resistor", re.compile(r"^res_")),
    ("capacitor", re.compile(r"^cap_")),
)
PASSIVE = {"r": "resistor", "c": "capacitor"}


class ProbeError(ValueError):
    pass


@dataclass(frozen=True)
class Probed:
    text: str
    driver: str                 # the new net that the drivers' terminals moved to
    moved: tuple                # (element, terminal) for each moved terminal
    ports: tuple                # the cell's ports, in the order of its .subckt line


# NETLIST
@dataclass
class _Statement:
    first: int                  # index of its first line
    last: int                   # index of its last continuation line
    tokens: list


def read_statements(lines):
    found = []
    for number, line in enumerate(lines):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not found:
                raise ProbeError(f"line {number + 1} continues no statement")
            found[-1].tokens += text[1:].split()
            found[-1].last = number
            continue
        found.append(_Statement(number, number, text.split()))
    return found


def _class(statement, number):
    """The element's device class and its terminal nets."""
    tokens = statement.tokens
    name = tokens[0]
    letter = name[0].lower()
    positional = []
    for token in tokens:
        if "=" in token:
            break
        positional.append(token)
    if letter == "x":
        if len(positional) < 3:
            raise ProbeError(f"line {number}: {name} has no nets or no cell")
        model = positional[-1]
        kind = "other"
        if model.lower().startswith(PREFIX):
            base = model[len(PREFIX):].lower()
            kind = next((found for found, pattern in KIT_CLASSES if pattern.match(base)), "other")
        nets = positional[1:-1]
    elif letter == "m":
        kind, nets = "mos", positional[1:-1]
    else:
        kind = PASSIVE.get(letter, "other")
        nets = positional[1:3]
    if kind == "mos" and len(nets) != 4:
        raise ProbeError(f"line {number}: {name} is a MOS with {len(nets)} terminals, not 4")
    if kind != "mos" and len(nets) < 2:
        raise ProbeError(f"line {number}: {name} has fewer than two nets")
    return kind, nets


def _cell(statements, cell):
    """Indices of the .subckt statement of cell and of its .ends."""
    start = next((index for index, statement in enumerate(statements)
                  if statement.tokens[0].lower() == ".subckt" and len(statement.tokens) > 1
                  and statement.tokens[1].lower() == cell.lower()), None)
    if start is None:
        raise ProbeError(f"the netlist has no .subckt {cell}")
    end = next((index for index in range(start + 1, len(statements))
                if statements[index].tokens[0].lower().startswith(".ends")), None)
    if end is None:
        raise ProbeError(f".subckt {cell} has no .ends")
    return start, end


def insert(text, cell, net="pg"):
    """The netlist with every driver of net moved to a new net and Tian's probe between the two.

    A driver is a MOS with either diffusion terminal on net and its gate
    elsewhere, whichever of the two the netlist calls the drain, because
    extraction does not keep them apart. Capacitors and resistors stay on net.
    """
    lines = text.splitlines()
    statements = read_statements(lines)
    start, end = _cell(statements, cell)

    key = net.lower()
    driver = f"{net}_driver"
    body = statements[start + 1:end]
    names = {statement.tokens[0].lower() for statement in body}
    for taken in (VOLTAGE, CURRENT):
        if taken in names:
            raise ProbeError(f"{cell} already has an element named {taken}")

    ports = [port.lower() for port in statements[start].tokens[2:]]
    if driver.lower() in ports:
        raise ProbeError(f"{cell} already has a net named {driver}")
    found_net = key in ports
    moved, replaced = [], {}
    for statement in body:
        name = statement.tokens[0]
        if name.lower() == ".subckt":
            raise ProbeError(f"line {statement.first + 1}: a .subckt inside .subckt {cell}")
        if name.startswith("."):
            continue
        kind, nets = _class(statement, statement.first + 1)
        lowered = [node.lower() for node in nets]
        if driver.lower() in lowered:
            raise ProbeError(f"{cell} already has a net named {driver}")
        if key not in lowered:
            continue
        found_net = True
        if kind in ("resistor", "capacitor"):
            continue
        if kind != "mos":
            raise ProbeError(f"line {statement.first + 1}: {name} on {net} is neither a MOS, "
                             f"a resistor nor a capacitor, so its terminals cannot be told apart")
        drain, gate, source, _ = lowered
        if gate == key:
            if key in (drain, source):
                raise ProbeError(f"line {statement.first + 1}: {name} has its gate and a "
                                 f"diffusion terminal on {net}, so no probe can break the loop there")
            continue
        tokens = list(statement.tokens)
        for terminal, position in (("drain", 1), ("source", 3)):
            if tokens[position].lower() == key:
                tokens[position] = driver
                moved.append((name, terminal))
                replaced[statement.first] = statement.last, " ".join(tokens)

    if not found_net:
        raise ProbeError(f"{cell} has no net {net}")
    if not moved:
        raise ProbeError(f"no MOS of {cell} drives {net} (none has a diffusion terminal on it "
                         f"and its gate elsewhere)")

    out = []
    number = 0
    ends = statements[end].first
    while number < len(lines):
        if number == ends:
            out += ["* TIAN PROBE", f"{VOLTAGE} {net} {driver} dc 0 ac 0",
                    f"{CURRENT} 0 {net} dc 0 ac 0"]
        if number in replaced:
            last, line = replaced[number]
            out.append(line)
            number = last + 1
            continue
        out.append(lines[number])
        number += 1
    return Probed("\n".join(out) + "\n", driver, tuple(moved),
                  tuple(statements[start].tokens[2:]))


def nets(text, cell):
    """The ports of .subckt cell in the order of its .subckt line, and its other nets."""
    statements = read_statements(text.splitlines())
    start, end = _cell(statements, cell)
    ports = tuple(port.lower() for port in statements[start].tokens[2:])
    inner = {}
    for statement in statements[start + 1:end]:
        if statement.tokens[0].startswith("."):
            continue
        _, terminals = _class(statement, statement.first + 1)
        inner.update((net.lower(), None) for net in terminals)
    return ports, tuple(net for net in inner if net not in ports)


# TIAN'S TWO RUNS
@dataclass(frozen=True)
class Loop:
    probe_dc: float             # A, from the load side to the driver side
    frequencies: np.ndarray
    gain: np.ndarray

    def margins(self):
        return loop_margins(self.frequencies, self.gain)


def control(net="pg", driver="pg_driver", instance=None, watched=()):
    """Control lines of the DC check and of Tian's two AC runs.

    instance names the subcircuit that holds the probe (xdut), or None for a
    probe at the top level. watched names the nodes whose voltages the
    operating point writes to op.txt, with IOUT last.
    """
    scope = f"{instance}." if instance else ""
    source = f"v.{scope}{VOLTAGE}" if instance else VOLTAGE
    current = f"i.{scope}{CURRENT}" if instance else CURRENT
    nodes = f"v({scope}{net}) v({scope}{driver})"
    sweep = f"ac dec {POINTS_PER_DECADE} {START:g} {STOP:g}"
    point = [f"wrdata op.txt {' '.join(f'v({node})' for node in watched)} i(vsink)"] if watched else []
    return [
        "set wr_singlescale", "set wr_vecnames",
        "op", f"wrdata dc.txt i({source})", *point,
        f"alter @{source}[acmag] = 1", sweep, f"wrdata voltage.txt {nodes}",
        f"alter @{source}[acmag] = 0", f"alter @{current}[acmag] = 1", sweep,
        f"wrdata current.txt i({source}) {nodes}",
    ]


def _table(path, columns, complex_values):
    """The columns of a wrdata file after its header, as floats or complex pairs."""
    try:
        rows = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if not rows:
        raise MeasureError(f"{path} is empty")
    width = 1 + columns * (2 if complex_values else 1)
    header = rows[0].split()
    if len(header) != width:
        raise MeasureError(f"{path}: header {rows[0].strip()!r} has {len(header)} names, "
                           f"not {width}")
    try:
        data = np.array([[float(value) for value in row.split()] for row in rows[1:]])
    except ValueError:
        raise MeasureError(f"{path}: a row is not numbers") from None
    if data.ndim != 2 or data.shape[0] == 0 or data.shape[1] != width:
        raise MeasureError(f"{path}: rows of {width} numbers wanted")
    if not complex_values:
        return data[:, 0], [data[:, 1 + column] for column in range(columns)]
    return data[:, 0], [data[:, 1 + 2 * column] + 1j * data[:, 2 + 2 * column]
                        for column in range(columns)]


def read(folder):
    """The loop from the files that the control lines wrote in folder."""
    folder = Path(folder)
    _, (probe_dc,) = _table(folder / "dc.txt", 1, False)
    if probe_dc.size != 1:
        raise MeasureError(f"{folder / 'dc.txt'}: one operating point wanted")
    frequencies, (load, driver) = _table(folder / "voltage.txt", 2, True)
    current_frequencies, (current, load_shunt, driver_shunt) = _table(
        folder / "current.txt", 3, True)
    if current_frequencies.shape != frequencies.shape or np.any(current_frequencies
                                                                != frequencies):
        raise MeasureError("the two AC runs have different frequencies")

    # each run must have had exactly its own source switched on
    if np.max(np.abs(load - driver - 1.0)) > 1e-6:
        raise MeasureError("the probe's voltage source did not carry 1 V in the voltage run")
    if np.max(np.abs(load_shunt - driver_shunt)) > 1e-9 * np.max(np.abs(load_shunt)) + 1e-15:
        raise MeasureError("the probe's voltage source was not 0 V in the current run")
    if not np.any(current):
        raise MeasureError("no current reached the probe in the current run")

    # i(vprobe) runs from the load side to the driver side
    return Loop(float(probe_dc[0]), frequencies, tian_loop_gain(load, driver, -current))


# TESTBENCH
TOP_NETS = {"vdd": "vdd", "vss": "0", "iout": "iout", "vbn": "vbn"}
GROUND = ("0", "gnd")               # ngspice's own names of the reference node


def testbench(title, cell, header, netlist, ports, sink):
    """A deck's circuit: the cell from netlist as xdut, VDD from the header's vdd, IOUT into sink volts."""
    unknown = [name for name in ports if name.lower() not in TOP_NETS]
    if unknown:
        raise ProbeError(f"{cell} has ports {', '.join(unknown)} that the bench does not know")
    return "\n".join([
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f"xdut {' '.join(TOP_NETS[name.lower()] for name in ports)} {cell}",
        "vdd vdd 0 {vdd}",
        f"vsink iout 0 {sink}",
    ])


def measure(folder, circuit, net="pg", driver="pg_driver", instance=None, watched=(), vdd=None):
    """Run circuit, which holds the probe, in folder and return its loop.

    The run fails when the probe's 0 V source carries more than DC_LIMIT at DC,
    which means that a driver of net was left on the load side. With watched
    nodes it also fails when the operating point is not a powered-up one (see
    check_powered).
    """
    deck = "\n".join([circuit.rstrip("\n"), ".control",
                      *control(net, driver, instance, watched), ".endc", ".end", ""])
    spice.run(folder, deck, SPICE_INIT)
    if watched:
        _, columns = _table(Path(folder) / "op.txt", len(watched) + 1, False)
        if columns[0].size != 1:
            raise MeasureError(f"{Path(folder) / 'op.txt'}: one operating point wanted")
        check_powered(dict(zip(watched, (float(column[0]) for column in columns))),
                      float(columns[-1][0]), vdd)
    loop = read(folder)
    if not abs(loop.probe_dc) <= DC_LIMIT:
        raise MeasureError(f"the probe carries {loop.probe_dc * 1e9:.3g} nA at DC, more than "
                           f"{DC_LIMIT * 1e9:g} nA either way, so a driver of {net} is left on "
                           f"its load side")
    return loop


# POWERED-UP START
def supply(header):
    """VDD in volts, from SIGNOFF_VDD or else the last .param vdd of the header file."""
    if "SIGNOFF_VDD" in os.environ:
        text = os.environ["SIGNOFF_VDD"]
    else:
        try:
            found = re.findall(r"^\s*\.param\s+vdd\s*=\s*(\S+)", Path(header).read_text(),
                               re.IGNORECASE | re.MULTILINE)
        except OSError as error:
            raise ProbeError(f"{header}: {error.strerror}") from None
        if not found:
            raise ProbeError(f"SIGNOFF_VDD is not set and {header} has no .param vdd")
        text = found[-1]
    try:
        return float(text)
    except ValueError:
        raise ProbeError(f"VDD {text!r} is not a number") from None


def started(folder, circuit, vdd, net="pg"):
    """The core after the dc bench's sweep of VDD up from 0 V: VBN, the voltage of net and IOUT."""
    deck = "\n".join([
        circuit, ".control", "set num_threads=1",
        f"dc vdd 0 {vdd} {SWEEP_STEP}",
        "let last = length(v(vdd)) - 1",
        "let vbn_v = v(vbn)[last]", f"let pg_v = v(xdut.{net})[last]",
        "let iout_ua = i(vsink)[last] * 1e6",
        'echo "vbn_v = $&vbn_v"', 'echo "pg_v = $&pg_v"', 'echo "iout_ua = $&iout_ua"',
        ".endc", ".end", ""])
    found = dict(FIGURE.findall(spice.run(folder, deck)))
    missing = [name for name in ("vbn_v", "pg_v", "iout_ua") if name not in found]
    if missing:
        raise MeasureError(f"the sweep of VDD gives no {', '.join(missing)}")
    return found


def nodeset(start, net="pg"):
    """The .nodeset line that holds an operating point to the started core's VBN and net."""
    return f".nodeset v(vbn)={float(start['vbn_v']):.6f} v(xdut.{net})={float(start['pg_v']):.6f}"


def worst_node(voltages, vdd, margin=RAIL_MARGIN):
    """The node furthest outside -margin to vdd + margin, or None when every node lies inside."""
    worst, furthest = None, 0.0
    for node, volts in voltages.items():
        if math.isnan(volts):
            return node
        beyond = max(-margin - volts, volts - vdd - margin)
        if beyond > furthest:
            worst, furthest = node, beyond
    return worst


def check_powered(voltages, iout, vdd):
    """Raise MeasureError unless every node lies near the rails and IOUT is at least IOUT_LEAST.

    voltages maps node names to volts, and iout is in amperes.
    """
    if vdd is None:
        raise MeasureError("no VDD to hold the nodes to")
    node = worst_node(voltages, vdd)
    if node is not None:
        raise MeasureError(f"{node} is at {voltages[node]:.6g} V, outside -{RAIL_MARGIN:g} to "
                           f"{vdd + RAIL_MARGIN:g} V, so the operating point is not the "
                           f"powered-up one")
    if not iout >= IOUT_LEAST:
        raise MeasureError(f"IOUT is {iout * 1e6:.6g} uA, below {IOUT_LEAST * 1e6:g} uA, so the "
                           f"core has not started")


def watched_nodes(text, cell, instance="xdut"):
    """The testbench's names of every net of cell in text, ports by their top-level nets."""
    ports, inner = nets(text, cell)
    found = [TOP_NETS.get(port) for port in ports]
    found += [f"{instance}.{net}" for net in inner if net not in GROUND]
    return tuple(name for name in found if name and name not in GROUND)


def powered_loop(folder, title, cell, header, netlist, net, sink):
    """Tian's loop of the cell in netlist, its operating point held to the powered-up core.

    Returns the probed netlist and the loop.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    probed = insert(Path(netlist).read_text(), cell, net)
    path = folder / "probed.spice"
    path.write_text(probed.text)
    vdd = supply(header)
    circuit = testbench(title, cell, header, path, probed.ports, sink)
    start = started(folder / "sweep", circuit, vdd, net)
    watched = watched_nodes(probed.text, cell)
    loop = measure(folder / "tian", "\n".join([circuit, nodeset(start, net)]), net,
                   probed.driver, "xdut", watched, vdd)
    return probed, loop
