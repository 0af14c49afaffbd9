import numpy as np
import pytest

from longem.network import GROUND, Network, NetworkError

FREQUENCY = 1e6                 # Hz
RESISTANCE = 100e3              # ohm
OMEGA = 2 * np.pi * FREQUENCY


def driven(charge, bulk=GROUND):
    """A transistor with only its charges, gate driven by 1 V, drain to ground through a resistor."""
    network = Network()
    network.voltage_source("vg", "g", GROUND, 1.0)
    network.resistor("d", GROUND, RESISTANCE)
    if bulk != GROUND:
        network.resistor(bulk, GROUND, RESISTANCE)
    network.mos("d", "g", GROUND, bulk, 0.0, 0.0, 0.0, charge)
    return network.solve_numeric([FREQUENCY])


# HAND CALCULATION
# KCL at the drain: v(d)/R + s (dQd/dVg + dQd/dVd v(d)) = 0, and the source
# delivers s (dQg/dVg + dQg/dVd v(d)) into the gate.
@pytest.mark.parametrize("drain_by_gate, gate_by_drain", [(-1e-15, -0.2e-15),
                                                          (-0.2e-15, -1e-15)])
def test_charge_matrix_against_a_hand_calculation(drain_by_gate, gate_by_drain):
    charge = {("g", "g"): 3e-15, ("g", "d"): gate_by_drain,
              ("d", "g"): drain_by_gate, ("d", "d"): 2e-15}
    found = driven(charge)
    s = 1j * OMEGA
    drain = -s * drain_by_gate * RESISTANCE / (1 + s * 2e-15 * RESISTANCE)
    gate = s * (3e-15 + gate_by_drain * drain)
    assert found["d"][0] == pytest.approx(drain, rel=1e-9)
    assert -found["i(vg)"][0] == pytest.approx(gate, rel=1e-9)


def test_symmetric_charge_matrix_is_a_capacitor():
    capacitance = 5e-15
    charge = {("g", "g"): capacitance, ("g", "d"): -capacitance,
              ("d", "g"): -capacitance, ("d", "d"): capacitance}
    plain = Network()
    plain.voltage_source("vg", "g", GROUND, 1.0)
    plain.resistor("d", GROUND, RESISTANCE)
    plain.capacitor("g", "d", capacitance)
    assert driven(charge)["d"][0] == pytest.approx(plain.solve_numeric([FREQUENCY])["d"][0],
                                                   rel=1e-12)


def test_bulk_carries_what_the_other_terminals_draw():
    charge = {("g", "g"): 3e-15, ("d", "g"): -1e-15}
    found = driven(charge, bulk="b")
    # the charges sum to zero, so what enters the gate leaves by the drain and the bulk
    into_gate = -found["i(vg)"][0]
    out_of_drain = found["d"][0] / RESISTANCE
    out_of_bulk = found["b"][0] / RESISTANCE
    assert into_gate == pytest.approx(out_of_drain + out_of_bulk, rel=1e-9)
    assert abs(out_of_bulk) > 0.5 * abs(into_gate)


@pytest.mark.parametrize("pair", [("b", "g"), ("g", "x"), ("gd",)])
def test_garbled_terminal_pair_is_refused(pair):
    network = Network()
    with pytest.raises(NetworkError, match="no terminal pair"):
        network.mos("d", "g", "s", GROUND, 1e-6, 1e-7, 0.0, {pair: 1e-15})
