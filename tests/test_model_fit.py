import math
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.model_fit import (NODES, boost_static, drain_current, fit_boost, fit_first_order, fit_hold_rate,
                               fit_network, fit_pair, hold_decay, network_admittance, pair_small_signal,
                               read_admittance_column, read_table, thermal_voltage)

CASES = Path(__file__).parent / "cases"
UT = thermal_voltage(27)
DEVICE = {"is_spec": 3e-6, "vt0": 0.57, "n": 1.2, "m": 1.33}


def sweeps(params=DEVICE):
    gate = np.arange(0.74, 1.34, 0.005)
    source = np.arange(0.31, 0.81, 0.005)
    vg = np.concatenate([gate, np.full(source.size, 1.09)])
    vs = np.concatenate([np.full(gate.size, 0.509), source])
    return vg, vs, drain_current(params, vg, vs, 1.09, UT)


def test_pair_fit_recovers_a_known_device():
    vg, vs, current = sweeps()
    fit = fit_pair(vg, vs, 1.09, current, UT)
    for name in DEVICE:
        assert fit[name] == pytest.approx(DEVICE[name], rel=1e-3)


def test_pair_fit_keeps_gms_over_gm():
    # gms is n gm, and the gate slope m stays apart
    vg, vs, current = sweeps()
    fit = fit_pair(vg, vs, 1.09, current, UT)
    gm, gms, _ = pair_small_signal(fit, 1.09, 0.509, 1.09, UT)
    assert gms / gm == pytest.approx(1.2, rel=1e-3)

    # deep in weak inversion, gm is I/(m UT)
    gm, _, _ = pair_small_signal(fit, 0.85, 0.509, 1.09, UT)
    assert gm == pytest.approx(float(drain_current(DEVICE, 0.85, 0.509, 1.09, UT)) / (1.33 * UT), rel=0.02)


def test_pair_fit_sees_a_doubled_current():
    vg, vs, current = sweeps()
    fit = fit_pair(vg, vs, 1.09, 2 * current, UT)
    assert fit["is_spec"] == pytest.approx(2 * DEVICE["is_spec"], rel=0.05) or fit["vt0"] < DEVICE["vt0"] - 0.01


def test_pair_fit_refuses_garbled_sweeps():
    vg, vs, current = sweeps()
    with pytest.raises(MeasureError):
        fit_pair(vg[:5], vs[:5], 1.09, current[:5], UT)
    bad = current.copy()
    bad[3] = np.nan
    with pytest.raises(MeasureError):
        fit_pair(vg, vs, 1.09, bad, UT)
    with pytest.raises(MeasureError):
        fit_pair(vg, vs, 1.09, np.random.default_rng(1).uniform(1e-9, 1e-6, current.size), UT)


NETWORK = {"cc": 2.1e-12, "cg": 0.06e-12, "cgs": 0.03e-12, "cgd": 0.004e-12, "crb": 0.4e-12, "csb": 0.12e-12,
           "gsb": 1e-9, "cs": 10e-12, "cd": 12.2e-12, "gd": 5e-9, "cx": 0.05e-12, "gx": 5e-9, "cravg": 0.9e-12,
           "cbyp": 1.1e-12, "ccm": 0.14e-12}
FIXED = {"rb": 20e6, "rs": 4e6, "ravg": 40e6, "gm": 4.7e-6, "gms": 5.6e-6, "gmd": 1e-12, "gload": 1.2e-6}


def test_network_fit_recovers_known_elements():
    omega = 2 * math.pi * 32768
    measured = network_admittance({**FIXED, **NETWORK}, omega)
    fit = fit_network(measured, omega, FIXED)
    for name in ("cc", "cs", "cd", "cbyp", "cg", "crb"):
        assert fit[name] == pytest.approx(NETWORK[name], rel=0.02)
    assert fit["rms_relative_error"] < 1e-4


def test_network_gate_line_loads_the_gate():
    # the gate-bias line's own capacitance shows on the gate's diagonal
    omega = 2 * math.pi * 32768
    bare = network_admittance({**FIXED, **NETWORK, "crb": 0}, omega)
    loaded = network_admittance({**FIXED, **NETWORK}, omega)
    gate = NODES.index("g1")
    assert loaded[gate, gate].imag > bare[gate, gate].imag


def test_network_fit_refuses_a_wrong_matrix():
    with pytest.raises(MeasureError):
        fit_network(np.ones((6, 6), complex), 2e5, FIXED)
    bad = np.ones((7, 7), complex)
    bad[2, 2] = np.nan
    with pytest.raises(MeasureError):
        fit_network(bad, 2e5, FIXED)


REGULATOR = {"ibase": 11e-9, "iboost": 11.5e-9, "h0": 0.06, "nc": 1.4, "nf": 1.3}


def test_boost_fit_recovers_the_curve():
    amplitude = np.arange(0, 0.85, 0.1)
    current = boost_static(amplitude, REGULATOR, UT)
    fit = fit_boost(amplitude, current, UT)
    assert boost_static(amplitude, fit, UT) == pytest.approx(current, rel=1e-3)
    assert fit["ibase"] + fit["iboost"] == pytest.approx(22.5e-9, rel=0.02)


def test_boost_fit_refuses_a_rising_reference():
    amplitude = np.arange(0, 0.85, 0.1)
    current = boost_static(amplitude, REGULATOR, UT)
    with pytest.raises(MeasureError):
        fit_boost(amplitude, current[::-1], UT)
    with pytest.raises(MeasureError):
        fit_boost(amplitude[:3], current[:3], UT)
    with pytest.raises(MeasureError):
        fit_boost(amplitude, np.full(amplitude.size, 20e-9), UT)


def test_hold_rate_fit_recovers_the_rate():
    time = np.linspace(0, 2e-3, 400)
    current = hold_decay(time, REGULATOR, UT, 0.5, 2e4)
    rate, error = fit_hold_rate(time, current, REGULATOR, UT, 0.5)
    assert rate == pytest.approx(2e4, rel=1e-3)
    with pytest.raises(MeasureError):
        fit_hold_rate(time, np.full(time.size, 20e-9), REGULATOR, UT, 0.5)


def test_first_order_fit_recovers_tau_and_sign():
    time = np.linspace(0, 2.5e-3, 500)
    final, tau, _ = fit_first_order(time, -8e-9 * -np.expm1(-time / 0.3e-3))
    assert tau == pytest.approx(0.3e-3, rel=1e-3)
    assert final == pytest.approx(-8e-9, rel=1e-3)
    with pytest.raises(MeasureError):
        fit_first_order(time, np.zeros(time.size))


def test_admittance_column_reads_and_turns_the_sign():
    frequency, column = read_admittance_column(CASES / "admittance_good.txt")
    assert frequency == 32768
    assert column[0] == pytest.approx(3.2771621462e-07 + 3.1479319212e-06j)
    assert column.size == len(NODES)


@pytest.mark.parametrize("name", ["admittance_swapped.txt", "admittance_short.txt", "no_such_file.txt"])
def test_admittance_column_refuses_garbled_files(name):
    with pytest.raises(MeasureError):
        read_admittance_column(CASES / name)


def test_table_refuses_a_wrong_scale():
    with pytest.raises(MeasureError):
        read_table(CASES / "admittance_good.txt", "time", ["i(vd1)"])
