# =============================================================================
# test_calibration.py  Counting, band search and calibration rules
# =============================================================================
import numpy as np
import pytest

from model import calibration
from model import control_rules
from model.control_rules import (BAND_CYCLES, CAL_CODES, F_CLK, F_TARGET, LOCK_WINDOWS, POWER_UP_CYCLES,
                                 PRESET_CYCLES, RELOCK_GROUPS, SETTLE_CYCLES, SHORT_WINDOW, SOLVE_CYCLES)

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
# Package constants
# =============================================================================
PACKAGE_TEXT = """package pll_ctrl_pkg;
  localparam int FIRST  = 16;    // a comment
  localparam int SECOND = -3;
  localparam logic [1:0] ICP_X1 = 2'b01;
endpackage
"""


def test_package_read(tmp_path):
    path = tmp_path / "pkg.sv"
    path.write_text(PACKAGE_TEXT)
    assert control_rules.read_package(path, ("SECOND", "FIRST")) == {"SECOND": -3, "FIRST": 16}


def test_package_values_reach_the_model():
    text = control_rules.PACKAGE.read_text()
    assert "localparam int TRIM_X1_MAX   = 12;" in text
    assert control_rules.TRIM_ROWS[2][0] == 12
    assert control_rules.SHORT_WINDOW == 256 and control_rules.TARGET == 512


@pytest.mark.parametrize("text, message", [
    (PACKAGE_TEXT.replace("  localparam int SECOND = -3;\n", ""), "SECOND"),
    (PACKAGE_TEXT.replace("-3;", "-3"), "garbled"),
    (PACKAGE_TEXT.replace("16;", "16'd16;"), "garbled"),
    (PACKAGE_TEXT.replace("16;", "8 + 8;"), "garbled"),
    (PACKAGE_TEXT + "localparam int FIRST = 1;\n", "twice"),
])
def test_package_refuses_missing_or_garbled_lines(tmp_path, text, message):
    path = tmp_path / "pkg.sv"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        control_rules.read_package(path, ("FIRST", "SECOND"))


def test_package_missing_file(tmp_path):
    with pytest.raises(ValueError):
        control_rules.read_package(tmp_path / "none.sv", ("FIRST",))


# =============================================================================
# Code solution and trim
# =============================================================================
def test_solve_known_answers():
    assert calibration.solve_code(500, 524) == 32
    assert calibration.solve_code(490, 530) == 34      # 34.4
    assert calibration.solve_code(494, 530) == 32      # 32.0
    assert calibration.solve_code(490, 526) == 37      # 37.33
    assert calibration.solve_code(500, 532, 503) == 13  # 12.5 rounds up


def test_solve_clamps_within_one_count_and_fails_beyond():
    # 48 codes span 48 counts, so one count is one code
    assert calibration.solve_code(521, 569) == 0       # code -1
    assert calibration.solve_code(522, 570) is None    # code -2
    assert calibration.solve_code(456, 504) == 63      # code 64
    assert calibration.solve_code(455, 503) is None    # code 65


@pytest.mark.parametrize("counts", [(500, 503), (503, 500), (524, 500)])
def test_solve_fails_on_close_or_reversed_counts(counts):
    assert calibration.solve_code(*counts) is None


@pytest.mark.parametrize("counts", [(500.0, 524), (500, "524"), (-1, 524)])
def test_solve_refuses_garbled_counts(counts):
    with pytest.raises(ValueError):
        calibration.solve_code(*counts)


def test_pump_trim_thresholds():
    assert calibration.pump_trim(4) == (2.0, (1, 1))
    assert calibration.pump_trim(6) == (2.0, (1, 1))
    assert calibration.pump_trim(7) == (1.4, (1, 0))
    assert calibration.pump_trim(8) == (1.4, (1, 0))
    assert calibration.pump_trim(9) == (1.0, (0, 1))
    assert calibration.pump_trim(12) == (1.0, (0, 1))
    assert calibration.pump_trim(13) == (0.7, (0, 0))
    assert calibration.pump_trim(40) == (0.7, (0, 0))
    with pytest.raises(ValueError):
        calibration.pump_trim(3)


# =============================================================================
# Band search
# =============================================================================
PER_CODE_100 = 100e6 * 0.660 / 48               # 100 MHz/V over the 48-code step


def test_nearer_band_wins_at_every_phase():
    faster = oscillator(5.010e9 + 7 * 75e6, 75e6, PER_CODE_100)     # band 7 at 5.010, band 8 at 4.935
    slower = oscillator(5.045e9 + 7 * 75e6, 75e6, PER_CODE_100)     # band 7 at 5.045, band 8 at 4.970
    for phase in calibration.window_phases(16):
        assert calibration.search_band(calibration.Sequencer(faster, phase))["band"] == 7
        assert calibration.search_band(calibration.Sequencer(slower, phase))["band"] == 8


