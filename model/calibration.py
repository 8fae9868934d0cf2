# =============================================================================
# calibration.py  Band search, preset calibration and lock counting
# =============================================================================
import math
import numbers

import numpy as np

from model.control_rules import (BAND_CYCLES, BANDS, CAL_CODES, CAL_MIN_SPAN, CODES, COUNT_DIVIDE,
                                 DONE_CYCLES, ECHO_EDGES, F_CLK, F_TARGET, LOCK_WINDOWS, LOL_TOTAL_QUARTER,
                                 LOL_WINDOW_QUARTER, MID_CODE, POWER_UP_CYCLES, PRESET_CYCLES, RELOCK_GROUPS,
                                 SEARCH_BANDS, SETTLE_CYCLES, SHORT_WINDOW, SOLVE_CLAMPED_CYCLES, SOLVE_CYCLES,
                                 TARGET, TRIM_ROWS, WINDOW)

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
class WindowTimeout(Exception):
    """cnt_clk gave too few edges to echo a window mark in time."""


class Sequencer:
    """Time and cnt_clk phase of a cold start, window by window.

    psi counts cnt_clk periods since an arbitrary origin, so its fraction
    carries the window phase from one window to the next. time is the clk
    edge at which the sequencer last acted.
    """

    def __init__(self, frequency, phase, time=0.0):
        self.frequency = frequency
        self.psi = _phase(phase)
        self.time = float(time)
        self.windows = []

    def wait(self, cycles, f_osc):
        self.time += cycles * T_CLK
        self.psi += cycles * T_CLK * f_osc / COUNT_DIVIDE

    def measure(self, band, code, window, settle):
        """Count of one window opened settle cycles after the band or code change."""
        band = _integer("band", band, 0, BANDS - 1)
        code = _integer("code", code, 0, CODES - 1)
        f_osc = self.frequency(band, code)
        if f_osc != 0:
            f_osc = _frequency(f"frequency of band {band} code {code}", f_osc)

        # The opening and the closing mark each need ECHO_EDGES edges inside a window length
        if window * T_CLK * f_osc / COUNT_DIVIDE < ECHO_EDGES:
            raise WindowTimeout(f"band {band} code {code}: {f_osc:.4g} Hz times out a {window}-cycle window")

        self.wait(settle, f_osc)
        phase = math.ceil(self.psi) - self.psi
        counted = count(f_osc, window, phase)
        self.wait(window, f_osc)

        # Result reaches the sequencer on a clk edge after the echo
        echo = (math.ceil(self.psi) - self.psi + ECHO_EDGES - 1) * COUNT_DIVIDE / (f_osc * T_CLK)
        self.wait(math.ceil(echo) + DONE_CYCLES, f_osc)
        self.windows.append(dict(band=band, code=code, window=window, phase=phase, count=counted))
        return counted


# =============================================================================
# Band search and calibration
# =============================================================================
def search_band(sequencer):
    """Bisection at MID_CODE for the first band below target, then that band and the next faster one.

    A higher band adds bank capacitance, so the frequency falls as the band
    rises. A short count reads as below when four of it fall short of TARGET.
    Of the two bands re-measured in long windows the one nearer TARGET is
    kept, and the faster one on a tie.
    """
    low, high = SEARCH_BANDS
    band = (low + high) // 2
    settle = SETTLE_CYCLES
    while True:
        below = LOCK_WINDOWS * sequencer.measure(band, MID_CODE, SHORT_WINDOW, settle) < TARGET
        settle = BAND_CYCLES
        low, high = (low, band) if below else (band + 1, high)
        if low == high:
            break
        band = (low + high) // 2

    # A band up to one short count below target can read as above it, so a
    # faster band that reads below in a long window moves the pair up one band.
    faster = low - 1
    first = sequencer.measure(faster, MID_CODE, WINDOW, BAND_CYCLES)
    if first < TARGET and faster > 0:
        faster -= 1
        counts = {faster + 1: first, faster: sequencer.measure(faster, MID_CODE, WINDOW, BAND_CYCLES)}
    else:
        counts = {faster: first, faster + 1: sequencer.measure(faster + 1, MID_CODE, WINDOW, BAND_CYCLES)}
    chosen = faster if abs(counts[faster] - TARGET) <= abs(counts[faster + 1] - TARGET) else faster + 1
    return dict(band=chosen, counts=counts)


