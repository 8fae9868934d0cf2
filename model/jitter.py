# =============================================================================
# jitter.py  Phase noise and integrated jitter from device noise
# =============================================================================
import math
import numbers

import numpy as np

from model import loop_model

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


# =============================================================================
# Input checks
# =============================================================================
def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name}: not a number ({value!r})")
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name}: must be finite and positive, got {value}")
    return value


def _array(name, values, ndim=1, minimum=1, nonnegative=False):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not an array of numbers") from None
    if array.ndim != ndim:
        raise ValueError(f"{name}: expected {ndim} dimension(s), got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name}: {array.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: holds NaN or infinite values")
    if nonnegative and np.any(array < 0):
        raise ValueError(f"{name}: holds negative values")
    return array


def _grid(f):
    f = _array("f", f, minimum=2)
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError("f: frequencies must be positive and strictly increasing")
    return f


# =============================================================================
# Impulse sensitivity
# =============================================================================
def phase_shifts(rises, falls, kicks, period, drift=4):
    """Phase step that each kick leaves, from the crossing times around it.

    Every crossing is fitted as t0 + n T + (fall offset) + D_k plus a smooth
    polynomial in n of degree 2 to drift, where D_k is the delay after kick k
    (D_0 = 0 before the first). The polynomial takes up the slow frequency
    drift of bias nodes that are still settling. Returns the phase of
    each kick in the cycle (rad, 0 at a rising crossing), the phase steps
    -2 pi (D_k - D_k-1) / T (rad) and the fitted period T.
    """
    rises = _array("rises", rises, minimum=4)
    falls = _array("falls", falls, minimum=4)
    kicks = _array("kicks", kicks, minimum=1)
    period = _positive("period", period)
    if np.any(np.diff(kicks) <= 0):
        raise ValueError("kicks: times must increase")

    # cycles counted gap by gap, so that a period guess a little off does
    # not slip a count over a long run
    if isinstance(drift, bool) or not isinstance(drift, numbers.Integral) or drift < 1:
        raise ValueError(f"drift: a whole degree of 1 or more, got {drift!r}")
    extra = drift - 1
    rows, times = [], []
    for edge, crossings in ((0, rises), (1, falls)):
        if np.any(np.diff(crossings) <= 0):
            raise ValueError("crossing times must increase")
        first = np.round((crossings[0] - rises[0]) / period - 0.5 * edge)
        cycles = first + np.concatenate(([0], np.cumsum(np.round(np.diff(crossings) / period))))
        after = np.searchsorted(kicks, crossings)
        for time, cycle, interval in zip(crossings, cycles, after):
            row = np.zeros(3 + extra + kicks.size)
            row[0], row[1], row[2] = 1.0, cycle, edge
            if interval:
                row[2 + extra + interval] = 1.0
            rows.append(row)
            times.append(time)
    rows = np.array(rows)
    if extra:
        scale = max(rows[:, 1].max(), 1.0)
        rows[:, 3:3 + extra] = np.stack([(rows[:, 1] / scale) ** (k + 2) for k in range(extra)], axis=1)
    steps = rows[:, 3 + extra:]
    if np.any(steps.sum(axis=0) < 2) or np.sum(steps.sum(axis=1) == 0) < 2:
        raise ValueError("every interval between kicks needs two crossings or more")

    # solved in periods from the first rise, to keep the columns comparable
    origin = rises[0]
    solution, *_ = np.linalg.lstsq(rows, (np.array(times) - origin) / period, rcond=None)
    t0, fitted = origin + solution[0] * period, solution[1] * period
    if abs(fitted / period - 1) > 0.05:
        raise ValueError(f"fitted period {fitted:g} s is far from {period:g} s")
    delays = np.concatenate(([0.0], solution[3 + extra:] * period))
    shifts = -2 * np.pi * np.diff(delays) / fitted
    phases = 2 * np.pi * np.mod((kicks - t0 - delays[:-1]) / fitted, 1.0)
    return phases, shifts, fitted


def periodic_fit(phases, values, harmonics, at):
    """Fourier series through samples at any phases, evaluated at the phases at."""
    phases = _array("phases", phases, minimum=3)
    values = _array("values", values, minimum=3)
    at = _array("at", at)
    if phases.size != values.size:
        raise ValueError(f"phases and values differ in length ({phases.size} and {values.size})")
    if isinstance(harmonics, bool) or not isinstance(harmonics, numbers.Integral) or harmonics < 0:
        raise ValueError(f"harmonics: not a whole number of zero or more ({harmonics!r})")
    if 2 * harmonics + 1 > phases.size:
        raise ValueError(f"{harmonics} harmonics need {2 * harmonics + 1} samples, got {phases.size}")

    def basis(x):
        columns = [np.ones_like(x)]
        for k in range(1, harmonics + 1):
            columns += [np.cos(k * x), np.sin(k * x)]
        return np.stack(columns, axis=1)

    coefficients, *_ = np.linalg.lstsq(basis(phases), values, rcond=None)
    return basis(at) @ coefficients


