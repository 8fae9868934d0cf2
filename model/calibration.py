# =============================================================================
# calibration.py  Band search, preset calibration and lock counting
# =============================================================================
import math
import numbers

import numpy as np

from model.control_rules import (BANDS, BRACKET_MARGIN, CAL_CODES, CODES, COUNT_DIVIDE, F_CLK,
                                 F_TARGET, FINE_WINDOW, LOCK_TOLERANCE, LOCK_WINDOW, LOCK_WINDOWS,
                                 MID_CODE, MIN_SPREAD, SEARCH_WINDOW, SETTLE_CYCLES, SYNC_CYCLES,
                                 TRIM_THRESHOLDS)

T_CLK = 1 / F_CLK
MIN_PHASES = 8


# =============================================================================
# Input checks
# =============================================================================
def _integer(name, value, low=None, high=None):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name}: not an integer ({value!r})")
    value = int(value)
    if (low is not None and value < low) or (high is not None and value > high):
        raise ValueError(f"{name}: {value} outside {low} to {high}")
    return value


def _frequency(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name}: not a finite frequency ({value!r})")
    if value <= 0:
        raise ValueError(f"{name}: frequency must be positive, got {value}")
    return float(value)


def _phase(value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"phase: not a finite number ({value!r})")
    if not 0 <= value < 1:
        raise ValueError(f"phase: {value} outside 0 to 1 (a fraction of a cnt_clk period)")
    return float(value)


# =============================================================================
# Counting
# =============================================================================
def target_count(window):
    """Count of an oscillator exactly on target in a window of clk cycles."""
    window = _integer("window", window, 1)
    return window * F_TARGET / (COUNT_DIVIDE * F_CLK)


def count(f_osc, window, phase):
    """cnt_clk rising edges inside a window that opens phase periods before the next edge.

    The edges fall at (phase + k) / f_cnt after the opening, and those before
    window / F_CLK are counted, so the count is ceil(x - phase) with
    x = window * f_cnt / F_CLK.
    """
    f_osc = _frequency("f_osc", f_osc)
    window = _integer("window", window, 1)
    phase = _phase(phase)
    return math.ceil(window * f_osc / (COUNT_DIVIDE * F_CLK) - phase)


def window_phases(number=16):
    """Evenly spaced starting phases of cnt_clk, as fractions of a period."""
    number = _integer("number", number, MIN_PHASES)
    return np.arange(number) / number


# =============================================================================
# Sequencer timeline
# =============================================================================
class Sequencer:
    """Time and cnt_clk phase of a cold start, window by window.

    psi counts cnt_clk periods since an arbitrary origin, so its fraction
    carries the window phase from one window to the next.
    """

    def __init__(self, frequency, phase, time=0.0):
        self.frequency = frequency
        self.psi = _phase(phase)
        self.time = float(time)
        self.windows = []
        self.last_frequency = None

    def wait(self, cycles, f_osc):
        self.time += cycles * T_CLK
        self.psi += cycles * T_CLK * f_osc / COUNT_DIVIDE

    def measure(self, band, code, window):
        band = _integer("band", band, 0, BANDS - 1)
        code = _integer("code", code, 0, CODES - 1)
        f_osc = _frequency(f"frequency of band {band} code {code}", self.frequency(band, code))
        self.last_frequency = f_osc

        self.wait(SETTLE_CYCLES + SYNC_CYCLES, f_osc)
        phase = math.ceil(self.psi) - self.psi
        counted = count(f_osc, window, phase)

        self.wait(window + SYNC_CYCLES, f_osc)
        self.windows.append(dict(band=band, code=code, window=window, phase=phase, count=counted))
        return counted


# =============================================================================
# Band search and calibration
# =============================================================================
def search_band(sequencer):
    """Successive approximation on the band bits at mid-code, then the nearer of two bands.

    A higher band adds bank capacitance, so a bit is kept while the count
    still runs above target.
    """
    target = round(target_count(SEARCH_WINDOW))
    band = 0
    for bit in (8, 4, 2, 1):
        trial = band | bit
        if sequencer.measure(trial, MID_CODE, SEARCH_WINDOW) > target:
            band = trial

    # The faster band wins a tie
    target = round(target_count(FINE_WINDOW))
    low = min(band, BANDS - 2)
    counts = {candidate: sequencer.measure(candidate, MID_CODE, FINE_WINDOW) for candidate in (low, low + 1)}
    chosen = min(counts, key=lambda candidate: (abs(counts[candidate] - target), candidate))
    bracketed = min(counts.values()) - BRACKET_MARGIN <= target <= max(counts.values()) + BRACKET_MARGIN
    return dict(band=chosen, counts=counts, bracketed=bracketed)


