# =============================================================================
# test_measure.py  Known-answer tests of the bench measurements
# =============================================================================
import math

import numpy as np
import pytest

import measure


def sine(frequency, offset=0.0, amplitude=1.0, duration=1e-6, points=20001, phase=0.0):
    t = np.linspace(0.0, duration, points)
    return t, offset + amplitude * np.sin(2 * np.pi * frequency * t + phase)


def square(frequency, delay=0.0, low=0.0, high=1.8, duration=1e-6, points=20001):
    t = np.linspace(0.0, duration, points)
    phase = np.mod((t - delay) * frequency, 1.0)
    return t, np.where(phase < 0.5, high, low)


# =============================================================================
# Edges and frequency
# =============================================================================
def test_sine_frequency_with_offset():
    t, v = sine(10e6, offset=0.9, amplitude=0.4)
    assert measure.frequency(t, v, 0.9) == pytest.approx(10e6, rel=1e-6)
    assert measure.frequency(t, v, 0.9, skip=3) == pytest.approx(10e6, rel=1e-6)
    assert np.allclose(measure.periods(t, v, 0.9), 100e-9, rtol=1e-6)


def test_square_frequency_and_edge_direction():
    t, v = square(25e6, delay=3e-9, low=0.2)
    assert measure.frequency(t, v, 1.0) == pytest.approx(25e6, rel=1e-4)
    rise = measure.crossings(t, v, 1.0, "rise")
    fall = measure.crossings(t, v, 1.0, "fall")
    assert rise[0] == pytest.approx(3e-9, abs=1e-10)
    assert fall[0] == pytest.approx(23e-9, abs=1e-10)
    both = measure.crossings(t, v, 1.0, "both")
    assert both.size == rise.size + fall.size
    assert np.all(np.diff(both) > 0)


def test_sine_rise_precedes_fall_by_half_period():
    t, v = sine(10e6, offset=0.9, amplitude=0.4, phase=0.5)
    rise = measure.crossings(t, v, 0.9, "rise")
    fall = measure.crossings(t, v, 0.9, "fall")
    assert fall[0] == pytest.approx((math.pi - 0.5) / (2 * math.pi) / 10e6, rel=1e-5)
    assert rise[0] - fall[0] == pytest.approx(50e-9, rel=1e-5)


def test_level_outside_signal_has_no_crossings():
    t, v = sine(10e6)
    assert measure.crossings(t, v, 2.0).size == 0
    with pytest.raises(ValueError, match="rising crossings"):
        measure.frequency(t, v, 2.0)
    with pytest.raises(ValueError, match="rising crossings"):
        measure.frequency(t, v, 0.0, skip=200)


@pytest.mark.parametrize("t, v, message", [
    ([], [], "points"),
    ([0.0], [1.0], "points"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], "differ in length"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], "strictly increasing"),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], "strictly increasing"),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 0.0], "NaN"),
    ([0.0, 1.0, 2.0], ["a", "b", "c"], "not a sequence"),
    ([[0.0, 1.0]], [[0.0, 1.0]], "1-D"),
])
def test_crossings_reject_garbled_waveforms(t, v, message):
    with pytest.raises(ValueError, match=message):
        measure.crossings(t, v, 0.5)


def test_crossings_reject_bad_edge_and_level():
    t, v = sine(10e6)
    with pytest.raises(ValueError, match="edge"):
        measure.crossings(t, v, 0.0, "up")
    with pytest.raises(ValueError, match="level"):
        measure.crossings(t, v, float("inf"))
    with pytest.raises(ValueError, match="level"):
        measure.crossings(t, v, "0.5")
    with pytest.raises(ValueError, match="skip"):
        measure.frequency(t, v, 0.0, skip=-1)


# =============================================================================
# Bands and tuning gain
# =============================================================================
BANDS = [(4.80e9, 5.00e9), (4.90e9, 5.10e9), (5.05e9, 5.25e9)]


