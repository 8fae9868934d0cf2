# =============================================================================
# test_loop_model.py  Known-answer tests of the linear loop model
# =============================================================================
import math

import numpy as np
import pytest

from model import loop_model

FILTER = dict(r1=14e3, c1=20e-12, c2=0.3e-12, r3=3e3, c3=0.8e-12)
ICP, N = 200e-6, 32

# second-order loop with fz = 1 / (2 pi R1 C1) = 159.15 kHz and Icp Kvco / (N C1) = 1.5 wz^2,
# so |G| = 1 at wz sqrt(3) and the margin is atan(sqrt(3)) = 60 deg
SECOND = dict(r1=10e3, c1=100e-12, c2=0.0, r3=0.0, c3=0.0)
SECOND_ICP, SECOND_KVCO = 100e-6, 48e6
WZ = 1 / (SECOND["r1"] * SECOND["c1"])

# third-order passive example of PLL Performance, Simulation, and Design
# (Banerjee, 5th edition): R2 C2 in the zero, C1 shunt, R3 C3 extra pole
PUBLISHED = dict(r1=2.5835e3, c1=85.5896e-9, c2=6.5817e-9, r3=33.8818e3, c3=0.4660e-9)
PUBLISHED_ICP, PUBLISHED_KVCO, PUBLISHED_N = 4e-3, 30e6, 23200
PUBLISHED_CROSSOVER_HZ, PUBLISHED_PM_DEG = 2000.0, 47.1
CROSSOVER_TOLERANCE = 5e-4      # the book's 2.000 kHz to its last digit
MARGIN_TOLERANCE_DEG = 0.1


# =============================================================================
# Filter
# =============================================================================
def test_filter_limits():
    # far below the zero: all capacitance in parallel plus each resistor weighted by its share
    r1, c1, r3, c3 = FILTER["r1"], FILTER["c1"], FILTER["r3"], FILTER["c3"]
    total = c1 + FILTER["c2"] + c3
    resistance = r1 * (c1 / total) ** 2 + r3 * (c3 / total) ** 2 - r3 * c3 / total
    z = loop_model.filter_impedance(np.array([1e3, 1e10]), **FILTER)
    assert z[0].imag == pytest.approx(-1 / (2 * np.pi * 1e3 * total), rel=1e-6)
    assert z[0].real == pytest.approx(resistance, rel=1e-3)
    assert abs(z[1]) < 1.0


def test_second_order_filter_is_r_plus_c():
    f = np.logspace(3, 8, 11)
    z = loop_model.filter_impedance(f, **SECOND)
    expected = SECOND["r1"] + 1 / (2j * np.pi * f * SECOND["c1"])
    assert np.allclose(z, expected, rtol=1e-12)


def test_resampled_measurement_gives_the_same_loop():
    measured_f = np.logspace(2, 10, 801)
    measured_z = loop_model.filter_impedance(measured_f, **FILTER)
    f = np.logspace(4, 9, 2001)
    z = loop_model.resample_impedance(f, measured_f, measured_z)
    g = loop_model.open_loop(f, ICP, 150e6, N, z)
    exact = loop_model.loop_figures(ICP, 150e6, N, **FILTER)
    measured = loop_model.figures(f, g, N)
    assert measured["crossover_hz"] == pytest.approx(exact["crossover_hz"], rel=1e-3)
    assert measured["bw_hz"] == pytest.approx(exact["bw_hz"], rel=1e-3)
    assert measured["pm_deg"] == pytest.approx(exact["pm_deg"], abs=0.1)
    with pytest.raises(ValueError, match="beyond the measured"):
        loop_model.resample_impedance(np.logspace(1, 9, 10), measured_f, measured_z)


# =============================================================================
# Hand-solvable second-order loop
# =============================================================================
def test_second_order_crossover_and_margin():
    figures = loop_model.loop_figures(SECOND_ICP, SECOND_KVCO, N, **SECOND)
    assert figures["crossover_hz"] == pytest.approx(math.sqrt(3) * WZ / (2 * math.pi), rel=1e-4)
    assert figures["pm_deg"] == pytest.approx(60.0, abs=0.01)


