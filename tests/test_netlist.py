import dataclasses
import re

import pytest

from longem import cmbias, netlist, params
from longem.params import ParamError

CELL = "cmbias"
HEAD = ".subckt cmbias VDD VSS IOUT VBN\n"


def devices(path):
    return {array.name: array for array in netlist.load(path, CELL, cmbias.PORTS).devices}


# REFUSED NETLISTS

@pytest.mark.parametrize("body, message", [
    ("XM1[0] VBN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 m=2\n",
     "a unit count must be an instance array"),
    ("XRS[0] s2 VSS VSS sky130_fd_pr__res_xhigh_po_0p69 L=9 ad=0.29\n",
     "ad=0.29, which the tool does not read"),
    ("XM1[0] VBN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 ad=wide\n",
     "ad=wide, which is not a number"),
    ("XM1[0] VBN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 ad=0.29 pd=2.58\n"
     "XM1[1] VBN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 ad=0.29 pd=2.6\n",
     "M1[1] differs in model, size or diffusion from M1[0]"),
    ("XM1[0] VBN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1\n"
     "XM1[2] VBN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1\n",
     "M1 has units [0, 2], not 0 to 1"),
    ("XM1[0] VBN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1\n"
     "XM1[1] VBN d2 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1\n",
     "M1[1] is wired to VBN d2 VSS VSS, but M1[0] to VBN VBN VSS VSS"),
    ("XRZ[0] cz rz_1 VSS sky130_fd_pr__res_xhigh_po_0p69 L=9\n"
     "XRZ[1] rz_2 d2 VSS sky130_fd_pr__res_xhigh_po_0p69 L=9\n",
     "the segments of RZ do not run in series"),
    ("XRZ[0] cz rz_1 VSS sky130_fd_pr__res_xhigh_po_0p69 L=9\n"
     "XRZ[1] rz_1 d2 VSS sky130_fd_pr__res_xhigh_po_0p69 L=9\n"
     "XM1[0] rz_1 VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1\n",
     "net rz_1 inside the chain RZ reaches another terminal"),
    ("R1 VBN VSS 1k\n", "cannot read the instance name 'R1'"),
    ("XM1[0] VBN VBN VSS VSS nmos L=1 W=1\n", "which is no kit device"),
    ("XM1[0] VBN VBN VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1\n", "has 3 terminals"),
    ("XM1[0] VBN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1\n", "XM1[0] gives no l"),
])
def test_reader_refuses(body, message):
    with pytest.raises(ParamError, match=message.replace("[", r"\[").replace("]", r"\]")):
        netlist.read(HEAD + body + ".ends\n", "cells.spice", CELL, cmbias.PORTS)


def test_reader_refuses_a_port_order():
    with pytest.raises(ParamError, match="has ports VDD VSS VBN IOUT, not VDD VSS IOUT VBN"):
        netlist.read(".subckt cmbias VDD VSS VBN IOUT\n.ends\n", "cells.spice", CELL,
                     cmbias.PORTS)


def test_reader_refuses_a_statement_outside_the_cell():
    with pytest.raises(ParamError, match="has statements outside .subckt cmbias"):
        netlist.read(HEAD + ".ends\nvdd VDD 0 1.2\n", "cells.spice", CELL, cmbias.PORTS)


# ACCEPTED NETLIST

def test_reader_groups_units_and_chains(root):
    found = devices(root / "netlist" / "cmbias.spice")
    core = params.load(root / "designs/cmbias.params.toml")
    assert found["M3"].units == core.k * core.devices["m4"].units
    assert found["RZ"].chain and found["RZ"].units == core.resistors["rz"].segments
    assert found["RZ"].nodes == ("cz", "d2", "VSS")
    assert found["RS"].nodes == ("s2", "VSS", "VSS")
    assert found["CC"].nodes == ("pg", "cz") and not found["CC"].chain


def test_reader_keeps_the_diffusions_given(root):
    text = (root / "netlist" / "cmbias.spice").read_text().replace(
        "sky130_fd_pr__nfet_01v8_lvt L=1 W=0.42", "sky130_fd_pr__nfet_01v8_lvt L=1 W=0.42 "
        "AD=0.1218 PD=1.42 AS=0.1218 PS=1.42")
    found = {array.name: array for array in netlist.read(text, "cells.spice", CELL,
                                                         cmbias.PORTS).devices}
    assert found["MA5"].geometry == (("ad", "0.1218"), ("as", "0.1218"), ("pd", "1.42"),
                                     ("ps", "1.42"))
    assert found["M1"].geometry == ()
    core = params.load(root / "designs/cmbias.params.toml")
    sized = {array.name: array for array in cmbias.sized(
        netlist.read(text, "cells.spice", CELL, cmbias.PORTS), core)}
    assert sized["MA5"].geometry == found["MA5"].geometry


def test_sizes_that_differ_from_the_parameters_are_refused(root):
    text = (root / "netlist" / "cmbias.spice").read_text().replace(
        "sky130_fd_pr__nfet_01v8_lvt L=1 W=0.42", "sky130_fd_pr__nfet_01v8_lvt L=3 W=0.42")
    found = netlist.read(text, "cells.spice", CELL, cmbias.PORTS)
    with pytest.raises(ParamError, match=r"cells.spice: MA5 is 1 x nfet_01v8_lvt w=0.42 l=3, "
                                         r"but the parameters give 1 x nfet_01v8_lvt w=0.42 l=1"):
        cmbias.check_sizes(found, params.load(root / "designs/cmbias.params.toml"))


@pytest.mark.parametrize("drawn, given", [(1, 2), (2, 1)])
def test_cc_count_that_differs_from_the_parameters_is_refused(root, drawn, given):
    text = (root / "netlist" / "cmbias.spice").read_text()
    single = re.search(r"^XCC\[0\] (.*)$", text, re.M)
    units = "\n".join(f"XCC[{index}] {single.group(1)}" for index in range(drawn))
    found = netlist.read(text.replace(single.group(0), units), "cells.spice", CELL, cmbias.PORTS)
    core = params.load(root / "designs/cmbias.params.toml")
    cc = dataclasses.replace(core.capacitors["cc"], units=given)
    core = dataclasses.replace(core, capacitors={"cc": cc})
    side = f"w={cc.w:g} l={cc.l:g}"
    with pytest.raises(ParamError, match=rf"cells.spice: CC is {drawn} x cap_mim_m3_1 {side}, "
                                         rf"but the parameters give {given} x cap_mim_m3_1 "
                                         rf"{side}"):
        cmbias.check_sizes(found, core)
