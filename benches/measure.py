# =============================================================================
# measure.py  Waveform measurements shared by the benches
# =============================================================================
import math
import numbers

import numpy as np

EDGES = ("rise", "fall", "both")


# =============================================================================
# Input checks
# =============================================================================
def _vector(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a sequence of numbers") from None
    if array.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D sequence, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name}: {array.size} points, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: holds NaN or infinite values")
    return array


def _scalar(name, value, positive=False):
    if isinstance(value, (bool, str, bytes)):
        raise ValueError(f"{name}: not a number ({value!r})")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number ({value!r})") from None
    if not math.isfinite(value):
        raise ValueError(f"{name}: not finite ({value})")
    if positive and value <= 0:
        raise ValueError(f"{name}: must be positive, got {value}")
    return value


def _count(name, value, minimum):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name}: not a whole number ({value!r})")
    if value < minimum:
        raise ValueError(f"{name}: must be at least {minimum}, got {value}")
    return int(value)


def _waveform(t, v, minimum=2, names=("t", "v")):
    t = _vector(names[0], t, minimum)
    v = _vector(names[1], v, minimum)
    if t.size != v.size:
        raise ValueError(f"{names[0]} and {names[1]} differ in length ({t.size} and {v.size})")
    if np.any(np.diff(t) <= 0):
        raise ValueError(f"{names[0]}: time is not strictly increasing")
    return t, v


def _window(t, t_start, t_stop):
    t_start = _scalar("t_start", t_start)
    t_stop = _scalar("t_stop", t_stop)
    if t_stop <= t_start:
        raise ValueError(f"empty window: t_stop {t_stop:g} is not after t_start {t_start:g}")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"window {t_start:g} to {t_stop:g} s lies outside the waveform "
                         f"({t[0]:g} to {t[-1]:g} s)")
    return t_start, t_stop


# =============================================================================
# Edges and frequency
# =============================================================================
def crossings(t, v, level, edge="rise"):
    """Interpolated times where v crosses level; empty when it never does."""
    t, v = _waveform(t, v)
    level = _scalar("level", level)
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {', '.join(EDGES)}, got {edge!r}")

    before, after = v[:-1], v[1:]
    rising = (before < level) & (after >= level)
    falling = (before > level) & (after <= level)
    chosen = {"rise": rising, "fall": falling, "both": rising | falling}[edge]
    index = np.flatnonzero(chosen)

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def single_crossing(t, v, level, edge="rise", what="signal"):
    """Time of the one crossing of level, for a step that must happen once."""
    found = crossings(t, v, level, edge)
    if found.size != 1:
        raise ValueError(f"{what} crosses {level:g} {found.size} times, expected once")
    return float(found[0])


def _rising(t, v, level, needed, what):
    edges = crossings(t, v, level, "rise")
    if edges.size < needed:
        raise ValueError(f"{what}: {edges.size} rising crossings of {level:g}, "
                         f"at least {needed} needed")
    return edges


def periods(t, v, level):
    """Periods between successive rising crossings of level."""
    return np.diff(_rising(t, v, level, 2, "periods"))


def frequency(t, v, level, skip=0):
    """Mean frequency from rising crossings, the first skip cycles dropped."""
    skip = _count("skip", skip, 0)
    edges = _rising(t, v, level, skip + 2, "frequency")[skip:]
    return (edges.size - 1) / (edges[-1] - edges[0])


# =============================================================================
# Oscillator bands and gain
# =============================================================================
def band_overlap_pct(bands):
    """Smallest overlap of adjacent bands in percent of their centre step."""
    try:
        table = np.asarray(bands, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("bands: expected (fmin_hz, fmax_hz) pairs") from None
    if table.ndim != 2 or table.shape[1] != 2:
        raise ValueError(f"bands: expected (fmin_hz, fmax_hz) pairs, got shape {table.shape}")
    if table.shape[0] < 2:
        raise ValueError(f"bands: {table.shape[0]} band given, at least 2 needed")
    if not np.all(np.isfinite(table)):
        raise ValueError("bands: holds NaN or infinite values")
    if np.any(table <= 0):
        raise ValueError("bands: frequencies must be positive")
    if np.any(table[:, 1] <= table[:, 0]):
        raise ValueError("bands: every band needs fmax above fmin")

    centre = table.mean(axis=1)
    table, centre = table[np.argsort(centre)], np.sort(centre)
    step = np.diff(centre)
    if np.any(step <= 0):
        raise ValueError("bands: two bands share a centre frequency")
    overlap = table[:-1, 1] - table[1:, 0]
    return float(np.min(100.0 * overlap / step))


def tuning_gain(vctrl, freq):
    """Least-squares slope df/dV in Hz/V."""
    vctrl = _vector("vctrl", vctrl, 2)
    freq = _vector("freq", freq, 2)
    if vctrl.size != freq.size:
        raise ValueError(f"vctrl and freq differ in length ({vctrl.size} and {freq.size})")
    if np.ptp(vctrl) == 0:
        raise ValueError("vctrl: needs at least two distinct voltages")
    slope, _ = np.polyfit(vctrl, freq, 1)
    return float(slope)


# =============================================================================
# Charge, phase and spur
# =============================================================================
def _integral(t, y, t_start, t_stop):
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.interp(times, t, y)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))


def net_charge(t, i, t_start, t_stop):
    """Trapezoidal integral of current over the window (C)."""
    t, i = _waveform(t, i, names=("t", "i"))
    t_start, t_stop = _window(t, t_start, t_stop)
    return _integral(t, i, t_start, t_stop)


