# =============================================================================
# release.py  Phase error after the loop closes, and model agreement
# =============================================================================
import math
import numbers

import numpy as np
from scipy import optimize, signal

from model import loop_model

MIN_CYCLES = 3              # reference cycles a comparison needs
MIN_STEP = 1e-12            # smallest step that can normalise a comparison (s)
PARTS = ("r1", "c1", "c2", "r3", "c3")


# =============================================================================
# Input checks
# =============================================================================
def _errors(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a sequence of numbers") from None
    if array.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D sequence, got shape {array.shape}")
    if array.size < MIN_CYCLES:
        raise ValueError(f"{name}: {array.size} cycles, at least {MIN_CYCLES} needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: holds NaN or infinite values")
    return array


def _real(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name}: not a finite number ({value!r})")
    return float(value)


# =============================================================================
# Filter parts from a measured transimpedance
# =============================================================================
def fit_filter(f, z):
    """R1, C1, C2, R3 and C3 whose third-order filter best matches z(f).

    The fit works on log z, so every decade weighs the same, and on log parts,
    so none can turn negative. The start comes from z itself: the total
    capacitance from the lowest frequency and R1 from the real part a decade
    above the zero.
    """
    f = np.asarray(f, dtype=float)
    z = loop_model._response("z", loop_model._grid(f), z)
    if np.any(z == 0):
        raise ValueError("z: holds zero impedance")
    if not z[0].imag < 0:
        raise ValueError("z: not capacitive at the lowest frequency")
    total = -1 / (2 * np.pi * f[0] * z[0].imag)
    resistance = float(np.max(z.real))
    if not resistance > 0:
        raise ValueError("z: no resistive part")
    guess = np.log([resistance, 0.9 * total, 0.02 * total, 0.2 * resistance, 0.04 * total])
    target = np.log(z)

    def residual(logs):
        model = loop_model.filter_impedance(f, *np.exp(logs))
        difference = np.log(model) - target
        difference.imag = (difference.imag + np.pi) % (2 * np.pi) - np.pi
        return np.concatenate([difference.real, difference.imag])

    # each part within a factor of 100 of its start
    result = optimize.least_squares(residual, guess, bounds=(guess - 4.6, guess + 4.6),
                                    xtol=1e-12, ftol=1e-12, gtol=1e-12)
    worst = float(np.max(np.abs(residual(result.x))))
    return dict(zip(PARTS, np.exp(result.x))), worst


# =============================================================================
# Phase error after the release
# =============================================================================
def release_errors(cycles, t_ref, step, drift, icp, kvco, n, r1, c1, c2, r3, c3):
    """Feedback phase error (s, fb late positive) at each reference edge.

    The loop starts with the error step at the first edge, while the held
    oscillator adds drift seconds of error every second (its own period
    against the reference's). The error is the reference phase through the
    sensitivity 1 / (1 + G) = 1 - H / N, sampled at the reference edges.
    """
    if isinstance(cycles, bool) or not isinstance(cycles, numbers.Integral) or cycles < MIN_CYCLES:
        raise ValueError(f"cycles: at least {MIN_CYCLES} needed, got {cycles!r}")
    t_ref = _real("t_ref", t_ref)
    if t_ref <= 0:
        raise ValueError(f"t_ref: must be positive, got {t_ref}")
    step, drift = _real("step", step), _real("drift", drift)

    numerator, denominator = loop_model.transfer(icp, kvco, n, r1, c1, c2, r3, c3)
    sensitivity = np.polysub(denominator, np.concatenate([np.zeros(denominator.size - numerator.size),
                                                          numerator / n]))
    per_cycle = 200
    t = np.arange((cycles - 1) * per_cycle + 1) * (t_ref / per_cycle)
    reference = step + drift * t
    _, error, _ = signal.lsim(signal.lti(sensitivity, denominator), reference, t)
    return error[::per_cycle]


# =============================================================================
# Agreement
# =============================================================================
def agreement_pct(model, measured):
    """Peak difference over the common cycles in percent of the measured step.

    The step is the measured error at the first reference edge after the
    release, which the model starts from.
    """
    model = _errors("model", model)
    measured = _errors("measured", measured)
    step = abs(measured[0])
    if step < MIN_STEP:
        raise ValueError(f"measured: a first error of {measured[0]:.3g} s is too small to scale by")
    common = min(model.size, measured.size)
    return float(100 * np.max(np.abs(model[:common] - measured[:common])) / step)
