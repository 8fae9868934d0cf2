# =============================================================================
# test_settling.py  Time-stepped loop from release to lock
# =============================================================================
import math

import numpy as np
import pytest

from model import loop_model, settling
from model.control_rules import F_TARGET

PARTS = dict(r1=14e3, c1=20e-12, c2=0.3e-12, r3=3e3, c3=0.8e-12)
KVCO = 170e6
CURVE = [(v, F_TARGET + KVCO * (v - 0.75)) for v in np.linspace(0.35, 1.35, 5)]
ICP = 200e-6


# =============================================================================
# Oscillator and filter
# =============================================================================
def test_oscillator_curve_and_inverse():
    oscillator = settling.Oscillator(CURVE)
    assert oscillator(0.85) == pytest.approx(F_TARGET + 0.1 * KVCO, rel=1e-9)
    assert oscillator(2.0) == pytest.approx(oscillator(1.35), rel=1e-12)
    assert oscillator.voltage(F_TARGET * 1.01) == pytest.approx(0.75 + 0.01 * F_TARGET / KVCO, abs=1e-6)
    with pytest.raises(ValueError):
        oscillator.voltage(F_TARGET * 1.2)


@pytest.mark.parametrize("curve", [[(0.4, 5e9)], [(0.4, 5e9), (0.8, 4.9e9)], [(0.4, 5e9), (0.4, 5.1e9)],
                                   [(0.4, 5e9, 1), (0.8, 5.1e9, 1)], [(0.4, float("nan")), (0.8, 5e9)], "curve"])
def test_oscillator_refuses_garbled_curves(curve):
    with pytest.raises(ValueError):
        settling.Oscillator(curve)


def test_filter_ramps_at_current_over_total_capacitance():
    loop_filter = settling.Filter(PARTS)
    x = np.zeros(3)
    for _ in range(100):
        x_before = x
        x = loop_filter.step(x, 1e-6, 10e-9)
    total = PARTS["c1"] + PARTS["c2"] + PARTS["c3"]
    assert (x[1] - x_before[1]) / 10e-9 == pytest.approx(1e-6 / total, rel=1e-6)
    assert x[0] > x[2] > x[1]


def test_state_space_refuses_a_missing_capacitor():
    with pytest.raises(ValueError):
        settling.state_space(**dict(PARTS, c2=0.0))


def test_filter_fit_recovers_scaled_parts():
    f = np.logspace(3, 9, 241)
    true = dict(r1=PARTS["r1"] * 1.1, c1=PARTS["c1"] * 0.9, c2=PARTS["c2"] * 0.9,
                r3=PARTS["r3"] * 1.1, c3=PARTS["c3"] * 0.9 + 0.3e-12)
    z = loop_model.filter_impedance(f, **true)
    fitted = settling.filter_parts(f, z, PARTS, 0.3e-12)
    for name, value in true.items():
        assert fitted[name] == pytest.approx(value, rel=1e-4)


def test_filter_fit_refuses_bad_input():
    f = np.logspace(3, 9, 241)
    z = loop_model.filter_impedance(f, **PARTS)
    with pytest.raises(ValueError):
        settling.filter_parts(f, z, {key: PARTS[key] for key in ("r1", "c1", "c2", "r3")}, 0.3e-12)
    with pytest.raises(ValueError):
        settling.filter_parts(f[:100], z, PARTS, 0.3e-12)
    with pytest.raises(ValueError):
        settling.filter_parts(f, z, PARTS, -1.0)


# =============================================================================
# Pump
# =============================================================================
def test_pump_signs_and_saturation():
    assert settling.pump_current(1, 0.8, 200e-6, 190e-6) == 200e-6
    assert settling.pump_current(-1, 0.8, 200e-6, 190e-6) == -190e-6
    assert settling.pump_current(0, 0.8, 200e-6, 190e-6) == 0.0
    assert settling.pump_current(1, 1.36, 200e-6, 190e-6) == 0.0
    assert settling.pump_current(-1, 0.34, 200e-6, 190e-6) == 0.0


# =============================================================================
# Loop
# =============================================================================
def test_open_loop_phase_walks_by_the_frequency_error():
    # a pump of 1 pA leaves the oscillator free, so a 1 % fast fb edge comes
    # earlier by T_REF (1 - 1 / 1.01) every cycle
    v_start = settling.Oscillator(CURVE).voltage(F_TARGET * 1.01)
    run = settling.settle(CURVE, 1e-12, 1e-12, PARTS, v_start, 1e-9, 40)
    steps = np.diff(run["errors"][:10])
    assert np.allclose(steps, -settling.T_REF * (1 - 1 / 1.01), rtol=1e-4)
    assert run["errors"][0] == pytest.approx(1e-9, abs=1e-15)


def test_locked_start_stays_locked():
    run = settling.settle(CURVE, ICP, ICP, PARTS, 0.75, 0.0, 60)
    assert run["settled"] and run["settle_time"] == 0.0
    assert np.max(np.abs(run["errors"])) < 1e-13


@pytest.mark.parametrize("error", [0.01, -0.01])
def test_one_percent_settles_in_about_a_microsecond(error):
    v_start = settling.Oscillator(CURVE).voltage(F_TARGET * (1 + error))
    run = settling.settle(CURVE, ICP, ICP, PARTS, v_start, 0.3e-9, 400)
    assert run["settled"]
    assert 0.5e-6 < run["settle_time"] < 1.5e-6
    assert abs(run["ppm"][-1]) < 1


def test_larger_errors_settle_later():
    oscillator = settling.Oscillator(CURVE)
    small = settling.settle(CURVE, ICP, ICP, PARTS, oscillator.voltage(F_TARGET * 1.002), 0.0, 400)
    large = settling.settle(CURVE, ICP, ICP, PARTS, oscillator.voltage(F_TARGET * 1.01), 0.0, 400)
    assert small["settle_time"] < large["settle_time"]


@pytest.mark.parametrize("arguments", [dict(phase_error=4e-9), dict(cycles=10), dict(v_start=-0.5),
                                       dict(phase_error="0")])
def test_settle_refuses_bad_input(arguments):
    values = dict(curve=CURVE, i_up=ICP, i_down=ICP, parts=PARTS, v_start=0.75, phase_error=0.0, cycles=60)
    with pytest.raises(ValueError):
        settling.settle(**dict(values, **arguments))


def test_locked_trace_runs_on_at_target():
    run = settling.settle(CURVE, ICP, ICP, PARTS, 0.75, 0.0, 60)
    time, cycles = settling.locked_trace(run, 2e-6)
    assert time[-1] >= time[0] + 2e-6
    assert (cycles[-1] - cycles[-2]) / (time[-1] - time[-2]) == pytest.approx(F_TARGET, rel=1e-12)
    with pytest.raises(ValueError):
        settling.locked_trace(dict(run, settled=False), 2e-6)
    assert math.isfinite(run["settle_time"])
