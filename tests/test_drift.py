# =============================================================================
# test_drift.py  Drift, lock window and hold ramp arithmetic
# =============================================================================
import math

import numpy as np
import pytest

import hold
from model import calibration, drift
from model.control_rules import BANDS, COUNT_DIVIDE, F_TARGET, LOL_TOTAL_QUARTER, MID_CODE, TARGET

VOLTS = np.linspace(0.35, 1.35, 9)


def line(f_at_low, slope):
    return f_at_low + slope * (VOLTS - 0.35)


# =============================================================================
# Drift at a stored code
# =============================================================================
def test_drift_is_a_share_of_the_target():
    assert drift.drift_pct(5.05e9, 4.90e9) == pytest.approx(-3.0)
    assert drift.drift_pct(5.0e9, 5.0e9) == 0


def test_worst_drift_takes_the_largest_magnitude():
    worst = drift.worst_drift([(8, 21, 5.0e9, 5.01e9), (8, 22, 5.05e9, 4.95e9), (9, 3, 4.9e9, 4.95e9)])
    assert worst == dict(pct=pytest.approx(-2.0), band=8, code=22)


def test_worst_drift_needs_points():
    with pytest.raises(ValueError):
        drift.worst_drift([])


# =============================================================================
# Lock window
# =============================================================================
def test_lock_ratios_take_half_a_step_and_one_count():
    low, high = drift.lock_ratios(5.0e9, 5.13e9, 4.87e9)
    assert low == pytest.approx(1 - 0.013 - 1 / TARGET)
    assert high == pytest.approx(1 + 0.013 + 1 / TARGET)


def test_lock_ratios_at_the_last_band_mirror_the_step():
    assert drift.lock_ratios(5.0e9, 5.1e9, None) == drift.lock_ratios(5.0e9, 5.1e9, 4.9e9)
    assert drift.lock_ratios(5.0e9, None, 4.9e9) == drift.lock_ratios(5.0e9, 5.1e9, 4.9e9)


@pytest.mark.parametrize("faster, slower", [(None, None), (4.9e9, 4.8e9), (5.1e9, 5.2e9)])
def test_lock_ratios_refuse_neighbours_that_do_not_bracket(faster, slower):
    with pytest.raises(ValueError):
        drift.lock_ratios(5.0e9, faster, slower)


def test_searched_band_keeps_the_band_nearest_target():
    # Bands 2.6 % apart at MID_CODE, band 8 at 5.0 GHz
    def frequency(band, code):
        assert code == MID_CODE
        return F_TARGET * 1.026 ** (8 - band)

    assert drift.searched_bands(frequency, calibration.window_phases(16)) == [8]


@pytest.mark.parametrize("counts, kept", [(0.5, True), (-1.5, False)])
def test_band_search_keeps_a_band_up_to_its_lock_window(counts, kept):
    # Target set inside (positive counts) or outside the lowest ratio that band 8 allows
    step = 1.026
    low = drift.lock_ratios(1.0, step, 1 / step)[0] + (1 + counts) / TARGET

    def frequency(band, code):
        return F_TARGET / low * step ** (8 - band)

    assert (8 in drift.searched_bands(frequency, calibration.window_phases(16))) == kept


# =============================================================================
# Quasi-static ramp
# =============================================================================
def test_control_voltage_inside_and_beyond_the_curve():
    freqs = line(4.9e9, 0.2e9)
    assert drift.control_voltage(VOLTS, freqs, 5.0e9) == pytest.approx(0.85)
    assert drift.control_voltage(VOLTS, freqs, 4.8e9) == pytest.approx(-0.15)
    assert drift.control_voltage(VOLTS, freqs, 5.2e9) == pytest.approx(1.85)


def test_control_voltage_refuses_a_falling_curve():
    with pytest.raises(ValueError):
        drift.control_voltage(VOLTS, line(5.1e9, -0.2e9), 5.0e9)


def test_ramp_path_moves_from_the_lock_point_to_the_end_curve():
    # A 100 MHz fall at 200 MHz/V moves vctrl up by 0.5 V, evenly
    path = drift.ramp_path(VOLTS, line(4.9e9, 0.2e9), line(4.8e9, 0.2e9), 5.0e9, steps=4)
    assert path == pytest.approx([0.85, 0.975, 1.1, 1.225, 1.35])


def test_window_margin_is_negative_outside():
    assert drift.window_margin([0.35, 0.85, 1.40]) == pytest.approx([0.0, 0.5, -0.05])


