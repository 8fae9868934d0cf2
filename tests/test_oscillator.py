# =============================================================================
# test_oscillator.py  Known answers of the oscillator and divider model
# =============================================================================
import json

import numpy as np
import pytest

from model import oscillator

VCTRL = [0.35, 0.75, 0.95, 1.35]
GAIN = 150e6


def band_row(band, gain=GAIN):
    centre = 5.6e9 - 75e6 * band
    return [centre + gain * (v - 0.85) for v in VCTRL]


@pytest.fixture
def curves():
    return oscillator.BandCurves(VCTRL, [band_row(b) for b in range(16)],
                                 np.linspace(0.35, 1.35, 64))


def run_edges(osc, seconds):
    """Rising cnt_clk edges over seconds, stepping edge to edge."""
    elapsed, rising = 0.0, 0
    while True:
        step = osc.time_to_toggle()
        if step is None or elapsed + step > seconds:
            osc.advance(seconds - elapsed)
            return rising
        before = osc.level()
        osc.advance(step * (1 + 1e-12))
        elapsed += step * (1 + 1e-12)
        rising += osc.level() == 1 and before == 0


# =============================================================================
# Curves
# =============================================================================
def test_frequency_between_points(curves):
    assert curves.frequency(8, 0.85) == pytest.approx(5.0e9, rel=1e-12)
    assert curves.frequency(8, 1.35) == pytest.approx(5.075e9, rel=1e-12)
    assert curves.frequency(0, 0.85) > curves.frequency(1, 0.85)


def test_frequency_clamped_at_window(curves):
    assert curves.frequency(8, 2.0) == curves.frequency(8, 1.35)
    assert curves.frequency(8, 0.0) == curves.frequency(8, 0.35)


def test_inverse(curves):
    assert curves.vctrl_for(8, 5.03e9) == pytest.approx(1.05, abs=1e-9)
    assert curves.vctrl_for(8, 6e9) == pytest.approx(1.35)


@pytest.mark.parametrize("bands, levels", [
    ([band_row(b) for b in range(15)], np.linspace(0.35, 1.35, 64)),
    ([band_row(b) for b in range(15)] + [band_row(3)[::-1]], np.linspace(0.35, 1.35, 64)),
    ([band_row(b) for b in range(16)], np.linspace(0.35, 1.35, 63)),
    ([band_row(b) for b in range(16)], np.linspace(1.35, 0.35, 64)),
    ([band_row(b)[:3] + [float("nan")] for b in range(16)], np.linspace(0.35, 1.35, 64)),
])
def test_garbled_curves_fail(bands, levels):
    with pytest.raises(ValueError):
        oscillator.BandCurves(VCTRL, bands, levels)


def test_load_missing_key_fails(tmp_path):
    path = tmp_path / "curves.json"
    path.write_text(json.dumps({"vctrl_v": VCTRL, "bands_hz": [band_row(b) for b in range(16)]}))
    with pytest.raises(ValueError):
        oscillator.BandCurves.load(path)
    with pytest.raises(ValueError):
        oscillator.BandCurves.load(tmp_path / "absent.json")


# =============================================================================
# Window counts
# =============================================================================
def test_window_count_known():
    assert oscillator.window_count(5.0e9, 1024) == 512
    assert oscillator.window_count(5.0e9, 256) == 128
    assert oscillator.window_count(5.01e9, 1024) == 513
    assert oscillator.window_count(4.985e9, 1024) in (510, 511)
    with pytest.raises(ValueError):
        oscillator.window_count(5.0e9, 1024, first_edge=1.0)


# =============================================================================
# Loop and divider
# =============================================================================
def test_preset_follows_dac(curves):
    osc = oscillator.Oscillator(curves)
    osc.set_inputs(1, 1, 0, 0, 8, 63)
    osc.advance(20 * oscillator.PRESET_TAU)
    assert osc.vctrl == pytest.approx(1.35, abs=1e-6)
    osc.set_inputs(1, 1, 0, 0, 8, 0)
    osc.advance(oscillator.PRESET_TAU)
    assert osc.vctrl == pytest.approx(0.35 + np.exp(-1), abs=1e-6)


def test_closed_loop_pulls_to_target(curves):
    osc = oscillator.Oscillator(curves)
    osc.set_inputs(1, 0, 0, 1, 8, 32)
    osc.vctrl = 0.35
    osc.advance(oscillator.LOOP_TAU)
    assert osc.frequency() == pytest.approx(5.0e9 - 75e6 * np.exp(-1), rel=1e-9)
    osc.advance(20 * oscillator.LOOP_TAU)
    assert osc.frequency() == pytest.approx(5.0e9, rel=1e-9)


def test_railed_loop_and_held_vctrl(curves):
    osc = oscillator.Oscillator(curves)
    osc.set_inputs(1, 0, 0, 1, 8, 32)
    osc.offset_hz = -115e6
    osc.advance(30 * oscillator.LOOP_TAU)
    assert osc.vctrl == pytest.approx(1.35)
    assert osc.frequency() == pytest.approx(4.96e9, rel=1e-9)
    osc.set_inputs(1, 0, 0, 0, 8, 32)
    osc.vctrl = 0.9
    osc.advance(1e-6)
    assert osc.vctrl == 0.9


def test_stopped_divider_and_standby(curves):
    osc = oscillator.Oscillator(curves)
    osc.set_inputs(0, 0, 1, 0, 8, 32)
    assert osc.frequency() == 0.0 and osc.time_to_toggle() is None
    osc.set_inputs(1, 1, 1, 0, 8, 32)
    assert osc.time_to_toggle() is None
    with pytest.raises(ValueError):
        osc.advance(-1e-9)
    with pytest.raises(ValueError):
        osc.set_inputs(1, 1, 0, 0, 16, 32)


def test_count_clock_rate_and_latency(curves):
    osc = oscillator.Oscillator(curves, phase=0.25)
    osc.set_inputs(1, 0, 0, 1, 8, 32)
    osc.vctrl = 0.85
    # first rising edge at phase - latency / 128, so 1024 clk cycles hold 512 edges
    assert osc.cycles == pytest.approx(0.25 - oscillator.LATENCY_CYCLES / 128)
    assert run_edges(osc, 1024 * oscillator.CLK_PERIOD) == 512
    # 1 % fast gives 5.12 more edges
    osc.offset_hz = 50e6
    osc.pump_works = False
    assert run_edges(osc, 1024 * oscillator.CLK_PERIOD) in (517, 518)