def gamma_figures(gamma):
    """RMS and mean of a normalised ISF sampled uniformly over one cycle."""
    gamma = _array("gamma", gamma, minimum=4)
    return float(np.sqrt(np.mean(gamma ** 2))), float(np.mean(gamma))


# =============================================================================
# Oscillator phase noise
# =============================================================================
def oscillator_psd(f, sensitivity, white, flicker=None, signs=None):
    """One-sided phase noise S_phi(f) (rad^2/Hz) of a free-running oscillator.

    sensitivity (rad/C) and white (A^2/Hz) are sampled at P uniform phases of
    the cycle. flicker holds the low-frequency PSD of D devices, shape
    (D, P, F) on the grid f, and signs the sign of each device's transfer
    into the tank at each phase, shape (D, P). White noise is shaped by the
    cycle mean of (sensitivity^2 white), flicker by the square of the cycle
    mean of (sensitivity sign sqrt(flicker)) of each device:

        S_phi = (<s^2 w> + sum_d <s sign_d sqrt(fl_d)>^2) / (2 pi f)^2
    """
    f = _grid(f)
    sensitivity = _array("sensitivity", sensitivity, minimum=4)
    white = _array("white", white, nonnegative=True)
    if white.size != sensitivity.size:
        raise ValueError(f"white: {white.size} phases against {sensitivity.size}")
    rate = np.mean(sensitivity ** 2 * white) * np.ones_like(f)

    if flicker is not None:
        flicker = _array("flicker", flicker, ndim=3, nonnegative=True)
        if flicker.shape[1:] != (sensitivity.size, f.size):
            raise ValueError(f"flicker: shape {flicker.shape}, expected (devices, "
                             f"{sensitivity.size}, {f.size})")
        signs = np.ones(flicker.shape[:2]) if signs is None else _array("signs", signs, ndim=2)
        if signs.shape != flicker.shape[:2]:
            raise ValueError(f"signs: shape {signs.shape}, expected {flicker.shape[:2]}")
        effective = np.mean(sensitivity[None, :, None] * signs[:, :, None] * np.sqrt(flicker), axis=1)
        rate = rate + np.sum(effective ** 2, axis=0)
    return rate / (2 * np.pi * f) ** 2


def pushing_gain(f_low, f_high, i_low, i_high):
    """Frequency change over supply current change between two held runs (Hz/A)."""
    values = [_positive(name, value) for name, value in
              (("f_low", f_low), ("f_high", f_high), ("i_low", i_low), ("i_high", i_high))]
    f_low, f_high, i_low, i_high = values
    if i_high == i_low:
        raise ValueError("pushing: the two runs drew the same current")
    return (f_high - f_low) / (i_high - i_low)


def pushing_psd(f, gain, current):
    """S_phi = gain^2 S_i / f^2 (rad^2/Hz) of a slow current that moves the
    frequency by gain (Hz/A), S_i one-sided in A^2/Hz on the grid f."""
    f = _grid(f)
    if isinstance(gain, bool) or not isinstance(gain, numbers.Real) or not math.isfinite(gain):
        raise ValueError(f"gain: not a finite number ({gain!r})")
    current = _array("current", current, nonnegative=True)
    if current.size != f.size:
        raise ValueError(f"current: {current.size} points against {f.size} frequencies")
    return gain ** 2 * current / f ** 2


def hajimiri_ssb(f, gamma_rms, q_max, white):
    """L(f) = gamma_rms^2 / q_max^2 * white / (2 (2 pi f)^2), white in A^2/Hz."""
    f = _grid(f)
    gamma_rms, q_max = _positive("gamma_rms", gamma_rms), _positive("q_max", q_max)
    white = _positive("white", white)
    return gamma_rms ** 2 / q_max ** 2 * white / (2 * (2 * np.pi * f) ** 2)


def tank_charge(frequency, inductance, amplitude):
    """Largest charge swing on the tank, C V with C from the resonance."""
    frequency = _positive("frequency", frequency)
    inductance = _positive("inductance", inductance)
    amplitude = _positive("amplitude", amplitude)
    return amplitude / ((2 * np.pi * frequency) ** 2 * inductance)


def gated_psd(white, flicker, duty):
    """Low-frequency PSD of a noise current that flows only for a fraction duty
    of each reference period. White noise keeps duty of its power, because
    every harmonic of the gate folds its own band down. Flicker, slow against
    the period, is only scaled in amplitude, so it keeps duty^2."""
    white = _array("white", white, nonnegative=True)
    flicker = _array("flicker", flicker, nonnegative=True)
    if white.size != flicker.size:
        raise ValueError(f"white and flicker differ in length ({white.size} and {flicker.size})")
    duty = _positive("duty", duty)
    if duty > 1:
        raise ValueError(f"duty: {duty} is more than 1")
    return duty * white + duty ** 2 * flicker