def test_hold_ramp_takes_the_worse_lock_point():
    start, end = line(4.9e9, 0.2e9), line(4.85e9, 0.2e9)
    found = drift.hold_ramp(VOLTS, start, end, 0.85, (0.99, 1.01))

    # Lock at 50 MHz above mid-window, then 250 mV higher at the end
    assert found["ratio"] == 1.01
    assert found["v_lock"] == pytest.approx(1.1)
    assert found["v_end"] == pytest.approx(1.35)
    assert found["margin"] == pytest.approx(0.0, abs=1e-12)
    assert found["span"] == pytest.approx(0.25)


def test_hold_ramp_reports_a_loss_of_lock_as_a_negative_margin():
    found = drift.hold_ramp(VOLTS, line(4.9e9, 0.2e9), line(4.75e9, 0.2e9), 0.85, (0.99, 1.01))
    assert found["margin"] == pytest.approx(-0.5)


# =============================================================================
# Tracking error
# =============================================================================
def test_tracking_error_from_charge_balance():
    # 100 pF slewed by 0.8 V in 1 ms by 100 uA needs 8e-4 of a reference period
    error = drift.tracking_error(0.8, 100e-12, 100e-6)
    assert error == pytest.approx(100e-12 * 800 / 100e-6 * drift.T_REF)
    assert error == pytest.approx(5.12e-12)


def test_lock_slip_is_the_detector_total_in_oscillator_cycles():
    assert drift.LOCK_SLIP == pytest.approx(LOL_TOTAL_QUARTER * (COUNT_DIVIDE / 4) / F_TARGET)
    assert drift.tracking_share(drift.LOCK_SLIP / 2) == pytest.approx(0.5)


@pytest.mark.parametrize("args", [(0.5, 0.0, 1e-4), (0.5, 1e-10, 0.0), (0.5, 1e-10, 1e-4, 0.0)])
def test_tracking_error_refuses_empty_parts(args):
    with pytest.raises(ValueError):
        drift.tracking_error(*args)


def test_tracking_share_refuses_a_non_finite_error():
    with pytest.raises(ValueError):
        drift.tracking_share(math.inf)


# =============================================================================
# Hold stage on the bench side
# =============================================================================
class FakeCurves:
    """Counted curves of one end: bands 2.6 % apart at MID_CODE, band 8 at target."""

    def __init__(self, name, scale):
        self.condition, self.scale = name, scale
        self.levels = {MID_CODE: 0.85}

    def bench_frequency(self, band, code):
        return F_TARGET * self.scale * 1.026 ** (8 - band)

    def __call__(self, band, code):
        return self.bench_frequency(band, code)


class FakeCondition:
    def __init__(self, name):
        self.header, self.netlist, self.folder, self.vdd = None, None, name, 1.8


def test_hold_stage_runs_only_the_searched_bands(monkeypatch):
    runs = []

    def run_band(header, netlist, folder, band, vctrls, vdd):
        runs.append((folder, band))
        scale = 0.99 if folder.endswith("hot") else 1.0
        return [dict(f=scale * (F_TARGET * 1.026 ** (8 - band) + 0.2e9 * (vctrl - 0.85))) for vctrl in vctrls]

    monkeypatch.setattr(hold.vco, "run_band", run_band)
    counted = {name: FakeCurves(FakeCondition(name), 1.0)
               for name in ("low_cold", "low_hot", "high_cold", "high_hot")}
    results = hold.hold_stage(counted, calibration.window_phases(16))

    assert set(results) == set(hold.RAMPS)
    assert {band for _, band in runs} == {8}
    assert len(runs) == len(set(runs))
    assert all(found["band"] == 8 for found in results.values())

    # Cooling raises the curve by 1/0.99, and vctrl falls at 0.2 GHz/V to hold the lock frequency
    cooling = results["1v71_hot_cold"]
    f_lock = 0.99 * (F_TARGET + 0.2e9 * (cooling["v_lock"] - 0.85))
    assert cooling["v_end"] == pytest.approx(cooling["v_lock"] - (1 / 0.99 - 1) * f_lock / 0.2e9, rel=1e-9)
    assert cooling["margin"] == pytest.approx(cooling["v_end"] - 0.35, rel=1e-9)


def test_neighbours_stop_at_the_band_ends():
    curves = FakeCurves("own", 1.0)
    assert hold.neighbours(curves, 0)[0] is None
    assert hold.neighbours(curves, BANDS - 1)[1] is None
    faster, slower = hold.neighbours(curves, 8)
    assert faster > curves.bench_frequency(8, MID_CODE) > slower
