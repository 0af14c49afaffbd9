from dataclasses import dataclass

from .params import PREFIX

PORTS = ("VDD", "VSS", "IOUT", "VBN")
PORT_DIRECTIONS = {"VDD": "inout", "VSS": "inout", "IOUT": "out", "VBN": "out"}


def size(value):
    return f"{value:g}"


@dataclass(frozen=True)
class Array:
    name: str          # base name, without the X prefix or a unit index
    units: int
    nodes: tuple       # symbol pin order; a chain gives its two ends and the bulk
    subckt: str
    values: tuple      # (key, value) pairs, in netlist order
    group: str
    chain: bool = False
    indexed: bool = True    # the MIM is netlisted as XCC, without a unit index

    @property
    def model(self):
        return self.subckt.removeprefix(PREFIX)

    def chain_nets(self):
        start, end, _ = self.nodes
        inner = [f"{self.name.lower()}_{index}" for index in range(1, self.units)]
        return [start, *inner, end]

    def members(self):
        if not self.indexed:
            return [(f"X{self.name}", self.nodes)]
        if self.chain:
            nets = self.chain_nets()
            bulk = self.nodes[2]
            return [(f"X{self.name}_{index}", (nets[index - 1], nets[index], bulk))
                    for index in range(1, self.units + 1)]
        return [(f"X{self.name}_{index}", self.nodes) for index in range(1, self.units + 1)]


def _mos(name, device, drain, gate, source, bulk, group):
    values = (("w", size(device.w)), ("l", size(device.l)))
    return Array(name, device.units, (drain, gate, source, bulk), device.subckt, values, group)


def _chain(name, res, start, end, group):
    return Array(name, res.segments, (start, end, "VSS"), res.subckt, (("l", size(res.l)),),
                 group, chain=True)


def arrays(core):
    dev = core.devices
    res = core.resistors

    found = [
        # BETA MULTIPLIER
        _mos("M1", dev["m1"], "VBN", "VBN", "VSS", "VSS", "beta multiplier"),
        _mos("M2", dev["m2"], "d2", "VBN", "s2", "VSS", "beta multiplier"),
        _chain("RS", res["rs"], "s2", "VSS", "beta multiplier"),
        _mos("M3", core.m3, "VBN", "pg", "VDD", "VDD", "beta multiplier"),
        _mos("M4", dev["m4"], "d2", "pg", "VDD", "VDD", "beta multiplier"),
        _mos("MOUT", dev["mout"], "IOUT", "pg", "VDD", "VDD", "beta multiplier"),

        # OTA
        # d2 drives the diode side, so it is the non-inverting input.
        _mos("MA1", dev["ota_in"], "da", "d2", "tail", "VSS", "ota"),
        _mos("MA2", dev["ota_in"], "pg", "VBN", "tail", "VSS", "ota"),
        _mos("MA3", dev["ota_load"], "da", "da", "VDD", "VDD", "ota"),
        _mos("MA4", dev["ota_load"], "pg", "da", "VDD", "VDD", "ota"),
        _mos("MA5", dev["ota_tail"], "tail", "VBN", "VSS", "VSS", "ota"),

        # START-UP
        _mos("MS1", dev["su_sense"], "su", "VBN", "VSS", "VSS", "start-up"),
        _mos("MS2", dev["su_load"], "su", "VBN", "VDD", "VDD", "start-up"),
        _mos("MS3", dev["su_pull"], "pg", "su", "VSS", "VSS", "start-up"),

    ]

    # COMPENSATION
    # A sized core has none until `longem compensate` adds it. The top plate
    # goes on pg and the bottom plate on the resistor side.
    if "cc" in core.capacitors:
        cc = core.capacitors["cc"]
        found += [
            Array("CC", 1, ("pg", "cz"), cc.subckt, (("w", size(cc.w)), ("l", size(cc.l))),
                  "compensation", indexed=False),
            _chain("RZ", res["rz"], "cz", "d2", "compensation"),
        ]
    return found