def test_search_order_and_tie():
    # band 7 five counts above target and band 8 five below, past a short count either way
    frequency = oscillator(F_TARGET + 5 * COUNT_HZ + 7 * 10 * COUNT_HZ, 10 * COUNT_HZ, 0.0)
    for phase in calibration.window_phases(8):
        sequencer = calibration.Sequencer(frequency, phase)
        result = calibration.search_band(sequencer)
        assert [window["band"] for window in sequencer.windows] == [8, 4, 6, 7, 7, 8]
        assert [window["window"] for window in sequencer.windows] == [256] * 4 + [1024] * 2
        assert result["counts"] == {7: 517, 8: 507}
        assert result["band"] == 7


def test_misread_band_moves_the_pair_up():
    # band 8 three counts below target reads as above at some phases, band 7 is two above
    frequency = oscillator(F_TARGET + 2 * COUNT_HZ + 7 * 5 * COUNT_HZ, 5 * COUNT_HZ, 0.0)
    orders = set()
    for phase in calibration.window_phases(16):
        sequencer = calibration.Sequencer(frequency, phase)
        result = calibration.search_band(sequencer)
        orders.add(tuple(window["band"] for window in sequencer.windows))
        assert result["band"] == 7
        assert result["counts"] == {7: 514, 8: 509}
    assert orders == {(8, 4, 6, 7, 7, 8), (8, 12, 10, 9, 8, 7)}


@pytest.mark.parametrize("first_hz, bands", [(6.5e9, [8, 12, 14, 14, 15]), (4.5e9, [8, 4, 2, 1, 0, 1])])
def test_search_ends_at_the_outer_bands(first_hz, bands):
    sequencer = calibration.Sequencer(oscillator(first_hz, 50e6, 3e6), 0.2)
    calibration.search_band(sequencer)
    assert [window["band"] for window in sequencer.windows] == bands


def test_search_without_a_bracket_fails_calibration():
    too_fast = oscillator(6.5e9, 50e6, 3e6)
    too_slow = oscillator(4.5e9, 50e6, 3e6)
    for frequency in (too_fast, too_slow):
        for phase in calibration.window_phases(8):
            assert calibration.cold_start(frequency, phase)["cal_fail"]


def test_stopped_oscillator_times_out():
    result = calibration.cold_start(lambda band, code: 0.0, 0.3)
    assert result["cal_fail"] and "times out" in result["reason"]


def test_flat_gain_fails_calibration():
    flat = oscillator(5.0e9 + 8 * 50e6, 50e6, 0.5e6)   # 48 codes move 2.5 counts
    assert calibration.cold_start(flat, 0.3)["cal_fail"]


def test_cold_start_finds_band_code_and_trim():
    # band 8 runs at 5.0 GHz at code 20 and 1 count (9.77 MHz) a 4 codes, so the span is 12
    per_code = COUNT_HZ / 4
    frequency = oscillator(5.0e9 + 12 * per_code + 8 * 100e6, 100e6, per_code)
    for phase in calibration.window_phases(16):
        result = calibration.cold_start(frequency, phase)
        assert not result["cal_fail"]
        assert result["band"] == 8
        assert abs(result["code"] - 20) <= 1
        assert result["trim_factor"] == 1.0
        assert abs(calibration.preset_error(frequency, 8, result["code"])) < 1.5 * per_code / F_TARGET
        assert [window["window"] for window in result["windows"]] == [256] * 4 + [1024] * 4


def test_cold_start_windows_and_time():
    # cnt_clk at 5.0 GHz is two clk cycles, so each result arrives 11 to 13 cycles after its window
    frequency = oscillator(5.0e9 + 8 * 60e6, 60e6, COUNT_HZ / 4)
    result = calibration.cold_start(frequency, 0.0, time=1e-7)
    fixed = (POWER_UP_CYCLES - 1 + SETTLE_CYCLES + 3 * BAND_CYCLES + 4 * SHORT_WINDOW
             + 2 * (BAND_CYCLES + 1024) + 2 * (SETTLE_CYCLES + 1024) + SOLVE_CYCLES + PRESET_CYCLES)
    cycles = (result["time"] - 1e-7) * F_CLK
    assert fixed + 8 * 11 - 0.1 <= cycles <= fixed + 8 * 13 + 0.1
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
    declared = calibration.lock_declared(time, F_TARGET * time, 0.3)
    latency = 5 * 128 / F_TARGET + 4 / F_CLK
    assert declared == pytest.approx(4 * SHORT_WINDOW / F_CLK + latency, rel=1e-9)