def interpolate_code(low_count, high_count, target):
    """Code for target between the counts at CAL_CODES, rounded half up and clamped."""
    low_count = _integer("low_count", low_count, 0)
    high_count = _integer("high_count", high_count, 0)
    target = _integer("target", target, 1)
    spread = high_count - low_count
    if spread < MIN_SPREAD:
        raise ValueError(f"counts {low_count} and {high_count} differ by fewer than {MIN_SPREAD}")
    low_code, high_code = CAL_CODES
    code = low_code + (2 * (target - low_count) * (high_code - low_code) + spread) // (2 * spread)
    return int(min(max(code, 0), CODES - 1))


def pump_trim(spread):
    """Trim factor and bits (icp1, icp0) from the count difference of the calibration."""
    spread = _integer("spread", spread, MIN_SPREAD)
    for threshold, factor, trim in TRIM_THRESHOLDS:
        if spread >= threshold:
            return factor, trim
    raise ValueError(f"no trim row for a spread of {spread}")


def cold_start(frequency, phase, time=0.0):
    """Band search and calibration on frequency(band, code), from time (s) at the given phase."""
    sequencer = Sequencer(frequency, phase, time)
    search = search_band(sequencer)
    band = search["band"]
    low, high = (sequencer.measure(band, code, FINE_WINDOW) for code in CAL_CODES)
    target = round(target_count(FINE_WINDOW))

    cal_fail = not search["bracketed"] or high - low < MIN_SPREAD
    result = dict(band=band, counts=(low, high), cal_fail=cal_fail, windows=sequencer.windows)
    if not cal_fail:
        factor, trim = pump_trim(high - low)
        result.update(code=interpolate_code(low, high, target), trim_factor=factor, trim=trim)
    sequencer.wait(SETTLE_CYCLES, sequencer.last_frequency)
    result.update(time=sequencer.time, psi=sequencer.psi)
    return result


# =============================================================================
# Preset error
# =============================================================================
def preset_error(frequency, band, code):
    """Relative error of the oscillator at the stored band and code."""
    return _frequency(f"frequency of band {band} code {code}", frequency(band, code)) / F_TARGET - 1


def worst_preset(calibrate_on, preset_on, phases):
    """Largest preset error over the window phases, calibrated on one curve set and preset on another."""
    worst = None
    for phase in phases:
        result = cold_start(calibrate_on, phase)
        if result["cal_fail"]:
            raise ValueError(f"calibration failed at window phase {phase:.3f}")
        error = preset_error(preset_on, result["band"], result["code"])
        if worst is None or abs(error) > abs(worst["error"]):
            worst = dict(error=error, phase=float(phase), band=result["band"], code=result["code"])
    if worst is None:
        raise ValueError("no window phases given")
    return worst


# =============================================================================
# Lock detection
# =============================================================================
def lock_declared(time, cycles, psi):
    """Time after the release at which LOCK_WINDOWS windows first sum to target.

    time and cycles trace the oscillator's phase (in oscillator cycles) from
    the release, and psi is the cnt_clk phase there. None when the trace ends
    first.
    """
    time = np.asarray(time, dtype=float)
    cycles = np.asarray(cycles, dtype=float)
    if time.ndim != 1 or time.size < 2 or time.shape != cycles.shape:
        raise ValueError("time and cycles must be 1-D traces of the same length")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(cycles)) or np.any(np.diff(time) <= 0):
        raise ValueError("time must rise and both traces must be finite")

    def edges(t):
        return math.ceil(psi + (np.interp(t, time, cycles) - cycles[0]) / COUNT_DIVIDE)

    target = LOCK_WINDOWS * round(target_count(LOCK_WINDOW))
    counts = []
    opening = time[0] + (SETTLE_CYCLES + SYNC_CYCLES) * T_CLK
    while opening + LOCK_WINDOW * T_CLK <= time[-1]:
        closing = opening + LOCK_WINDOW * T_CLK
        counts.append(edges(closing) - edges(opening))
        if len(counts) >= LOCK_WINDOWS and abs(sum(counts[-LOCK_WINDOWS:]) - target) < LOCK_TOLERANCE:
            return closing + SYNC_CYCLES * T_CLK - time[0]
        opening = closing + 2 * SYNC_CYCLES * T_CLK
    return None
