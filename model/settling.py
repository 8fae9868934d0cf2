# =============================================================================
# settling.py  Time-stepped charge-pump loop from release to lock
# =============================================================================
import math
import numbers

import numpy as np
from scipy import optimize

from model import loop_model
from model.control_rules import F_REF, N

T_REF = 1 / F_REF
WINDOW = (0.35, 1.35)               # control window, where the pump saturates
PPM_LIMIT = 50
SUBSTEPS = 16                       # steps a reference cycle
STEADY_CYCLES = 20                  # cycles inside the limit that end a run


# =============================================================================
# Input checks
# =============================================================================
def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name}: not a finite number ({value!r})")
    if value <= 0:
        raise ValueError(f"{name}: must be positive, got {value}")
    return float(value)


def _curve(curve):
    try:
        curve = np.asarray(curve, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("curve: not a table of (vctrl, frequency) pairs") from None
    if curve.ndim != 2 or curve.shape[1] != 2 or curve.shape[0] < 2:
        raise ValueError(f"curve: needs two or more (vctrl, frequency) rows, got shape {curve.shape}")
    if not np.all(np.isfinite(curve)):
        raise ValueError("curve: holds NaN or infinite values")
    curve = curve[np.argsort(curve[:, 0])]
    if np.any(np.diff(curve[:, 0]) <= 0) or np.any(np.diff(curve[:, 1]) <= 0):
        raise ValueError("curve: frequency must rise with vctrl at distinct points")
    return curve


# =============================================================================
# Oscillator curve
# =============================================================================
class Oscillator:
    """Frequency against vctrl, a polynomial through the measured points, held at the window ends."""

    def __init__(self, curve):
        curve = _curve(curve)
        self.coefficients = [float(c) for c in np.polyfit(curve[:, 0], curve[:, 1], min(3, curve.shape[0] - 1))]

    def __call__(self, vctrl):
        vctrl = min(max(float(vctrl), WINDOW[0]), WINDOW[1])
        f_osc = 0.0
        for coefficient in self.coefficients:
            f_osc = f_osc * vctrl + coefficient
        return f_osc

    def voltage(self, f_osc):
        """vctrl inside the window that gives f_osc."""
        f_osc = _positive("f_osc", f_osc)
        low, high = self(WINDOW[0]), self(WINDOW[1])
        if not low <= f_osc <= high:
            raise ValueError(f"{f_osc / 1e9:.4f} GHz outside the band's {low / 1e9:.4f} to {high / 1e9:.4f} GHz")
        return optimize.brentq(lambda v: self(v) - f_osc, *WINDOW, xtol=1e-9)


# =============================================================================
# Loop filter
# =============================================================================
def filter_parts(f, z, drawn, cvar):
    """R1, C1, C2, R3 and C3 (varactor load included) scaled to a measured transimpedance.

    The drawn values carry the kit's nominal sheet figures, so one factor for
    the resistors and one for the capacitors are fitted to the measured
    response between 10 kHz and 100 MHz.
    """
    f = np.asarray(f, dtype=float)
    z = np.asarray(z, dtype=complex)
    if f.ndim != 1 or f.shape != z.shape or f.size < 10:
        raise ValueError("f and z must be 1-D traces of the same length, ten points or more")
    if not np.all(np.isfinite(f)) or not np.all(np.isfinite(z)):
        raise ValueError("f and z must be finite")
    missing = [name for name in ("r1", "c1", "c2", "r3", "c3") if name not in drawn]
    if missing:
        raise ValueError(f"drawn filter lacks {', '.join(missing)}")
    cvar = _positive("cvar", cvar)
    band = (f >= 1e4) & (f <= 1e8)
    if band.sum() < 10:
        raise ValueError("fewer than ten measured points between 10 kHz and 100 MHz")

    def parts(scales):
        resistor, capacitor = np.exp(scales)
        return dict(r1=drawn["r1"] * resistor, c1=drawn["c1"] * capacitor, c2=drawn["c2"] * capacitor,
                    r3=drawn["r3"] * resistor, c3=drawn["c3"] * capacitor + cvar)

    def residual(scales):
        model = loop_model.filter_impedance(f[band], **parts(scales))
        ratio = np.log(model / z[band])
        return np.concatenate([ratio.real, ratio.imag])

    fit = optimize.least_squares(residual, [0.0, 0.0])
    if not fit.success:
        raise ValueError(f"filter fit failed: {fit.message}")
    return parts(fit.x)


def state_space(r1, c1, c2, r3, c3):
    """dx/dt = A x + B i for x = (v_cp, v_int, v_vctrl) and pump current i into cp."""
    r1, c1, c2, r3, c3 = (_positive(name, value) for name, value in
                          (("r1", r1), ("c1", c1), ("c2", c2), ("r3", r3), ("c3", c3)))
    a = np.array([[-(1 / r1 + 1 / r3) / c2, 1 / (r1 * c2), 1 / (r3 * c2)],
                  [1 / (r1 * c1),           -1 / (r1 * c1), 0.0],
                  [1 / (r3 * c3),           0.0,            -1 / (r3 * c3)]])
    b = np.array([1 / c2, 0.0, 0.0])
    return a, b


class Filter:
    """Exact update of the filter over a step with a constant pump current.

    A is diagonalised once, so a step of any length is exp(lambda dt) on the
    modes, and the input adds (exp(lambda dt) - 1) / lambda times B. One
    eigenvalue is zero, because no resistor goes to ground, and its mode
    integrates the current.
    """

    def __init__(self, parts):
        a, b = state_space(**parts)
        self.eigenvalues, self.modes = np.linalg.eig(a)
        self.inverse = np.linalg.inv(self.modes)
        self.input = self.inverse @ b

    def step(self, x, current, dt):
        growth = np.exp(self.eigenvalues * dt)
        small = np.abs(self.eigenvalues * dt) < 1e-12
        gain = np.where(small, dt, (growth - 1) / np.where(small, 1.0, self.eigenvalues))
        return np.real(self.modes @ (growth * (self.inverse @ x) + gain * self.input * current))


# =============================================================================
# Loop
# =============================================================================
def pump_current(state, v_cp, i_up, i_down):
    """Pump output for the PFD state, zero where the output has left the window."""
    if state > 0 and v_cp < WINDOW[1]:
        return i_up
    if state < 0 and v_cp > WINDOW[0]:
        return -i_down
    return 0.0


def settle(curve, i_up, i_down, parts, v_start, phase_error, cycles):
    """Closed loop from the release with vctrl at v_start and the first fb edge phase_error after its reference edge.

    The PFD is the three-state machine (a reference edge steps it up, an fb
    edge steps it down, both saturating), the pump delivers its measured up
    and down currents, and the oscillator follows the curve. Time 0 is the
    reference edge paired with the first fb edge.
    """
    oscillator = Oscillator(curve)
    loop_filter = Filter(parts)
    i_up, i_down = _positive("i_up", i_up), _positive("i_down", i_down)
    v_start = _positive("v_start", v_start)
    if not isinstance(phase_error, numbers.Real) or not abs(phase_error) < T_REF / 2:
        raise ValueError(f"phase_error: {phase_error!r} is not within half a reference period")
    if isinstance(cycles, bool) or not isinstance(cycles, numbers.Integral) or cycles < 2 * STEADY_CYCLES:
        raise ValueError(f"cycles: {cycles!r}, at least {2 * STEADY_CYCLES} needed")

    dt = T_REF / SUBSTEPS
    start = -SUBSTEPS // 2
    f_start = oscillator(v_start)
    x = np.full(3, v_start)
    theta = N - f_start * (phase_error - start * dt)
    next_fb = N
    state = 0
    times, phases, errors, fb_edges = [start * dt], [theta], [], []

    # Substeps run on a grid that holds every reference edge, and an fb edge
    # splits its substep
    for index in range(start, cycles * SUBSTEPS):
        t = index * dt
        if index >= 0 and index % SUBSTEPS == 0:
            state = min(state + 1, 1)
        remaining = dt
        while remaining > 0:
            current = pump_current(state, x[0], i_up, i_down)
            x_next = loop_filter.step(x, current, remaining)
            theta_next = theta + 0.5 * remaining * (oscillator(x[2]) + oscillator(x_next[2]))
            if theta_next < next_fb:
                x, theta, remaining = x_next, theta_next, 0.0
                continue
            part = remaining * (next_fb - theta) / (theta_next - theta)
            x = loop_filter.step(x, current, part)
            theta = next_fb
            edge = t + dt - remaining + part
            fb_edges.append(edge)
            errors.append(edge - round(edge / T_REF) * T_REF)
            state = max(state - 1, -1)
            next_fb += N
            remaining -= part
        times.append(t + dt)
        phases.append(theta)

    # Fb frequency over each reference cycle
    times, phases = np.array(times), np.array(phases)
    per_cycle = phases[-start::SUBSTEPS]
    ppm = (np.diff(per_cycle) / N - 1) * 1e6
    outside = np.flatnonzero(np.abs(ppm) >= PPM_LIMIT)
    settled_cycles = outside[-1] + 1 if outside.size else 0
    settled = settled_cycles <= ppm.size - STEADY_CYCLES
    return dict(settled=bool(settled), settle_time=settled_cycles * T_REF if settled else math.inf,
                ppm=ppm, time=times, cycles=phases, errors=np.array(errors), fb_edges=np.array(fb_edges),
                f_start=f_start)


def locked_trace(result, duration):
    """Oscillator phase of a settled run carried on at the target rate to duration after its start."""
    if not result.get("settled"):
        raise ValueError("the run did not settle, so it cannot be carried on locked")
    duration = _positive("duration", duration)
    time, cycles = np.asarray(result["time"], dtype=float), np.asarray(result["cycles"], dtype=float)
    extra = time[-1] + T_REF * np.arange(1, max(0, math.ceil((time[0] + duration - time[-1]) / T_REF)) + 1)
    return np.concatenate([time, extra]), np.concatenate([cycles, cycles[-1] + (extra - time[-1]) * N * F_REF])
