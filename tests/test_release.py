# =============================================================================
# test_release.py  Known-answer tests of the release response and agreement
# =============================================================================
import math

import numpy as np
import pytest

from model import loop_model, release

FILTER = dict(r1=14e3, c1=20e-12, c2=0.3e-12, r3=3e3, c3=0.8e-12)
ICP, KVCO, N = 200e-6, 150e6, 32
T_REF = 6.4e-9

# second-order loop of test_loop_model: wn^2 = 1.5 wz^2, sigma = 0.75 wz
SECOND = dict(r1=10e3, c1=100e-12, c2=0.0, r3=0.0, c3=0.0)
SECOND_ICP, SECOND_KVCO = 100e-6, 48e6
WZ = 1 / (SECOND["r1"] * SECOND["c1"])
WN = math.sqrt(1.5) * WZ
SIGMA = 0.75 * WZ
WD = math.sqrt(WN ** 2 - SIGMA ** 2)


# =============================================================================
# Filter fit
# =============================================================================
def test_fit_recovers_the_filter():
    # only four combinations of the five parts reach vctrl, so the zero, the
    # total capacitance and the impedance itself are checked
    f = np.logspace(4, 8, 161)
    z = loop_model.filter_impedance(f, **FILTER)
    parts, worst = release.fit_filter(f, z)
    assert worst < 1e-6
    assert np.allclose(loop_model.filter_impedance(f, **parts), z, rtol=1e-5)
    assert parts["r1"] * parts["c1"] == pytest.approx(FILTER["r1"] * FILTER["c1"], rel=1e-4)
    total = parts["c1"] + parts["c2"] + parts["c3"]
    assert total == pytest.approx(FILTER["c1"] + FILTER["c2"] + FILTER["c3"], rel=1e-4)


def test_fit_follows_a_larger_c1():
    f = np.logspace(4, 8, 161)
    z = loop_model.filter_impedance(f, **{**FILTER, "c1": 40e-12})
    assert release.fit_filter(f, z)[0]["c1"] == pytest.approx(40e-12, rel=0.02)


@pytest.mark.parametrize("z, message", [
    (np.full(5, 100.0 + 0j), "not capacitive"),
    (np.array([1 - 1e6j, 0, 1, 1, 1]), "zero impedance"),
    (np.array([1 - 1e6j, np.nan, 1, 1, 1]), "NaN or infinite"),
])
def test_fit_rejects_an_unusable_impedance(z, message):
    with pytest.raises(ValueError, match=message):
        release.fit_filter(np.logspace(4, 8, 5), z)


# =============================================================================
# Release response
# =============================================================================
def test_phase_step_decays_as_the_second_order_loop():
    # e / e0 = exp(-sigma t) (cos wd t - sigma / wd sin wd t)
    errors = release.release_errors(40, T_REF, 300e-12, 0.0, SECOND_ICP, SECOND_KVCO, N, **SECOND)
    t = T_REF * np.arange(40)
    expected = 300e-12 * np.exp(-SIGMA * t) * (np.cos(WD * t) - SIGMA / WD * np.sin(WD * t))
    assert errors[0] == pytest.approx(300e-12, rel=1e-9)
    assert np.allclose(errors, expected, atol=0.5e-12)


def test_held_frequency_offset_is_pulled_in():
    # a ramp r t into s^2 / (s^2 + 2 sigma s + wn^2) gives r / wd exp(-sigma t) sin wd t
    drift = 1e-3
    errors = release.release_errors(40, T_REF, 0.0, drift, SECOND_ICP, SECOND_KVCO, N, **SECOND)
    t = T_REF * np.arange(40)
    expected = drift / WD * np.exp(-SIGMA * t) * np.sin(WD * t)
    assert np.allclose(errors, expected, atol=0.05e-12)
    assert errors[5] > 0


def test_the_response_is_linear_in_step_and_drift():
    both = release.release_errors(20, T_REF, -200e-12, 2e-4, ICP, KVCO, N, **FILTER)
    step = release.release_errors(20, T_REF, -200e-12, 0.0, ICP, KVCO, N, **FILTER)
    drift = release.release_errors(20, T_REF, 0.0, 2e-4, ICP, KVCO, N, **FILTER)
    assert np.allclose(both, step + drift, atol=1e-16)
    assert step[-1] > -200e-12 and step[-1] < 0


@pytest.mark.parametrize("cycles, t_ref, step, message", [
    (2, T_REF, 1e-10, "cycles"),
    (10.0, T_REF, 1e-10, "cycles"),
    (10, 0.0, 1e-10, "t_ref"),
    (10, T_REF, float("nan"), "step"),
])
def test_release_rejects_bad_input(cycles, t_ref, step, message):
    with pytest.raises(ValueError, match=message):
        release.release_errors(cycles, t_ref, step, 0.0, ICP, KVCO, N, **FILTER)


# =============================================================================
# Agreement figure
# =============================================================================
MEASURED = 400e-12 * 0.8 ** np.arange(10)


def test_identical_sequences_agree():
    assert release.agreement_pct(MEASURED, MEASURED) == 0.0


def test_scaled_sequence_is_ten_percent():
    assert release.agreement_pct(1.1 * MEASURED, MEASURED) == pytest.approx(10.0, rel=1e-9)
    assert release.agreement_pct(MEASURED, 1.1 * MEASURED) == pytest.approx(100 / 11, rel=1e-9)


def test_swapped_sign_is_caught():
    assert release.agreement_pct(-MEASURED, MEASURED) == pytest.approx(200.0, rel=1e-9)


def test_only_the_common_cycles_count():
    model = np.concatenate([MEASURED[:5], np.full(5, 1.0)])
    assert release.agreement_pct(model, MEASURED[:5]) == 0.0


def test_late_difference_counts_against_the_first_error():
    model = MEASURED.copy()
    model[7] += 20e-12
    assert release.agreement_pct(model, MEASURED) == pytest.approx(5.0, rel=1e-9)


@pytest.mark.parametrize("model, measured, message", [
    (MEASURED[:2], MEASURED, "model: 2 cycles"),
    (MEASURED, MEASURED[:2], "measured: 2 cycles"),
    (np.where(np.arange(10) == 4, np.nan, MEASURED), MEASURED, "NaN"),
    ("garbled", MEASURED, "not a sequence"),
    (MEASURED, np.zeros(10), "too small"),
])
def test_agreement_rejects_bad_sequences(model, measured, message):
    with pytest.raises(ValueError, match=message):
        release.agreement_pct(model, measured)
