# =============================================================================
# test_calibration.py  Counting, band search and calibration rules
# =============================================================================
import numpy as np
import pytest

from model import calibration
from model.control_rules import CAL_CODES, F_CLK, F_TARGET, LOCK_WINDOW, SETTLE_CYCLES, SYNC_CYCLES

COUNT_HZ = 9.765625e6               # one count of a 1024-cycle window


def oscillator(first_band_hz, band_step_hz, hz_per_code):
    """Bands falling by band_step_hz, each tuned linearly about mid-code."""
    def frequency(band, code):
        return first_band_hz - band_step_hz * band + hz_per_code * (code - 32)
    return frequency


# =============================================================================
# Counting
# =============================================================================
def test_target_counts():
    assert calibration.target_count(256) == pytest.approx(128.0, abs=1e-12)
    assert calibration.target_count(1024) == pytest.approx(512.0, abs=1e-12)


def test_count_on_target_at_every_phase():
    for phase in calibration.window_phases(8):
        assert calibration.count(F_TARGET, 1024, phase) == 512
        assert calibration.count(F_TARGET, 256, phase) == 128


def test_count_depends_on_phase():
    f_half = F_TARGET + 0.5 * COUNT_HZ          # 512.5 counts in 1024 cycles
    assert calibration.count(f_half, 1024, 0.25) == 513
    assert calibration.count(f_half, 1024, 0.75) == 512
    assert calibration.count(F_TARGET - 3 * COUNT_HZ, 1024, 0.5) == 509


@pytest.mark.parametrize("arguments", [(0.0, 1024, 0.1), (5e9, 0, 0.1), (5e9, 1024, 1.0),
                                       (5e9, 1024, -0.1), ("5e9", 1024, 0.1), (5e9, 1024.0, 0.1),
                                       (float("nan"), 1024, 0.1)])
def test_count_refuses_garbled_input(arguments):
    with pytest.raises(ValueError):
        calibration.count(*arguments)


def test_phases():
    assert np.allclose(calibration.window_phases(8), np.arange(8) / 8)
    with pytest.raises(ValueError):
        calibration.window_phases(4)


def test_sequencer_phase_follows_time():
    # 1024 cycles at 5.0 GHz move cnt_clk by exactly 512 periods
    sequencer = calibration.Sequencer(lambda band, code: F_TARGET, 0.25)
    sequencer.wait(1024, F_TARGET)
    assert sequencer.psi == pytest.approx(512.25, abs=1e-9)
    assert sequencer.time == pytest.approx(1024 / F_CLK, rel=1e-12)


# =============================================================================
# Interpolation and trim
# =============================================================================
def test_interpolation_known_answers():
    assert calibration.interpolate_code(500, 524, 512) == 32
    assert calibration.interpolate_code(490, 530, 512) == 34      # 34.4
    assert calibration.interpolate_code(494, 530, 512) == 32      # 32.0
    assert calibration.interpolate_code(490, 526, 512) == 37      # 37.33


def test_interpolation_rounds_half_up_and_clamps():
    assert calibration.interpolate_code(496, 528, 512) == 32
    assert calibration.interpolate_code(500, 532, 503) == 13      # 12.5
    assert calibration.interpolate_code(520, 530, 512) == 0
    assert calibration.interpolate_code(480, 490, 512) == 63


@pytest.mark.parametrize("counts", [(500, 503, 512), (503, 500, 512), (500.0, 524, 512), (500, 524, "512")])
def test_interpolation_refuses_bad_counts(counts):
    with pytest.raises(ValueError):
        calibration.interpolate_code(*counts)


def test_pump_trim_thresholds():
    assert calibration.pump_trim(20) == (0.7, (0, 0))
    assert calibration.pump_trim(14) == (0.7, (0, 0))
    assert calibration.pump_trim(13) == (1.0, (0, 1))
    assert calibration.pump_trim(10) == (1.0, (0, 1))
    assert calibration.pump_trim(9) == (1.4, (1, 0))
    assert calibration.pump_trim(7) == (1.4, (1, 0))
    assert calibration.pump_trim(6) == (2.0, (1, 1))
    with pytest.raises(ValueError):
        calibration.pump_trim(3)


# =============================================================================
# Band search
# =============================================================================
def test_nearer_band_wins_at_every_phase():
    # 100 MHz/V over a 48-code step of 0.762 V
    per_code = 100e6 * 0.762 / 48
    faster = oscillator(5.010e9 + 7 * 75e6, 75e6, per_code)          # band 7 at 5.010, band 8 at 4.935
    slower = oscillator(5.045e9 + 7 * 75e6, 75e6, per_code)          # band 7 at 5.045, band 8 at 4.970
    for phase in calibration.window_phases(16):
        assert calibration.search_band(calibration.Sequencer(faster, phase))["band"] == 7
        assert calibration.search_band(calibration.Sequencer(slower, phase))["band"] == 8