def solve_code(low_count, high_count, target=TARGET):
    """Code for target on the line through the counts at CAL_CODES, or None when it misses.

    The line may overshoot code 0 or the last code by one count before the
    band counts as missing target. Inside that count the code is clamped.
    """
    low_count = _integer("low_count", low_count, 0)
    high_count = _integer("high_count", high_count, 0)
    target = _integer("target", target, 1)
    low_code, high_code = CAL_CODES
    steps = high_code - low_code
    span = high_count - low_count
    numerator = steps * (target - low_count) + low_code * span
    if span < CAL_MIN_SPAN or numerator < -steps or numerator > (CODES - 1) * span + steps:
        return None
    if numerator < 0:
        return 0
    if numerator + span // 2 >= CODES * span:
        return CODES - 1
    return (numerator + span // 2) // span


def pump_trim(span):
    """Trim factor and bits (icp1, icp0) from the count difference of the calibration."""
    span = _integer("span", span, CAL_MIN_SPAN)
    for largest, factor, trim in TRIM_ROWS:
        if largest is None or span <= largest:
            return factor, trim
    raise ValueError(f"no trim row for a span of {span}")


def cold_start(frequency, phase, time=0.0, powered=False):
    """Search and calibration on frequency(band, code) from a start taken at time (s).

    powered skips the bias start, as for a start with pwr_en already high.
    time in the result is the release of the loop, psi the cnt_clk phase there.
    """
    sequencer = Sequencer(frequency, phase, time)
    power_up = 1 if powered else POWER_UP_CYCLES
    sequencer.wait(power_up - 1, frequency(sum(SEARCH_BANDS) // 2, MID_CODE))
    result = dict(cal_fail=True, windows=sequencer.windows)
    try:
        search = search_band(sequencer)
        band = search["band"]
        low, high = (sequencer.measure(band, code, WINDOW, SETTLE_CYCLES) for code in CAL_CODES)
    except WindowTimeout as error:
        result.update(reason=str(error), time=sequencer.time, psi=sequencer.psi)
        return result

    code = solve_code(low, high)
    result.update(band=band, counts=(low, high))
    if code is None:
        result.update(reason=f"band {band} counts {low} and {high} miss {TARGET}",
                      time=sequencer.time, psi=sequencer.psi)
        return result

    factor, trim = pump_trim(high - low)
    clamped = code in (0, CODES - 1)
    result.update(cal_fail=False, code=code, trim_factor=factor, trim=trim)
    solve = SOLVE_CLAMPED_CYCLES if clamped else SOLVE_CYCLES
    sequencer.wait(solve + PRESET_CYCLES, frequency(band, code))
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
# A window's result reaches the sequencer this long after the window closes
LOCK_LATENCY = ECHO_EDGES * COUNT_DIVIDE / F_TARGET + (DONE_CYCLES + 1) * T_CLK


def lock_declared(time, cycles, psi, groups=None):
    """Time after the release at which a group of LOCK_WINDOWS short windows first sums to target.

    time and cycles trace the oscillator's phase (in oscillator cycles) from
    the release, and psi is the cnt_clk phase there. The first window opens
    at the release and the rest follow back to back. Rising and falling
    edges are both counted, and the half counts of each group of four must
    sum to exactly twice TARGET. None when the trace ends first, or when
    groups is given and that many groups have missed.
    """
    time = np.asarray(time, dtype=float)
    cycles = np.asarray(cycles, dtype=float)
    if time.ndim != 1 or time.size < 2 or time.shape != cycles.shape:
        raise ValueError("time and cycles must be 1-D traces of the same length")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(cycles)) or np.any(np.diff(time) <= 0):
        raise ValueError("time must rise and both traces must be finite")

    def half_edges(t):
        return math.floor(2 * (psi + (np.interp(t, time, cycles) - cycles[0]) / COUNT_DIVIDE))

    if groups is not None:
        groups = _integer("groups", groups, 1)
    opening, group, judged = time[0], [], 0
    while opening + SHORT_WINDOW * T_CLK <= time[-1] and (groups is None or judged < groups):
        closing = opening + SHORT_WINDOW * T_CLK
        group.append(half_edges(closing) - half_edges(opening))
        if len(group) == LOCK_WINDOWS:
            if sum(group) == 2 * TARGET:
                return closing + LOCK_LATENCY - time[0]
            group = []
            judged += 1
        opening = closing
    return None


# =============================================================================
# Relock
# =============================================================================
# The sequencer sees the last group's result on one edge and gives up on the next
FALL_BACK_TIME = RELOCK_GROUPS * LOCK_WINDOWS * SHORT_WINDOW * T_CLK + LOCK_LATENCY + T_CLK


def relock(frequency, declared, phase):
    """Path of a relock released from its stored codes.

    declared is the time after the release at which lock is declared on the
    stored codes (None when it never is). Lock within RELOCK_GROUPS groups is
    the direct path. Otherwise the sequencer falls back FALL_BACK_TIME after
    the release to the band search and calibration of a cold start on
    frequency(band, code), with pwr_en already high, from the cnt_clk phase
    given. For a fall-back the result holds the cold start's result, whose
    time is its own release counted from the relock's release.
    """
    if declared is not None and declared <= FALL_BACK_TIME:
        return dict(path="direct", cal_fail=False, time=0.0, declared=declared)
    result = cold_start(frequency, phase, FALL_BACK_TIME, powered=True)
    return dict(result, path="fall-back")


def lock_lost(half_counts):
    """Index of the short window after lock at which locked is cleared, or None.

    Errors are kept in quarter counts (twice the half count less TARGET). A
    window this far off by LOL_WINDOW_QUARTER, or a running total that
    reaches LOL_TOTAL_QUARTER, clears locked.
    """
    total = 0
    for index, half in enumerate(half_counts):
        half = _integer(f"half count {index}", half, 0)
        error = 2 * half - TARGET
        if abs(error) >= LOL_WINDOW_QUARTER or abs(total + error) >= LOL_TOTAL_QUARTER:
            return index
        total += error
    return None