def test_band_overlap_takes_the_narrowest_pair():
    # 100 MHz over a 100 MHz step, then 50 MHz over 150 MHz
    assert measure.band_overlap_pct(BANDS) == pytest.approx(100 / 3)
    assert measure.band_overlap_pct(BANDS[::-1]) == pytest.approx(100 / 3)
    assert measure.band_overlap_pct([BANDS[2], BANDS[0], BANDS[1]]) == pytest.approx(100 / 3)

    # 50 MHz over a 125 MHz step, then 100 MHz over 100 MHz
    narrow_first = [(4.80e9, 4.95e9), (4.90e9, 5.10e9), (5.00e9, 5.20e9)]
    assert measure.band_overlap_pct(narrow_first) == pytest.approx(40.0)
    assert measure.band_overlap_pct(narrow_first[::-1]) == pytest.approx(40.0)


def test_band_gap_is_negative():
    assert measure.band_overlap_pct([(5.1e9, 5.3e9), (4.8e9, 5.0e9)]) == pytest.approx(-100 / 3)


@pytest.mark.parametrize("bands, message", [
    ([], "pairs"),
    ([(4.8e9, 5.0e9)], "at least 2"),
    ([(4.8e9, 5.0e9), (5.0e9, 4.9e9)], "fmax above fmin"),
    ([(4.8e9, 5.0e9), (4.8e9, 5.0e9)], "centre"),
    ([(4.8e9, 5.0e9), (4.9e9, float("nan"))], "NaN"),
    ([(4.8e9, 5.0e9, 1.0), (4.9e9, 5.1e9, 1.0)], "pairs"),
    ([(-1.0, 5.0e9), (4.9e9, 5.1e9)], "positive"),
    ("bands", "pairs"),
])
def test_band_overlap_rejects_garbled_bands(bands, message):
    with pytest.raises(ValueError, match=message):
        measure.band_overlap_pct(bands)


def test_tuning_gain_sign_and_value():
    vctrl = np.array([0.4, 0.6, 0.8, 1.0, 1.2])
    assert measure.tuning_gain(vctrl, 4.9e9 + 150e6 * vctrl) == pytest.approx(150e6)
    assert measure.tuning_gain(vctrl, 5.1e9 - 80e6 * vctrl) == pytest.approx(-80e6)
    assert measure.tuning_gain(vctrl[::-1], (4.9e9 + 150e6 * vctrl)[::-1]) == pytest.approx(150e6)


@pytest.mark.parametrize("vctrl, freq, message", [
    ([0.5], [5e9], "at least 2"),
    ([0.5, 0.5], [5e9, 5.1e9], "distinct"),
    ([0.5, 0.7, 0.9], [5e9, 5.1e9], "differ in length"),
    ([0.5, 0.7], [5e9, float("inf")], "infinite"),
])
def test_tuning_gain_rejects_garbled_points(vctrl, freq, message):
    with pytest.raises(ValueError, match=message):
        measure.tuning_gain(vctrl, freq)


# =============================================================================
# Charge, static phase and spur
# =============================================================================
def test_net_charge_of_a_pulse_and_window_edges():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    i = np.array([0.0, 200e-6, 200e-6, 0.0, 0.0])
    assert measure.net_charge(t, i, 0.0, 4e-9) == pytest.approx(400e-15)
    assert measure.net_charge(t, i, 1.5e-9, 2.5e-9) == pytest.approx(200e-15)
    assert measure.net_charge(t, -i, 0.0, 4e-9) == pytest.approx(-400e-15)
    with pytest.raises(ValueError, match="outside"):
        measure.net_charge(t, i, -1e-9, 2e-9)
    with pytest.raises(ValueError, match="empty window"):
        measure.net_charge(t, i, 2e-9, 2e-9)


@pytest.mark.parametrize("slope", [3e-3, -3e-3])
def test_static_phase_from_a_line(slope):
    offsets = np.array([-20e-12, 0.0, 20e-12, 40e-12])
    charge = slope * (offsets - 12e-12)
    assert measure.static_phase_s(charge, offsets) == pytest.approx(12e-12, rel=1e-9)
    assert measure.static_phase_s(lambda offset: slope * (offset + 7e-12), offsets) \
        == pytest.approx(-7e-12, rel=1e-9)


