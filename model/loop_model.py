# =============================================================================
# loop_model.py  Linear model of the charge-pump loop
# =============================================================================
import math
import numbers

import numpy as np
from scipy import signal

GRID_HZ = np.logspace(1, 11, 4001)
LOW_GAIN_TOLERANCE = 1e-3   # |H| / N at the grid's first point


# =============================================================================
# Input checks
# =============================================================================
def _value(name, value, allow_zero=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name}: not a number ({value!r})")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name}: not finite ({value})")
    if value < 0 or (value == 0 and not allow_zero):
        raise ValueError(f"{name}: must be {'zero or ' if allow_zero else ''}positive, got {value}")
    return value


def _grid(f):
    try:
        f = np.asarray(f, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("f: not a sequence of frequencies") from None
    if f.ndim != 1 or f.size < 2:
        raise ValueError(f"f: needs a 1-D grid of at least 2 frequencies, got shape {f.shape}")
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ValueError("f: frequencies must be finite and positive")
    if np.any(np.diff(f) <= 0):
        raise ValueError("f: frequencies must be strictly increasing")
    return f


def _response(name, f, values):
    try:
        values = np.asarray(values, dtype=complex)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a sequence of numbers") from None
    if values.ndim != 1 or values.size != f.size:
        raise ValueError(f"{name}: {values.size} points against {f.size} frequencies")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name}: holds NaN or infinite values")
    return values


def _filter_parts(r1, c1, c2, r3, c3):
    return (_value("r1", r1), _value("c1", c1), _value("c2", c2, allow_zero=True),
            _value("r3", r3, allow_zero=True), _value("c3", c3, allow_zero=True))


def _loop_gain(icp, kvco, n):
    return _value("icp", icp), _value("kvco", kvco), _value("n", n)


# =============================================================================
# Loop filter
# =============================================================================
def filter_impedance(f, r1, c1, c2, r3, c3):
    """Transimpedance from pump current into cp to vctrl (ohm).

    C2 on cp, R1 and C1 in series from cp, R3 from cp to vctrl, C3 on vctrl.
    C2, R3 and C3 may be zero, which leaves the second-order filter.
    """
    f = _grid(f)
    r1, c1, c2, r3, c3 = _filter_parts(r1, c1, c2, r3, c3)
    s = 2j * np.pi * f

    y_c2 = s * c2
    y_zero = s * c1 / (1 + s * r1 * c1)
    y_pole = s * c3 / (1 + s * r3 * c3)
    z_cp = 1 / (y_c2 + y_zero + y_pole)
    return z_cp / (1 + s * r3 * c3)


def resample_impedance(f, f_measured, z_measured):
    """Measured transimpedance moved onto the grid f.

    Magnitude is interpolated in log-log and phase unwrapped, so an .ac run on
    its own grid can feed open_loop. f must lie inside the measured span.
    """
    f = _grid(f)
    f_measured = _grid(f_measured)
    z_measured = _response("z_measured", f_measured, z_measured)
    if np.any(z_measured == 0):
        raise ValueError("z_measured: holds zero impedance")
    if f[0] < f_measured[0] or f[-1] > f_measured[-1]:
        raise ValueError(f"f spans {f[0]:g} to {f[-1]:g} Hz, beyond the measured "
                         f"{f_measured[0]:g} to {f_measured[-1]:g} Hz")

    magnitude = np.interp(np.log(f), np.log(f_measured), np.log(np.abs(z_measured)))
    phase = np.interp(np.log(f), np.log(f_measured), np.unwrap(np.angle(z_measured)))
    return np.exp(magnitude + 1j * phase)


# =============================================================================
# Open and closed loop
# =============================================================================
def open_loop(f, icp, kvco, n, z):
    """G = (Icp / 2 pi) Z (2 pi Kvco / s) / N, with Kvco in Hz/V."""
    f = _grid(f)
    icp, kvco, n = _loop_gain(icp, kvco, n)
    z = _response("z", f, z)
    s = 2j * np.pi * f

    detector = icp / (2 * np.pi)
    oscillator = 2 * np.pi * kvco / s
    return detector * z * oscillator / n


def closed_loop(g, n):
    """Output phase over reference phase, H = N G / (1 + G)."""
    n = _value("n", n)
    try:
        g = np.asarray(g, dtype=complex)
    except (TypeError, ValueError):
        raise ValueError("g: not a sequence of numbers") from None
    if not np.all(np.isfinite(g)):
        raise ValueError("g: holds NaN or infinite values")
    return n * g / (1 + g)


def _falling_through(f, magnitude, level, name):
    below = magnitude < level
    index = np.flatnonzero(~below[:-1] & below[1:])
    if below[0] or index.size == 0:
        raise ValueError(f"{name}: the response does not fall through {level:g} on this grid")
    i = index[0]
    x = np.log(f[i:i + 2])
    y = np.log(magnitude[i:i + 2])
    return float(np.exp(x[0] + (math.log(level) - y[0]) * (x[1] - x[0]) / (y[1] - y[0])))