@pytest.mark.parametrize("error", [0.003, -0.003, 0.001])
def test_offset_loop_is_never_locked(error):
    # +0.1 % reads 1025 or 1026 half counts in four windows, so it never matches 1024
    time = np.linspace(0, 40e-6, 4001)
    for psi in np.arange(8) / 8:
        assert calibration.lock_declared(time, F_TARGET * (1 + error) * time, psi) is None


def test_lock_groups_do_not_slide():
    # The second group of four is on target only when groups start at the release
    time = np.linspace(0, 40e-6, 40001)
    window = SHORT_WINDOW / F_CLK
    cycles = F_TARGET * time + np.where(time > window, 64.0, 0.0)
    declared = calibration.lock_declared(time, cycles, 0.25)
    assert declared == pytest.approx(8 * window + 5 * 128 / F_TARGET + 4 / F_CLK, rel=1e-9)


def test_lock_lost_rules():
    assert calibration.lock_lost([256] * 20) is None
    assert calibration.lock_lost([259]) is None                # 1.5 counts
    assert calibration.lock_lost([259, 257]) == 1              # 2 counts in total
    assert calibration.lock_lost([253, 255]) == 1
    assert calibration.lock_lost([254, 261]) is None           # 2.5 counts one window, 1.5 in total
    assert calibration.lock_lost([254, 262]) == 1              # 3 counts one window
    assert calibration.lock_lost([250]) == 0
    with pytest.raises(ValueError):
        calibration.lock_lost([256, 256.5])


# =============================================================================
# Relock
# =============================================================================
def test_relock_groups_read_from_the_package():
    assert control_rules.read_package()["RELOCK_GROUPS"] == RELOCK_GROUPS >= 2


def test_lock_declared_within_groups():
    # A phase step inside the first group spoils it, so lock comes on the second
    time = np.linspace(0, 60e-6, 6001)
    window = SHORT_WINDOW / F_CLK
    cycles = F_TARGET * time + np.where(time > window, 64.0, 0.0)
    assert calibration.lock_declared(time, cycles, 0.25, groups=1) is None
    assert calibration.lock_declared(time, cycles, 0.25, groups=2) == pytest.approx(
        calibration.lock_declared(time, cycles, 0.25), rel=1e-12)
    with pytest.raises(ValueError):
        calibration.lock_declared(time, cycles, 0.25, groups=0)


def test_fall_back_time():
    # the last group's result arrives LOCK_LATENCY after it closes, the fall-back one clk later
    windows = RELOCK_GROUPS * LOCK_WINDOWS * SHORT_WINDOW
    assert calibration.FALL_BACK_TIME == pytest.approx((windows + 1) / F_CLK + calibration.LOCK_LATENCY,
                                                       rel=1e-12)


def test_relock_direct_when_locked_in_time():
    frequency = oscillator(5.0e9 + 8 * 60e6, 60e6, COUNT_HZ / 4)
    time = np.linspace(0, 30e-6, 3001)
    declared = calibration.lock_declared(time, F_TARGET * time, 0.3, groups=RELOCK_GROUPS)
    result = calibration.relock(frequency, declared, 0.3)
    assert result["path"] == "direct" and result["declared"] == declared
    assert "windows" not in result


@pytest.mark.parametrize("phase", [0.0, 0.3, 0.7])
def test_relock_falls_back_to_a_cold_start(phase):
    # Stored codes 3 % off never lock, so a powered cold start begins at the bound
    frequency = oscillator(5.0e9 + 12 * COUNT_HZ / 4 + 8 * 100e6, 100e6, COUNT_HZ / 4)
    time = np.linspace(0, 80e-6, 8001)
    declared = calibration.lock_declared(time, 1.03 * F_TARGET * time, phase, groups=RELOCK_GROUPS)
    assert declared is None
    result = calibration.relock(frequency, declared, phase)
    cold = calibration.cold_start(frequency, phase)
    assert result["path"] == "fall-back" and not result["cal_fail"]
    assert (result["band"], result["code"]) == (cold["band"], cold["code"])
    assert result["time"] - calibration.FALL_BACK_TIME == pytest.approx(
        cold["time"] - (POWER_UP_CYCLES - 1) / F_CLK, abs=2 / F_CLK)


def test_relock_after_the_bound_falls_back():
    frequency = oscillator(5.0e9 + 8 * 60e6, 60e6, COUNT_HZ / 4)
    late = calibration.FALL_BACK_TIME + 1e-6
    assert calibration.relock(frequency, late, 0.5)["path"] == "fall-back"


def test_lock_declared_refuses_garbled_traces():
    with pytest.raises(ValueError):
        calibration.lock_declared([0, 1e-6], [0, 1, 2], 0.0)
    with pytest.raises(ValueError):
        calibration.lock_declared([0, 1e-6, 0.5e-6], [0, 1, 2], 0.0)
