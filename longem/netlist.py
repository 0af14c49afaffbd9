import re
from dataclasses import dataclass
from pathlib import Path

from .cmbias import Array
from .params import PREFIX, ParamError
from .probe import KIT_CLASSES, ProbeError, read_statements

INSTANCE = re.compile(r"X([A-Za-z]\w*?)(?:\[(\d+)\])?")
SINGLE = ("nf", "m", "mult", "mf")     # xschem writes each as 1 on a single device
SIZES = ("w", "l")
GEOMETRY = ("ad", "as", "pd", "ps")    # um² and um of a transistor's diffusions
TERMINALS = {"mos": 4, "resistor": 3, "capacitor": 2}
NEEDED = {"mos": ("w", "l"), "resistor": ("l",), "capacitor": ("w", "l")}  # resistor w: its cell


@dataclass(frozen=True)
class Netlist:
    source: str
    devices: tuple         # an Array for each instance array, in netlist order


def _kind(subckt):
    """mos, resistor or capacitor for a kit device cell, else None."""
    if not subckt.startswith(PREFIX):
        return None
    model = subckt.removeprefix(PREFIX)
    return next((kind for kind, pattern in KIT_CLASSES if pattern.match(model)), None)


def _statements(text, path):
    """(line number, words) of each statement, continuation lines joined."""
    try:
        found = read_statements(text.splitlines())
    except ProbeError as error:
        raise ParamError(f"{path}: {error}") from None
    return [(statement.first + 1, statement.tokens) for statement in found]


def _member(number, words, path):
    where = f"{path}: line {number}"
    match = INSTANCE.fullmatch(words[0])
    if not match:
        raise ParamError(f"{where}: cannot read the instance name {words[0]!r}")
    name, index = match.group(1), int(match.group(2) or 0)

    split = next((at for at, word in enumerate(words) if "=" in word), len(words))
    nets, subckt = tuple(words[1:split - 1]), words[split - 1]
    kind = _kind(subckt)
    if kind is None:
        raise ParamError(f"{where}: {words[0]} is a {subckt}, which is no kit device")
    if len(nets) != TERMINALS[kind]:
        raise ParamError(f"{where}: {words[0]} has {len(nets)} terminals, "
                         f"not the {TERMINALS[kind]} of a {subckt}")

    values = {}
    for word in words[split:]:
        key, separator, value = word.partition("=")
        key = key.lower()
        if not separator or key in values:
            raise ParamError(f"{where}: cannot read {word!r}")
        if key in SINGLE:
            if value != "1":
                raise ParamError(f"{where}: {words[0]} has {word}, but a unit count must be "
                                 "an instance array")
        elif key in SIZES or (kind == "mos" and key in GEOMETRY):
            try:
                float(value)
            except ValueError:
                raise ParamError(f"{where}: {words[0]} has {word}, which is not a number") \
                    from None
            values[key] = value
        else:
            raise ParamError(f"{where}: {words[0]} has {word}, which the tool does not read")
    missing = [key for key in NEEDED[kind] if key not in values]
    if missing:
        raise ParamError(f"{where}: {words[0]} gives no {' or '.join(missing)}")
    sizes = tuple((key, values[key]) for key in SIZES if key in values)
    geometry = tuple((key, values[key]) for key in GEOMETRY if key in values)
    return name, index, nets, subckt, kind, sizes, geometry


def _chain(name, members, used, path):
    """The two ends and the bulk of a resistor array whose segments run in series."""
    start, end, bulk = members[0][1]
    for (_, previous), (index, nets) in zip(members, members[1:]):
        if nets[0] != previous[1] or nets[2] != bulk:
            raise ParamError(f"{path}: {name}[{index}] is wired to {' '.join(nets)}, so the "
                             f"segments of {name} do not run in series from one bulk")
        end = nets[1]
    for _, nets in members[:-1]:
        inner = nets[1]
        if used[inner] != 2 or inner in (start, end):
            raise ParamError(f"{path}: net {inner} inside the chain {name} "
                             "reaches another terminal")
    return start, end, bulk


def read(text, path, cell, ports):
    """The devices of a cell's netlist, one Array for each instance array.

    The netlist must hold one .subckt of the cell with the given ports and
    nothing but kit devices, as xschem writes the sized schematic.
    """
    statements = _statements(text, path)
    heads = [statement for statement in statements if statement[1][0].startswith(".")]
    shape = [words[0].lower() for _, words in heads]
    if shape != [".subckt", ".ends"] or heads[0][1][1:2] != [cell]:
        raise ParamError(f"{path}: must hold exactly one .subckt {cell} and its .ends")
    if tuple(heads[0][1][2:]) != tuple(ports):
        raise ParamError(f"{path}: .subckt {cell} has ports {' '.join(heads[0][1][2:])}, "
                         f"not {' '.join(ports)}")
    if statements[0] != heads[0] or statements[-1] != heads[1]:
        raise ParamError(f"{path}: has statements outside .subckt {cell}")

    # GROUPING
    groups = {}
    used = {}
    for number, words in statements[1:-1]:
        name, index, nets, subckt, kind, sizes, geometry = _member(number, words, path)
        groups.setdefault(name, []).append((number, index, nets, subckt, kind, sizes, geometry))
        for net in set(nets[:2] if kind == "resistor" else nets):
            used[net] = used.get(net, 0) + 1

    found = []
    for name, members in groups.items():
        indices = sorted(member[1] for member in members)
        if indices != list(range(len(members))):
            raise ParamError(f"{path}: {name} has units {indices}, not 0 to {len(members) - 1}")
        members.sort(key=lambda member: member[1])
        first = members[0]
        for number, index, nets, subckt, kind, sizes, geometry in members[1:]:
            if subckt != first[3] or sizes != first[5] or geometry != first[6]:
                raise ParamError(f"{path}: line {number}: {name}[{index}] differs in model, "
                                 f"size or diffusion from {name}[0]")
            if kind != "resistor" and nets != first[2]:
                raise ParamError(f"{path}: line {number}: {name}[{index}] is wired to "
                                 f"{' '.join(nets)}, but {name}[0] to {' '.join(first[2])}")
        chain = first[4] == "resistor"
        nodes = _chain(name, [(member[1], member[2]) for member in members], used, path) \
            if chain else first[2]
        found.append(Array(name, len(members), tuple(nodes), first[3], first[5], chain,
                           first[6]))
    return Netlist(str(path), tuple(found))


def load(path, cell, ports):
    path = Path(path)
    if not path.is_file():
        raise ParamError(f"{path}: no such netlist")
    return read(path.read_text(), path, cell, ports)