def static_phase_s(charge_at, offsets):
    """Reference offset (s) that nulls the net charge, from a straight-line fit.

    charge_at is either a sequence of charges, one per offset, or a callable
    that returns the charge at one offset.
    """
    offsets = _vector("offsets", offsets, 2)
    if callable(charge_at):
        charge = _vector("charge_at", [charge_at(offset) for offset in offsets], 2)
    else:
        charge = _vector("charge_at", charge_at, 2)
    if charge.size != offsets.size:
        raise ValueError(f"charge_at and offsets differ in length ({charge.size} and {offsets.size})")
    if np.unique(offsets).size < 2:
        raise ValueError("offsets: needs at least two distinct offsets")
    slope, intercept = np.polyfit(offsets, charge, 1)
    if abs(slope) * np.ptp(offsets) <= 1e-9 * np.max(np.abs(charge)):
        raise ValueError("charge does not change with the offset, so it has no zero")
    return float(-intercept / slope)


def fundamental(t, v, f0, t_start, cycles):
    """Peak amplitude of the f0 component over whole cycles from t_start.

    A steady drift across the window is removed first, because an open-loop
    vctrl ramps and a ramp leaks into the f0 bin.
    """
    t, v = _waveform(t, v)
    f0 = _scalar("f0", f0, positive=True)
    cycles = _count("cycles", cycles, 1)
    t_start, t_stop = _window(t, t_start, t_start + cycles / f0)

    inside = np.count_nonzero((t >= t_start) & (t <= t_stop))
    per_cycle = max(64, -(-4 * inside // cycles))
    grid = t_start + np.arange(cycles * per_cycle) / (per_cycle * f0)
    samples = np.interp(grid, t, v)

    # drift from the first and last cycle means, which a periodic ripple leaves equal
    if cycles > 1:
        means = samples.reshape(cycles, per_cycle).mean(axis=1)
        slope = (means[-1] - means[0]) * f0 / (cycles - 1)
    else:
        slope = (np.interp(t_stop, t, v) - samples[0]) * f0
    samples = samples - slope * (grid - t_start)

    # a uniform periodic grid makes the mean an exact Fourier coefficient of the interpolated trace
    phasor = np.mean(samples * np.exp(-2j * np.pi * f0 * (grid - t_start)))
    return float(2.0 * abs(phasor))


def spur_dbc(ripple_peak_v, kvco_hz_per_v, fref_hz):
    """Narrowband FM sideband of a control-voltage ripple at fref (dBc)."""
    ripple = _scalar("ripple_peak_v", ripple_peak_v, positive=True)
    kvco = _scalar("kvco_hz_per_v", kvco_hz_per_v, positive=True)
    fref = _scalar("fref_hz", fref_hz, positive=True)
    return 20.0 * math.log10(kvco * ripple / (2.0 * fref))


# =============================================================================
# Supply power
# =============================================================================
def average_power(t, i_supply, vdd, t_start, t_stop):
    """Mean power drawn from a supply, from its ngspice source current (W).

    ngspice counts current into the source's + terminal as positive, so a
    source that delivers power shows a negative current.
    """
    t, i_supply = _waveform(t, i_supply, names=("t", "i_supply"))
    vdd = _scalar("vdd", vdd, positive=True)
    t_start, t_stop = _window(t, t_start, t_stop)
    return -vdd * _integral(t, i_supply, t_start, t_stop) / (t_stop - t_start)


# =============================================================================
# Clock relations
# =============================================================================
def edge_ratio(t_fast, v_fast, t_slow, v_slow, level_fast, level_slow):
    """Fast rising edges per slow cycle, over whole slow cycles.

    Every slow cycle is counted on its own. When the counts differ, the one
    farthest from their mean is returned, so an uneven division can't
    average out to the right ratio.
    """
    t_fast, v_fast = _waveform(t_fast, v_fast, names=("t_fast", "v_fast"))
    t_slow, v_slow = _waveform(t_slow, v_slow, names=("t_slow", "v_slow"))
    slow = _rising(t_slow, v_slow, level_slow, 2, "edge_ratio slow clock")
    fast = crossings(t_fast, v_fast, level_fast, "rise")
    if slow[0] < t_fast[0] or slow[-1] > t_fast[-1]:
        raise ValueError("edge_ratio: the fast trace does not span the slow cycles")

    counts = np.diff(np.searchsorted(fast, slow, side="left"))
    deviation = np.abs(counts - counts.mean())
    return float(counts[np.argmax(deviation)])


def phase_errors(t_ref, v_ref, t_fb, v_fb, level):
    """Feedback edge time minus the nearest reference edge, edge by edge (s)."""
    ref = _rising(t_ref, v_ref, level, 1, "phase_errors reference")
    fb = _rising(t_fb, v_fb, level, 1, "phase_errors feedback")
    after = np.clip(np.searchsorted(ref, fb), 1, max(ref.size - 1, 1))
    before = after - 1
    if ref.size == 1:
        nearest = np.zeros(fb.size, dtype=int)
    else:
        later = np.abs(ref[after] - fb) < np.abs(fb - ref[before])
        nearest = np.where(later, after, before)
    return [float(error) for error in fb - ref[nearest]]


def correction_shrinks(errors):
    """True when the last third's mean error magnitude is below the first third's."""
    errors = np.abs(_vector("errors", errors, 3))
    third = errors.size // 3
    return bool(errors[-third:].mean() < errors[:third].mean())