def test_second_order_bandwidth_and_peaking():
    # wn^2 = 1.5 wz^2, 2 zeta wn = 1.5 wz
    wn = math.sqrt(1.5) * WZ
    zeta = 1.5 * WZ / (2 * wn)
    spread = 1 + 2 * zeta ** 2
    w3db = wn * math.sqrt(spread + math.sqrt(spread ** 2 + 1))
    figures = loop_model.loop_figures(SECOND_ICP, SECOND_KVCO, N, **SECOND)
    assert figures["bw_hz"] == pytest.approx(w3db / (2 * math.pi), rel=1e-4)

    w = np.linspace(0.1, 10, 200001) * wn
    h = (wn ** 2 + 2j * zeta * wn * w) / (wn ** 2 - w ** 2 + 2j * zeta * wn * w)
    assert figures["peaking_db"] == pytest.approx(20 * math.log10(np.abs(h).max()), abs=0.01)


def test_second_order_step_response():
    # output phase / (N step) = 1 - exp(-zeta wn t) (cos wd t - zeta wn / wd sin wd t)
    wn = math.sqrt(1.5) * WZ
    sigma = 0.75 * WZ
    wd = math.sqrt(wn ** 2 - sigma ** 2)
    t = np.linspace(0.0, 20e-6, 2001)
    expected = N * (1 - np.exp(-sigma * t) * (np.cos(wd * t) - sigma / wd * np.sin(wd * t)))
    response = loop_model.phase_step(t, SECOND_ICP, SECOND_KVCO, N, **SECOND)
    assert np.allclose(response, expected, atol=1e-6 * N)
    doubled = loop_model.phase_step(t, SECOND_ICP, SECOND_KVCO, N, **SECOND, step=-2.0)
    assert np.allclose(doubled, -2 * response)


def test_zero_far_above_crossover_leaves_little_margin():
    # K = Icp Kvco / (N C1) and tau = R1 C1 give wc^4 = K^2 (1 + wc^2 tau^2) and PM = atan(wc tau)
    k = SECOND_ICP * SECOND_KVCO / (N * 100e-12)
    tau = 10.0 * 100e-12
    wc = math.sqrt(0.5 * (k ** 2 * tau ** 2 + math.sqrt(k ** 4 * tau ** 4 + 4 * k ** 2)))
    figures = loop_model.loop_figures(SECOND_ICP, SECOND_KVCO, N, r1=10.0, c1=100e-12,
                                      c2=0.0, r3=0.0, c3=0.0)
    assert figures["crossover_hz"] == pytest.approx(wc / (2 * math.pi), rel=1e-4)
    assert figures["pm_deg"] == pytest.approx(math.degrees(math.atan(wc * tau)), rel=1e-3)


# =============================================================================
# Published third-order loop
# =============================================================================
def matches_published(figures):
    crossover = abs(figures["crossover_hz"] / PUBLISHED_CROSSOVER_HZ - 1) <= CROSSOVER_TOLERANCE
    margin = abs(figures["pm_deg"] - PUBLISHED_PM_DEG) <= MARGIN_TOLERANCE_DEG
    return crossover and margin


def test_published_third_order_loop():
    figures = loop_model.loop_figures(PUBLISHED_ICP, PUBLISHED_KVCO, PUBLISHED_N, **PUBLISHED)
    assert figures["crossover_hz"] == pytest.approx(PUBLISHED_CROSSOVER_HZ, rel=CROSSOVER_TOLERANCE)
    assert figures["pm_deg"] == pytest.approx(PUBLISHED_PM_DEG, abs=MARGIN_TOLERANCE_DEG)
    assert matches_published(figures)