@pytest.mark.parametrize("charge, offsets, message", [
    ([1e-15], [0.0], "at least 2"),
    ([1e-15, 2e-15], [1e-12, 1e-12], "distinct"),
    ([1e-15, 1e-15], [0.0, 1e-12], "no zero"),
    ([1e-15, 2e-15, 3e-15], [0.0, 1e-12], "differ in length"),
    ([1e-15, float("nan")], [0.0, 1e-12], "NaN"),
])
def test_static_phase_rejects_garbled_pairs(charge, offsets, message):
    with pytest.raises(ValueError, match=message):
        measure.static_phase_s(charge, offsets)


def test_fundamental_of_a_ripple_with_a_harmonic():
    t = np.linspace(0.0, 100e-9, 8001)
    f0 = 156.25e6
    v = 0.9 + 2e-3 * np.cos(2 * np.pi * f0 * t + 1.0) + 1e-3 * np.sin(4 * np.pi * f0 * t)
    assert measure.fundamental(t, v, f0, 6.4e-9, 10) == pytest.approx(2e-3, rel=1e-3)
    assert measure.fundamental(t, v, f0, 6.4e-9, 1) == pytest.approx(2e-3, rel=1e-3)
    assert measure.fundamental(t, v + 0.05 * t / 100e-9, f0, 6.4e-9, 10) == pytest.approx(2e-3, rel=1e-3)
    with pytest.raises(ValueError, match="outside"):
        measure.fundamental(t, v, f0, 50e-9, 10)
    with pytest.raises(ValueError, match="cycles"):
        measure.fundamental(t, v, f0, 0.0, 0)
    with pytest.raises(ValueError, match="f0"):
        measure.fundamental(t, v, -f0, 0.0, 1)


def test_spur_from_ripple_and_gain():
    # 1 mV at 150 MHz/V: beta = 150e3 / 156.25e6, sideband beta/2 = 4.8e-4, -66.375 dBc
    t = np.linspace(0.0, 70e-9, 7001)
    vctrl = 0.8 + 1e-3 * np.sin(2 * np.pi * 156.25e6 * t) + 3e-3 * t / 70e-9
    ripple = measure.fundamental(t, vctrl, 156.25e6, 0.0, 10)
    assert measure.spur_dbc(ripple, 150e6, 156.25e6) == pytest.approx(-66.3752, abs=1e-3)
    assert measure.spur_dbc(1e-3, 150e6, 156.25e6) == pytest.approx(-66.3752, abs=1e-3)
    assert measure.spur_dbc(2e-3, 150e6, 156.25e6) - measure.spur_dbc(1e-3, 150e6, 156.25e6) \
        == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(ValueError, match="ripple"):
        measure.spur_dbc(0.0, 150e6, 156.25e6)
    with pytest.raises(ValueError, match="fref"):
        measure.spur_dbc(1e-3, 150e6, float("nan"))


# =============================================================================
# Supply power
# =============================================================================
def test_average_power_follows_ngspice_source_sign():
    t = np.linspace(0.0, 10e-9, 101)
    drawn = np.full(t.size, -2e-3)
    assert measure.average_power(t, drawn, 1.8, 0.0, 10e-9) == pytest.approx(3.6e-3)
    assert measure.average_power(t, -drawn, 1.8, 0.0, 10e-9) == pytest.approx(-3.6e-3)
    with pytest.raises(ValueError, match="vdd"):
        measure.average_power(t, drawn, 0.0, 0.0, 10e-9)
    with pytest.raises(ValueError, match="i_supply"):
        measure.average_power(t, drawn[:-1], 1.8, 0.0, 10e-9)


