import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("gate_charge", ROOT / "tools" / "gate_charge.py")
gate_charge = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gate_charge)

GRID = np.linspace(0.0, 1.6, 801)


def test_constant_capacitance_gives_c_times_swing():
    c = np.full_like(GRID, 2e-12)
    assert gate_charge.integrate(GRID, c, 0.295, 0.891) == pytest.approx(2e-12 * 0.596, rel=1e-12)


def test_linear_capacitance_is_exact_between_grid_points():
    # c = a + b v integrates to a (v1 - v0) + b (v1^2 - v0^2) / 2, ends off the grid
    a, b = 1e-12, 1.5e-12
    c = a + b * GRID
    v0, v1 = 0.1513, 0.9617
    expected = a * (v1 - v0) + b * (v1 ** 2 - v0 ** 2) / 2
    assert gate_charge.integrate(GRID, c, v0, v1) == pytest.approx(expected, rel=1e-12)


def test_direction_changes_the_sign_only():
    c = 1e-12 + 0.5e-12 * GRID
    forward = gate_charge.integrate(GRID, c, 0.2, 1.3)
    assert gate_charge.integrate(GRID, c, 1.3, 0.2) == pytest.approx(-forward, rel=1e-12)
    assert gate_charge.integrate(GRID, c, 0.7, 0.7) == 0.0


def test_integration_outside_the_sweep_raises():
    with pytest.raises(gate_charge.GateChargeError):
        gate_charge.integrate(GRID, np.ones_like(GRID), -0.1, 0.5)


def test_find_gate_on_an_exponential_current():
    # 1 uA at 0.5 V, tenfold per 100 mV: 15 mA at 0.5 + 0.1 log10(15000)
    current = 1e-6 * 10 ** ((GRID - 0.5) / 0.1)
    found = gate_charge.find_gate(GRID, current, 0.4, 15e-3, rising=True)
    assert found == pytest.approx(0.5 + 0.1 * np.log10(15e3), abs=1e-9)


def test_find_gate_moves_down_for_a_pmos():
    # a pmos grows as its gate falls
    current = 1e-6 * 10 ** ((1.1 - GRID) / 0.1)
    found = gate_charge.find_gate(GRID, current, 1.2, 15e-3, rising=False)
    assert found == pytest.approx(1.1 - 0.1 * np.log10(15e3), abs=1e-9)


def test_find_gate_that_does_not_bracket_raises():
    current = 1e-6 * 10 ** ((GRID - 0.5) / 0.5)   # 1.6 mA at most
    with pytest.raises(gate_charge.GateChargeError, match="does not bracket"):
        gate_charge.find_gate(GRID, current, 0.6, 15e-3, rising=True)


def test_find_gate_in_the_wrong_direction_raises():
    current = 1e-6 * 10 ** ((GRID - 0.5) / 0.1)
    with pytest.raises(gate_charge.GateChargeError):
        gate_charge.find_gate(GRID, current, 0.6, 15e-3, rising=False)


def test_find_gate_already_past_the_target_raises():
    current = 1e-6 * 10 ** ((GRID - 0.5) / 0.1)
    with pytest.raises(gate_charge.GateChargeError):
        gate_charge.find_gate(GRID, current, 1.5, 15e-3, rising=True)


def test_node_capacitance_of_a_gate_and_of_a_diode():
    gate = {"cgg": 1.0, "cgsol": 0.2, "cgdol": 0.3}
    assert gate_charge.node_capacitance(gate, diode=False) == pytest.approx(1.5)
    diode = {"cgg": 1.0, "cgd": -0.1, "cdd": 0.05, "cdg": 0.4, "cgsol": 0.2, "cjd": 0.3}
    assert gate_charge.node_capacitance(diode, diode=True) == pytest.approx(1.25)


def test_ramps_cancel_a_dc_current():
    charge, dc = 1.2e-12, 3e-6
    short, long = 10e-9, 20e-9
    found = gate_charge.charge_from_ramps(charge + dc * short, charge + dc * long, short, long)
    assert found == pytest.approx(charge, rel=1e-12)
    with pytest.raises(gate_charge.GateChargeError):
        gate_charge.charge_from_ramps(1.0, 1.0, short, short)
