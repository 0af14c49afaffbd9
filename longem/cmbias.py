from dataclasses import dataclass, replace

from .params import COMPENSATION, PREFIX, ParamError

PORTS = ("VDD", "VSS", "IOUT", "VBN")
PORT_DIRECTIONS = {"VDD": "inout", "VSS": "inout", "IOUT": "out", "VBN": "out"}

# PARAMETERS OF THE DRAWN DEVICES
# Keyed by the name each device has in the drawn schematic. The model takes
# the devices in this order.
SIZED_BY = {
    "M1": "m1", "M2": "m2", "RS": "rs", "M3": "m3", "M4": "m4", "MOUT": "mout",
    "MA1": "ota_in", "MA2": "ota_in", "MA3": "ota_load", "MA4": "ota_load", "MA5": "ota_tail",
    "MS1": "su_sense", "MS2": "su_load", "MS3": "su_pull",
    "CC": "cc", "RZ": "rz",
}
COMPENSATION_KEYS = {name for names in COMPENSATION.values() for name in names}


def size(value):
    return f"{value:g}"


@dataclass(frozen=True)
class Array:
    name: str          # base name, without the X prefix or a unit index
    units: int
    nodes: tuple       # drain, gate, source, bulk; a chain gives its two ends and the bulk
    subckt: str
    values: tuple      # (key, value) pairs of the sizes, w before l
    chain: bool = False
    geometry: tuple = ()   # (key, value) pairs of a transistor's ad, as, pd and ps, where given

    @property
    def model(self):
        return self.subckt.removeprefix(PREFIX)

    def describe(self):
        values = " ".join(f"{key}={value}" for key, value in self.values)
        return f"{self.units} x {self.model} {values}"


def sizes(core):
    """Every device of the core by its drawn name, as an Array without nets.

    A sized core has no compensation until `longem compensate` adds it.
    """
    found = {}
    for name, key in SIZED_BY.items():
        if key == "m3" or key in core.devices:
            device = core.m3 if key == "m3" else core.devices[key]
            found[name] = Array(name, device.units, (), device.subckt,
                                (("w", size(device.w)), ("l", size(device.l))))
        elif key in core.resistors:
            res = core.resistors[key]
            found[name] = Array(name, res.segments, (), res.subckt, (("l", size(res.l)),),
                                chain=True)
        elif key in core.capacitors:
            cap = core.capacitors[key]
            found[name] = Array(name, cap.units, (), cap.subckt,
                                (("w", size(cap.w)), ("l", size(cap.l))))
        elif key not in COMPENSATION_KEYS:
            raise ParamError(f"the parameters do not size {name} ({key})")
    return found


def _same_values(first, second):
    return [(key, float(value)) for key, value in first] == \
        [(key, float(value)) for key, value in second]


def sized(netlist, core):
    """The devices of a netlist with the sizes and unit counts of the parameters.

    The nets and models come from the netlist, so the model solves the drawn
    topology. An uncompensated core leaves out the netlist's CC and RZ.
    """
    devices, source = netlist.devices, netlist.source
    wanted = sizes(core)
    by_name = {array.name: array for array in devices}
    for array in devices:
        if array.name not in SIZED_BY:
            raise ParamError(f"{source}: has {array.name}, which is not a device of {core.cell}")
        if array.name in wanted and array.subckt != wanted[array.name].subckt:
            raise ParamError(f"{source}: {array.name} is a {array.model}, but the parameters "
                             f"give {wanted[array.name].model}")
    missing = [name for name in wanted if name not in by_name]
    if missing:
        raise ParamError(f"{source}: has no {', '.join(missing)}")
    return [replace(wanted[name], nodes=by_name[name].nodes, geometry=by_name[name].geometry)
            for name in wanted]


def check_sizes(netlist, core):
    """Refuse a netlist whose devices are not sized exactly as the parameters."""
    devices, source = netlist.devices, netlist.source
    wanted = sized(netlist, core)
    for array in wanted:
        drawn = next(found for found in devices if found.name == array.name)
        if drawn.units != array.units or not _same_values(drawn.values, array.values):
            raise ParamError(f"{source}: {array.name} is {drawn.describe()}, but the "
                             f"parameters give {array.describe()}")
    names = {array.name for array in wanted}
    extra = [array.name for array in devices if array.name not in names]
    if extra:
        raise ParamError(f"{source}: has {', '.join(extra)}, which the parameters do not size")