# =============================================================================
# PFD and divider edges
# =============================================================================
def edge_jitter(delay, charge, slew, temp_c, sides=1):
    """RMS timing noise of an edge from kT/C of its node, C from a kick.

    A kick of charge q moves the crossing by delay, so C = q / (delay slew)
    and sigma_t^2 = sides kT / (C slew^2) = sides kT delay / (q slew).
    sides is 2 for a differential node whose halves are kicked one at a time.
    """
    delay, charge = _positive("delay", delay), _positive("charge", charge)
    slew = _positive("slew", slew)
    if sides not in (1, 2):
        raise ValueError(f"sides: 1 or 2, got {sides!r}")
    kelvin = float(temp_c) + KELVIN
    if not kelvin > 0:
        raise ValueError(f"temp_c: {temp_c} is below absolute zero")
    return math.sqrt(sides * BOLTZMANN * kelvin * delay / (charge * slew))


def edge_psd(f, sigma_t, f_ref):
    """One-sided phase PSD (rad^2/Hz) of independent edge timing noise at the PFD."""
    f = _grid(f)
    sigma_t, f_ref = _positive("sigma_t", sigma_t), _positive("f_ref", f_ref)
    return np.full_like(f, 2 * (2 * np.pi * f_ref * sigma_t) ** 2 / f_ref)


# =============================================================================
# Loop shaping
# =============================================================================
def transfers(f, icp, kvco, n, z):
    """|H|^2 from the PFD input to the output (N G / (1 + G)) and
    |E|^2 from the oscillator to the output (1 / (1 + G))."""
    g = loop_model.open_loop(f, icp, kvco, n, z)
    h = loop_model.closed_loop(g, n)
    return np.abs(h) ** 2, np.abs(1 / (1 + g)) ** 2


def output_psd(f, icp, kvco, n, z, oscillator=None, pump=None, vctrl=None, pfd=None):
    """Output phase PSD (rad^2/Hz) of each source, shaped by the loop.

    oscillator: free-running S_phi (rad^2/Hz). pump: current PSD at the pump
    output (A^2/Hz). vctrl: open-loop voltage PSD on vctrl (V^2/Hz). pfd:
    phase PSD at the PFD input (rad^2/Hz). Absent sources are left out.
    """
    f = _grid(f)
    icp, kvco = _positive("icp", icp), _positive("kvco", kvco)
    through, high_pass = transfers(f, icp, kvco, n, z)
    shaped = {}
    for name, psd, gain in (
            ("oscillator", oscillator, high_pass),
            ("pump", pump, through * (2 * np.pi / icp) ** 2),
            ("vctrl", vctrl, high_pass * (kvco / f) ** 2),
            ("pfd", pfd, through)):
        if psd is None:
            continue
        psd = _array(name, psd, nonnegative=True)
        if psd.size != f.size:
            raise ValueError(f"{name}: {psd.size} points against {f.size} frequencies")
        shaped[name] = psd * gain
    return shaped


# =============================================================================
# Integration
# =============================================================================
def integrate_power_law(f, psd, low, high):
    """Integral of a PSD from low to high, exact for power laws between points."""
    f = _grid(f)
    psd = _array("psd", psd, nonnegative=True)
    if psd.size != f.size:
        raise ValueError(f"psd: {psd.size} points against {f.size} frequencies")
    low, high = _positive("low", low), _positive("high", high)
    if not f[0] <= low < high <= f[-1]:
        raise ValueError(f"band {low:g} to {high:g} Hz outside the grid {f[0]:g} to {f[-1]:g} Hz")
    if np.any(psd == 0):
        raise ValueError("psd: zero values cannot be integrated as power laws")

    log_f, log_p = np.log(f), np.log(psd)
    edges = np.log([low, high])
    inside = (log_f > edges[0]) & (log_f < edges[1])
    x = np.concatenate(([edges[0]], log_f[inside], [edges[1]]))
    y = np.interp(x, log_f, log_p)

    slope = np.diff(y) / np.diff(x)
    start = np.exp(x[:-1] + y[:-1])
    ratio = np.diff(x)
    with np.errstate(divide="ignore", invalid="ignore"):
        pieces = np.where(np.abs(slope + 1) < 1e-9, start * ratio,
                          start / (slope + 1) * np.expm1((slope + 1) * ratio))
    return float(np.sum(pieces))


def rms_jitter(f, ssb, f0, low, high):
    """sigma_t = sqrt(2 * integral of L(f) df) / (2 pi f0), L linear (1/Hz)."""
    f0 = _positive("f0", f0)
    return math.sqrt(2 * integrate_power_law(f, ssb, low, high)) / (2 * np.pi * f0)


def shares(parts):
    """Percent of the total jitter variance that each part carries."""
    if not parts:
        raise ValueError("parts: nothing to share")
    variances = {}
    for name, value in parts.items():
        variances[name] = _positive(name, value) ** 2 if value else 0.0
    total = sum(variances.values())
    if total <= 0:
        raise ValueError("parts: all zero")
    return {name: 100 * value / total for name, value in variances.items()}