def test_search_without_a_bracket_fails_calibration():
    too_fast = oscillator(6.5e9, 50e6, 3e6)
    too_slow = oscillator(4.5e9, 50e6, 3e6)
    for frequency in (too_fast, too_slow):
        for phase in calibration.window_phases(8):
            assert calibration.cold_start(frequency, phase)["cal_fail"]


def test_flat_gain_fails_calibration():
    flat = oscillator(5.0e9 + 8 * 50e6, 50e6, 0.5e6)   # 48 codes move 2.5 counts
    assert calibration.cold_start(flat, 0.3)["cal_fail"]


def test_cold_start_finds_band_code_and_trim():
    # band 8 runs at 5.0 GHz at code 20 and 1 count (9.77 MHz) a 4 codes
    per_code = COUNT_HZ / 4
    frequency = oscillator(5.0e9 + 12 * per_code + 8 * 60e6, 60e6, per_code)
    for phase in calibration.window_phases(16):
        result = calibration.cold_start(frequency, phase)
        assert not result["cal_fail"]
        assert result["band"] == 8
        assert abs(result["code"] - 20) <= 1
        assert result["trim_factor"] == 1.0
        assert abs(calibration.preset_error(frequency, 8, result["code"])) < 1.5 * per_code / F_TARGET
        assert [window["window"] for window in result["windows"]] == [256] * 4 + [1024] * 4


def test_cold_start_windows_and_time():
    frequency = oscillator(5.0e9 + 8 * 60e6, 60e6, COUNT_HZ / 4)
    result = calibration.cold_start(frequency, 0.0, time=1e-7)
    cycles = 4 * (256 + SETTLE_CYCLES + 2 * SYNC_CYCLES) + 4 * (1024 + SETTLE_CYCLES + 2 * SYNC_CYCLES) + SETTLE_CYCLES
    assert result["time"] == pytest.approx(1e-7 + cycles / F_CLK, rel=1e-12)
    assert [window["code"] for window in result["windows"][-2:]] == list(CAL_CODES)


# =============================================================================
# Preset error
# =============================================================================
def test_preset_error_sign():
    assert calibration.preset_error(lambda band, code: 5.05e9, 0, 0) == pytest.approx(0.01, rel=1e-12)
    assert calibration.preset_error(lambda band, code: 4.95e9, 0, 0) == pytest.approx(-0.01, rel=1e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_worst_preset_takes_the_largest_error_either_way(sign):
    # 48 codes span 40 counts, so the chosen code moves with the window phase
    calibrate = oscillator(5.0e9 + 8 * 60e6 + 0.37 * COUNT_HZ, 60e6, COUNT_HZ * 40 / 48)
    codes = [calibration.cold_start(calibrate, phase)["code"] for phase in calibration.window_phases(16)]
    assert len(set(codes)) > 1

    def preset(band, code):
        return F_TARGET * (1 + sign * 1e-3 * (code - min(codes) + 1))

    worst = calibration.worst_preset(calibrate, preset, calibration.window_phases(16))
    assert worst["error"] == pytest.approx(sign * 1e-3 * (max(codes) - min(codes) + 1), rel=1e-9)


# =============================================================================
# Lock detection
# =============================================================================
def test_lock_declared_after_four_windows():
    time = np.linspace(0, 20e-6, 2001)
    declared = calibration.lock_declared(time, F_TARGET * time, 0.5)
    cycles = SETTLE_CYCLES + SYNC_CYCLES + 4 * LOCK_WINDOW + 3 * 2 * SYNC_CYCLES + SYNC_CYCLES
    assert declared == pytest.approx(cycles / F_CLK, rel=1e-9)


@pytest.mark.parametrize("slip", [0.003, -0.003])
def test_slipping_loop_is_never_locked(slip):
    time = np.linspace(0, 40e-6, 4001)
    assert calibration.lock_declared(time, F_TARGET * (1 + slip) * time, 0.5) is None


def test_lock_declared_refuses_garbled_traces():
    with pytest.raises(ValueError):
        calibration.lock_declared([0, 1e-6], [0, 1, 2], 0.0)
    with pytest.raises(ValueError):
        calibration.lock_declared([0, 1e-6, 0.5e-6], [0, 1, 2], 0.0)