# =============================================================================
# Clock relations
# =============================================================================
@pytest.mark.parametrize("ratio", [31, 32, 33])
def test_edge_ratio_counts_exactly(ratio):
    fref = 156.25e6
    t = np.linspace(0.0, 64e-9, 64001)
    slow = np.where(np.mod(t * fref + 0.25, 1.0) < 0.5, 1.8, 0.0)
    fast = np.where(np.mod(t * fref * ratio + 0.1, 1.0) < 0.5, 1.8, 0.0)
    assert measure.edge_ratio(t, fast, t, slow, 0.9, 0.9) == ratio


@pytest.mark.parametrize("counts, expected", [((32, 32, 31), 31.0), ((32, 33, 32), 33.0)])
def test_edge_ratio_sees_uneven_division(counts, expected):
    # the slow cycle farthest from the mean count is reported, high or low
    slow_edges = np.array([1e-9, 7.4e-9, 13.8e-9, 20.2e-9])
    fast_edges = np.concatenate([np.linspace(start + 0.1e-9, start + 6.3e-9, count)
                                 for start, count in zip(slow_edges, counts)])
    t = np.linspace(0.0, 22e-9, 220001)
    slow = np.zeros(t.size)
    fast = np.zeros(t.size)
    for edge in slow_edges:
        slow[(t >= edge) & (t < edge + 1e-9)] = 1.0
    for edge in fast_edges:
        fast[(t >= edge) & (t < edge + 0.05e-9)] = 1.0
    assert measure.edge_ratio(t, fast, t, slow, 0.5, 0.5) == expected


def test_edge_ratio_rejects_short_traces():
    t, slow = square(156.25e6, duration=8e-9, points=801)
    with pytest.raises(ValueError, match="slow clock"):
        measure.edge_ratio(t, slow, t, slow, 0.9, 0.9)


@pytest.mark.parametrize("lag", [30e-12, -45e-12])
def test_phase_errors_sign(lag):
    t = np.linspace(0.0, 64e-9, 64001)
    _, ref = square(156.25e6, delay=1e-9, duration=64e-9, points=64001)
    _, fb = square(156.25e6, delay=1e-9 + lag, duration=64e-9, points=64001)
    errors = measure.phase_errors(t, ref, t, fb, 0.9)
    assert len(errors) >= 9
    assert np.allclose(errors, lag, atol=1e-12)


def test_phase_errors_need_edges():
    t = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(ValueError, match="feedback"):
        measure.phase_errors(t, np.sin(1e9 * t), t, np.zeros(t.size), 0.5)


def test_correction_shrinks_both_directions():
    shrinking = 200e-12 * np.exp(-np.arange(12) / 3.0) * (-1) ** np.arange(12)
    assert measure.correction_shrinks(shrinking) is True
    assert measure.correction_shrinks(shrinking[::-1]) is False
    assert measure.correction_shrinks([5e-12, 5e-12, 5e-12]) is False
    with pytest.raises(ValueError, match="at least 3"):
        measure.correction_shrinks([1e-12, 2e-12])
    with pytest.raises(ValueError, match="NaN"):
        measure.correction_shrinks([1e-12, float("nan"), 2e-12])


def test_single_crossing_finds_the_one_step():
    t = np.linspace(0, 10e-9, 101)
    step = np.where(t < 4e-9, 0.0, 1.8)
    # the sampled jump lies between 3.9 and 4.0 ns, so half supply is at 3.95 ns
    assert measure.single_crossing(t, step, 0.9, "rise", "en") == pytest.approx(3.95e-9)
    assert measure.single_crossing(t, 1.8 - step, 0.9, "fall", "en") == pytest.approx(3.95e-9)


@pytest.mark.parametrize("count", [0, 2])
def test_single_crossing_fails_on_none_or_two(count):
    t = np.linspace(0, 10e-9, 101)
    v = np.zeros_like(t)
    for start in (2e-9, 6e-9)[:count]:
        v[(t >= start) & (t < start + 1e-9)] = 1.8
    with pytest.raises(ValueError, match=f"en crosses 0.9 {count} times, expected once"):
        measure.single_crossing(t, v, 0.9, "rise", "en")