def crossover(f, g):
    """Frequency where |G| first falls through 1 (Hz)."""
    f = _grid(f)
    g = _response("g", f, g)
    return _falling_through(f, np.abs(g), 1.0, "crossover")


def phase_margin(f, g):
    """180 deg plus the phase of G at crossover (deg)."""
    f = _grid(f)
    g = _response("g", f, g)
    f_cross = crossover(f, g)
    phase = np.interp(math.log(f_cross), np.log(f), np.unwrap(np.angle(g)))
    return float((math.degrees(phase) + 360.0) % 360.0 - 180.0)


def _low_frequency_gain(f, magnitude, n, name):
    # Figures are taken against N, which a type-2 loop reaches at low
    # frequency. A grid that starts inside the loop's band would read a wider
    # loop with less peaking, so it is refused.
    error = magnitude[0] / n - 1
    if abs(error) > LOW_GAIN_TOLERANCE:
        raise ValueError(f"{name}: |H| is {magnitude[0]:.6g} at {f[0]:g} Hz, {100 * error:+.3g} % "
                         f"from N = {n:g}; start the grid lower, where the loop gain is large")


def _against_n(f, h, n, name):
    """Grid and |H| / N, refused where the grid starts off N."""
    f = _grid(f)
    h = _response("h", f, h)
    n = _value("n", n)
    magnitude = np.abs(h)
    _low_frequency_gain(f, magnitude, n, name)
    return f, magnitude / n


def bandwidth(f, h, n):
    """-3 dB frequency of |H| against N (Hz)."""
    f, relative = _against_n(f, h, n, "bandwidth")
    return _falling_through(f, relative, 1 / math.sqrt(2), "bandwidth")


def peaking_db(f, h, n):
    """Peak of |H| above N (dB)."""
    _, relative = _against_n(f, h, n, "peaking")
    return float(20 * math.log10(relative.max()))


# =============================================================================
# Rational transfer and step response
# =============================================================================
def transfer(icp, kvco, n, r1, c1, c2, r3, c3):
    """Numerator and denominator of H(s) in descending powers of s.

    With a = 1 + s R1 C1 and b = 1 + s R3 C3 the filter is
    Z = a / (s (C2 a b + C1 b + C3 a)), so
    H = N Icp Kvco a / (N s^2 (C2 a b + C1 b + C3 a) + Icp Kvco a).
    """
    icp, kvco, n = _loop_gain(icp, kvco, n)
    r1, c1, c2, r3, c3 = _filter_parts(r1, c1, c2, r3, c3)

    a = np.array([r1 * c1, 1.0])
    b = np.array([r3 * c3, 1.0])
    charge = np.polyadd(np.polyadd(c2 * np.polymul(a, b), c1 * b), c3 * a)
    forward = icp * kvco * a

    numerator = np.trim_zeros(n * forward, "f")
    denominator = np.trim_zeros(np.polyadd(n * np.polymul([1.0, 0.0, 0.0], charge), forward), "f")
    return numerator, denominator


def phase_step(t, icp, kvco, n, r1, c1, c2, r3, c3, step=1.0):
    """Output phase after a reference phase step of size step at t = 0.

    The output settles to N times the step. Divide by N for the feedback phase.
    """
    try:
        t = np.asarray(t, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("t: not a sequence of times") from None
    if t.ndim != 1 or t.size < 2 or not np.all(np.isfinite(t)):
        raise ValueError("t: needs a finite 1-D sequence of at least 2 times")
    if t[0] != 0 or np.any(np.diff(t) <= 0):
        raise ValueError("t: must start at 0 and increase strictly")
    if isinstance(step, bool) or not isinstance(step, numbers.Real) or not math.isfinite(step):
        raise ValueError(f"step: not a finite number ({step!r})")

    numerator, denominator = transfer(icp, kvco, n, r1, c1, c2, r3, c3)
    _, response = signal.step(signal.lti(numerator, denominator), T=t)
    return step * response


# =============================================================================
# Loop figures
# =============================================================================
def figures(f, g, n):
    """Crossover, bandwidth, phase margin and peaking from G on the grid f."""
    h = closed_loop(g, n)
    return dict(crossover_hz=crossover(f, g), bw_hz=bandwidth(f, h, n),
                pm_deg=phase_margin(f, g), peaking_db=peaking_db(f, h, n))


def loop_figures(icp, kvco, n, r1, c1, c2, r3, c3, f=GRID_HZ):
    """Figures of the loop with the analytic third-order filter."""
    z = filter_impedance(f, r1, c1, c2, r3, c3)
    return figures(f, open_loop(f, icp, kvco, n, z), n)