@pytest.mark.parametrize("icp, kvco, parts", [
    (PUBLISHED_ICP, PUBLISHED_KVCO, dict(PUBLISHED, c1=PUBLISHED["c2"], c2=PUBLISHED["c1"])),
    (PUBLISHED_ICP, PUBLISHED_KVCO, dict(PUBLISHED, c2=PUBLISHED["c3"], c3=PUBLISHED["c2"])),
    (PUBLISHED_ICP, PUBLISHED_KVCO, dict(PUBLISHED, r1=PUBLISHED["r3"], r3=PUBLISHED["r1"])),
    (2 * PUBLISHED_ICP, PUBLISHED_KVCO, PUBLISHED),
    (PUBLISHED_ICP, 2 * math.pi * PUBLISHED_KVCO, PUBLISHED),
    (PUBLISHED_ICP, PUBLISHED_KVCO, dict(PUBLISHED, r1=0.5 * PUBLISHED["r1"])),
], ids=["c1_c2_swapped", "c2_c3_swapped", "r1_r3_swapped", "icp_doubled", "kvco_in_rad", "r1_halved"])
def test_published_loop_catches_a_slip(icp, kvco, parts):
    figures = loop_model.loop_figures(icp, kvco, PUBLISHED_N, **parts)
    assert not matches_published(figures)


# =============================================================================
# Normalised to N
# =============================================================================
def slow_published_loop():
    # The published loop with every capacitor 2000/21 times larger and Kvco as
    # much smaller, so its crossover falls to 21 Hz and its shape is kept.
    scale = 2000.0 / 21.0
    parts = dict(PUBLISHED, c1=PUBLISHED["c1"] * scale, c2=PUBLISHED["c2"] * scale,
                 c3=PUBLISHED["c3"] * scale)
    return PUBLISHED_KVCO / scale, parts


def test_slow_loop_on_a_low_grid():
    kvco, parts = slow_published_loop()
    published = loop_model.loop_figures(PUBLISHED_ICP, PUBLISHED_KVCO, PUBLISHED_N, **PUBLISHED)
    slow = loop_model.loop_figures(PUBLISHED_ICP, kvco, PUBLISHED_N, **parts,
                                   f=np.logspace(-2, 4, 3001))
    assert slow["crossover_hz"] == pytest.approx(21.0, rel=1e-3)
    assert slow["bw_hz"] == pytest.approx(published["bw_hz"] * 21.0 / 2000.0, rel=1e-3)
    assert slow["peaking_db"] == pytest.approx(published["peaking_db"], abs=0.01)


def test_grid_that_starts_inside_the_loop_fails():
    # Against the grid's first point, as before, this loop read 30.0 Hz for
    # 37.8 Hz and 0.34 dB of peaking for 2.78 dB.
    kvco, parts = slow_published_loop()
    with pytest.raises(ValueError, match=r"bandwidth: \|H\| is .* at 10 Hz, \+32.4 % from N = 23200"):
        loop_model.loop_figures(PUBLISHED_ICP, kvco, PUBLISHED_N, **parts)

    f = loop_model.GRID_HZ
    h = loop_model.closed_loop(loop_model.open_loop(
        f, PUBLISHED_ICP, kvco, PUBLISHED_N, loop_model.filter_impedance(f, **parts)), PUBLISHED_N)
    with pytest.raises(ValueError, match="bandwidth: .* start the grid lower"):
        loop_model.bandwidth(f, h, PUBLISHED_N)
    with pytest.raises(ValueError, match="peaking: .* start the grid lower"):
        loop_model.peaking_db(f, h, PUBLISHED_N)


def test_low_frequency_gain_within_a_tenth_of_a_percent():
    f = np.logspace(3, 6, 31)
    flat = np.full(f.size, 32.0)
    flat[10:] = 16.0
    assert f[9] < loop_model.bandwidth(f, flat * 1.0009, 32) < f[10]
    with pytest.raises(ValueError, match="0.11 % from N"):
        loop_model.bandwidth(f, flat * 1.0011, 32)
    with pytest.raises(ValueError, match="-0.11 % from N"):
        loop_model.peaking_db(f, flat * 0.9989, 32)


# =============================================================================
# First-cut filter
# =============================================================================
def test_first_cut_at_150_mhz_per_volt():
    figures = loop_model.loop_figures(ICP, 150e6, N, **FILTER)
    assert figures["crossover_hz"] == pytest.approx(2.0e6, rel=0.05)
    assert figures["bw_hz"] == pytest.approx(3.2e6, rel=0.06)
    assert figures["pm_deg"] == pytest.approx(60.0, abs=3.0)
    assert 0 < figures["peaking_db"] < 3


