# =============================================================================
# drift.py  Drift at stored codes and lock over a ramp
# =============================================================================
import math

import numpy as np

from model import calibration
from model.control_rules import COUNT_DIVIDE, F_REF, F_TARGET, LOL_TOTAL_QUARTER, TARGET
from model.settling import WINDOW

T_REF      = 1 / F_REF
RAMP_TIME  = 1e-3                   # -40 to 105 C, the fast case
RAMP_STEPS = 30

# A quarter count is a quarter of a cnt_clk period, and locked is cleared once
# the fb phase has slipped LOL_TOTAL_QUARTER of them
LOCK_SLIP  = LOL_TOTAL_QUARTER * COUNT_DIVIDE / 4 / F_TARGET


# =============================================================================
# Drift at a stored code
# =============================================================================
def drift_pct(f_cold, f_hot):
    """Move of the oscillator from the cold to the hot end, in percent of F_TARGET."""
    return 100 * (f_hot - f_cold) / F_TARGET


def worst_drift(points):
    """Largest drift by magnitude of (band, code, f_cold, f_hot) points, with its point."""
    worst = None
    for band, code, f_cold, f_hot in points:
        pct = drift_pct(f_cold, f_hot)
        if worst is None or abs(pct) > abs(worst["pct"]):
            worst = dict(pct=pct, band=band, code=code)
    if worst is None:
        raise ValueError("no stored points given")
    return worst


# =============================================================================
# Lock window of band search
# =============================================================================
def searched_bands(frequency, phases):
    """Bands that the search keeps at every window phase, from frequency(band, code).

    The power-up wait of a cold start only moves the window phase, which is
    swept here anyway, so the search starts at each phase directly.
    """
    return sorted({calibration.search_band(calibration.Sequencer(frequency, phase))["band"] for phase in phases})


def lock_ratios(f_mid, f_faster, f_slower):
    """Lowest and highest target, as ratios to the band's own frequency at MID_CODE,
    at which band search still keeps the band.

    The search keeps the band of a pair whose long count at MID_CODE lies
    nearer TARGET, so the target may sit up to half the step to either
    neighbour away from the band, and one count further where the count
    rounds the wrong way. A band with no neighbour on one side takes the
    other side's step.
    """
    if f_faster is None and f_slower is None:
        raise ValueError("a band needs at least one neighbour")
    up = f_faster / f_mid - 1 if f_faster is not None else None
    down = 1 - f_slower / f_mid if f_slower is not None else None
    up = down if up is None else up
    down = up if down is None else down
    if not (up > 0 and down > 0):
        raise ValueError(f"neighbours {f_faster} and {f_slower} Hz do not bracket the band's {f_mid} Hz")
    count = 1 / TARGET
    return 1 - down / 2 - count, 1 + up / 2 + count


# =============================================================================
# Quasi-static ramp
# =============================================================================
def _rising(volts, freqs):
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if volts.ndim != 1 or volts.size < 2 or volts.shape != freqs.shape:
        raise ValueError("volts and freqs must be 1-D curves of the same length, two points or more")
    if np.any(np.diff(volts) <= 0) or np.any(np.diff(freqs) <= 0):
        raise ValueError("the band curve must rise with vctrl")
    return volts, freqs


def control_voltage(volts, freqs, f):
    """vctrl at which the band curve gives f, extended straight beyond its ends."""
    volts, freqs = _rising(volts, freqs)
    if f < freqs[0]:
        return float(volts[0] + (f - freqs[0]) * (volts[1] - volts[0]) / (freqs[1] - freqs[0]))
    if f > freqs[-1]:
        return float(volts[-1] + (f - freqs[-1]) * (volts[-1] - volts[-2]) / (freqs[-1] - freqs[-2]))
    return float(np.interp(f, freqs, volts))


def ramp_path(volts, f_start, f_end, f_lock, steps=RAMP_STEPS):
    """vctrl that holds f_lock while the band curve moves from f_start to f_end.

    The ramp takes a millisecond or more against a loop that settles in
    microseconds, so the loop follows quasi-statically and vctrl stays where
    the curve of the moment gives f_lock. Only the two ends are measured, and
    in between the frequency at each vctrl is taken as linear in temperature.
    """
    volts, f_start = _rising(volts, f_start)
    _, f_end = _rising(volts, f_end)
    return np.array([control_voltage(volts, (1 - share) * f_start + share * f_end, f_lock)
                     for share in np.linspace(0, 1, steps + 1)])


def window_margin(vctrl):
    """Distance of vctrl from the nearer edge of the control window, negative outside it."""
    vctrl = np.asarray(vctrl, dtype=float)
    return np.minimum(vctrl - WINDOW[0], WINDOW[1] - vctrl)


def hold_ramp(volts, f_start, f_end, v_mid, ratios):
    """Smallest window margin over the ramp from either worst lock point.

    f_start and f_end are the band's curves on volts at the two ends, v_mid
    the MID_CODE level at the start and ratios the lock window of lock_ratios.
    """
    volts, f_start = _rising(volts, f_start)
    f_mid = float(np.interp(v_mid, volts, f_start))
    worst = None
    for ratio in ratios:
        path = ramp_path(volts, f_start, f_end, ratio * f_mid)
        found = dict(margin=float(np.min(window_margin(path))), v_lock=float(path[0]), v_end=float(path[-1]),
                     span=float(np.ptp(path)), ratio=float(ratio))
        if worst is None or found["margin"] < worst["margin"]:
            worst = found
    return worst


# =============================================================================
# Tracking error
# =============================================================================
def tracking_error(span, c_total, icp, ramp_time=RAMP_TIME):
    """Steady phase error at the PFD (s) while vctrl slews span volts in ramp_time.

    The pump must feed the filter's whole capacitance at C dv/dt, which it
    does with a net on-time of that charge over Icp in each reference cycle.
    """
    if not (c_total > 0 and icp > 0 and ramp_time > 0):
        raise ValueError("capacitance, pump current and ramp time must be positive")
    return c_total * abs(span) / ramp_time * T_REF / icp


def tracking_share(error):
    """Tracking error as a share of the fb slip that clears locked."""
    if not math.isfinite(error):
        raise ValueError(f"tracking error {error!r} is not finite")
    return error / LOCK_SLIP