def test_first_cut_over_the_gain_range():
    sweep = [loop_model.loop_figures(ICP, kvco, N, **FILTER) for kvco in (100e6, 150e6, 200e6, 250e6)]
    assert min(figures["pm_deg"] for figures in sweep) >= 56.0
    bandwidths = [figures["bw_hz"] for figures in sweep]
    assert bandwidths == sorted(bandwidths)
    assert bandwidths[0] == pytest.approx(2.1e6, rel=0.05)
    assert 4.8e6 < bandwidths[-1] < 5.5e6


def test_step_settles_to_n_times_the_step():
    t = np.linspace(0.0, 5e-6, 5001)
    response = loop_model.phase_step(t, ICP, 150e6, N, **FILTER, step=0.1)
    assert response[0] == pytest.approx(0.0, abs=1e-9)
    assert response[-1] == pytest.approx(0.1 * N, rel=1e-3)


def test_transfer_matches_the_frequency_response():
    f = np.logspace(4, 9, 51)
    numerator, denominator = loop_model.transfer(ICP, 150e6, N, **FILTER)
    s = 2j * np.pi * f
    rational = np.polyval(numerator, s) / np.polyval(denominator, s)
    z = loop_model.filter_impedance(f, **FILTER)
    h = loop_model.closed_loop(loop_model.open_loop(f, ICP, 150e6, N, z), N)
    assert np.allclose(rational, h, rtol=1e-9)


# =============================================================================
# Garbled input
# =============================================================================
@pytest.mark.parametrize("name, value, message", [
    ("r1", 0.0, "r1: must be positive"),
    ("c1", -20e-12, "c1: must be positive"),
    ("c2", -1e-12, "c2: must be zero or positive"),
    ("r3", float("nan"), "r3: not finite"),
    ("c3", "0.8p", "c3: not a number"),
])
def test_filter_rejects_bad_parts(name, value, message):
    with pytest.raises(ValueError, match=message):
        loop_model.filter_impedance([1e6, 2e6], **{**FILTER, name: value})
    with pytest.raises(ValueError, match=message):
        loop_model.loop_figures(ICP, 150e6, N, **{**FILTER, name: value})


@pytest.mark.parametrize("icp, kvco, n, message", [
    (0.0, 150e6, N, "icp"),
    (ICP, -150e6, N, "kvco"),
    (ICP, 150e6, 0, "n"),
])
def test_open_loop_rejects_bad_gains(icp, kvco, n, message):
    f = np.array([1e6, 2e6])
    with pytest.raises(ValueError, match=message):
        loop_model.open_loop(f, icp, kvco, n, [1e3, 1e3])


@pytest.mark.parametrize("f, values, message", [
    ([1e6, 2e6, 3e6], [1.0, 1.0], "2 points against 3"),
    ([1e6, 3e6, 2e6], [1.0, 1.0, 1.0], "strictly increasing"),
    ([0.0, 1e6, 2e6], [1.0, 1.0, 1.0], "positive"),
    ([1e6], [1.0], "at least 2"),
    ([1e6, 2e6], [1.0, float("inf")], "infinite"),
])
def test_responses_reject_garbled_arrays(f, values, message):
    with pytest.raises(ValueError, match=message):
        loop_model.crossover(f, values)
    with pytest.raises(ValueError, match=message):
        loop_model.bandwidth(f, values, N)
    with pytest.raises(ValueError, match=message):
        loop_model.peaking_db(f, values, N)


def test_crossover_must_exist_on_the_grid():
    f = np.logspace(3, 5, 21)
    with pytest.raises(ValueError, match="crossover"):
        loop_model.crossover(f, np.full(f.size, 0.5))
    with pytest.raises(ValueError, match="crossover"):
        loop_model.phase_margin(f, np.full(f.size, 2.0))
    with pytest.raises(ValueError, match="bandwidth"):
        loop_model.bandwidth(f, np.full(f.size, 32.0), N)
