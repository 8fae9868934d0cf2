# =============================================================================
# test_jitter.py  Known-answer tests of the phase noise and jitter equations
# =============================================================================
import math

import numpy as np
import pytest

from model import jitter, loop_model

F0 = 5e9
FILTER = dict(r1=14e3, c1=20e-12, c2=0.3e-12, r3=3e3, c3=0.8e-12)
ICP, KVCO, N = 200e-6, 150e6, 32


# =============================================================================
# Integration
# =============================================================================
def test_flat_profile_integrates_to_its_closed_form():
    f = np.logspace(3, 8, 51)
    ssb = np.full_like(f, 1e-13)
    expected = math.sqrt(2 * 1e-13 * (20e6 - 10e3)) / (2 * math.pi * F0)
    assert jitter.rms_jitter(f, ssb, F0, 10e3, 20e6) == pytest.approx(expected, rel=1e-9)


def test_inverse_square_profile_integrates_to_its_closed_form():
    f = np.logspace(3, 8, 11)
    ssb = 1e-3 / f ** 2
    expected = math.sqrt(2 * 1e-3 * (1 / 10e3 - 1 / 20e6)) / (2 * math.pi * F0)
    assert jitter.rms_jitter(f, ssb, F0, 10e3, 20e6) == pytest.approx(expected, rel=1e-9)


def test_inverse_first_power_is_a_logarithm():
    f = np.logspace(3, 8, 6)
    assert jitter.integrate_power_law(f, 2.0 / f, 1e4, 1e6) == pytest.approx(2 * math.log(100), rel=1e-9)


def test_integral_rejects_a_band_outside_the_grid():
    f = np.logspace(4, 7, 11)
    with pytest.raises(ValueError, match="outside the grid"):
        jitter.integrate_power_law(f, np.ones_like(f), 1e3, 1e6)


def test_integral_rejects_garbled_spectra():
    f = np.logspace(4, 8, 11)
    with pytest.raises(ValueError, match="NaN"):
        jitter.integrate_power_law(f, np.full_like(f, np.nan), 1e4, 1e7)
    with pytest.raises(ValueError, match="points against"):
        jitter.integrate_power_law(f, np.ones(5), 1e4, 1e7)
    with pytest.raises(ValueError, match="strictly increasing"):
        jitter.integrate_power_law(f[::-1], np.ones_like(f), 1e4, 1e7)
    with pytest.raises(ValueError, match="negative"):
        jitter.integrate_power_law(f, -np.ones_like(f), 1e4, 1e7)


# =============================================================================
# Impulse sensitivity and oscillator noise
# =============================================================================
def test_sinusoidal_isf_matches_the_closed_form():
    phases = 2 * np.pi * np.arange(64) / 64
    gamma = 0.8 * np.sin(phases)
    q_max, white = 0.5e-12, 4e-23
    f = np.logspace(4, 8, 9)
    psd = jitter.oscillator_psd(f, gamma / q_max, np.full(64, white))
    gamma_rms, gamma_dc = jitter.gamma_figures(gamma)
    assert gamma_rms == pytest.approx(0.8 / math.sqrt(2), rel=1e-9)
    assert gamma_dc == pytest.approx(0.0, abs=1e-12)
    assert psd / 2 == pytest.approx(jitter.hajimiri_ssb(f, gamma_rms, q_max, white), rel=1e-9)


def test_flicker_needs_a_dc_isf():
    phases = 2 * np.pi * np.arange(32) / 32
    f = np.logspace(4, 8, 9)
    flicker = np.tile(1e-15 / f, (1, 32, 1))
    odd = jitter.oscillator_psd(f, np.sin(phases) / 1e-12, np.zeros(32), flicker)
    assert np.all(odd * (2 * np.pi * f) ** 2 < 1e-12 * (1e-15 / f) * 1e24)

    offset = 0.1 + np.sin(phases)
    psd = jitter.oscillator_psd(f, offset / 1e-12, np.zeros(32), flicker)
    expected = (0.1 / 1e-12) ** 2 * (1e-15 / f) / (2 * np.pi * f) ** 2
    assert psd == pytest.approx(expected, rel=1e-9)

    # a sign that follows the ISF turns the odd ISF into a full-wave one
    signs = np.sign(np.sin(phases))[None, :]
    signs[signs == 0] = 1
    rectified = jitter.oscillator_psd(f, np.sin(phases) / 1e-12, np.zeros(32), flicker, signs)
    mean = np.mean(np.abs(np.sin(phases)))
    assert rectified == pytest.approx((mean / 1e-12) ** 2 * (1e-15 / f) / (2 * np.pi * f) ** 2, rel=1e-9)


def test_oscillator_psd_rejects_mismatched_phases():
    f = np.logspace(4, 8, 9)
    with pytest.raises(ValueError, match="phases against"):
        jitter.oscillator_psd(f, np.ones(16), np.ones(8))
    with pytest.raises(ValueError, match="shape"):
        jitter.oscillator_psd(f, np.ones(16), np.ones(16), np.ones((1, 8, 9)))


def test_phase_shifts_recover_planted_steps():
    period = 200e-12
    kicks = 1e-9 + np.arange(8) * 7 * period + np.arange(8) * period / 8 + 13e-12
    steps = np.array([0.01, -0.02, 0.03, 0.0, 0.015, -0.005, 0.02, 0.01])
    delays = np.concatenate(([0.0], np.cumsum(-steps * period / (2 * np.pi))))
    rises = 0.2e-9 + np.arange(70) * period
    interval = np.searchsorted(kicks, rises)
    rises = rises + delays[interval]
    falls = 0.2e-9 + (np.arange(70) + 0.5) * period + 3e-12
    falls = falls + delays[np.searchsorted(kicks, falls)]
    phases, shifts, fitted = jitter.phase_shifts(rises, falls, kicks, 1.01 * period)
    assert fitted == pytest.approx(period, rel=1e-9)
    assert shifts == pytest.approx(steps, abs=1e-9)
    expected = 2 * np.pi * np.mod((kicks - 0.2e-9 - delays[:-1]) / period, 1)
    assert phases == pytest.approx(expected, abs=1e-6)


def test_phase_shifts_reject_an_empty_interval():
    period = 200e-12
    rises = np.arange(20) * period
    with pytest.raises(ValueError, match="two crossings"):
        jitter.phase_shifts(rises, rises + period / 2, [1e-9, 1.1e-9], period)


def test_periodic_fit_reproduces_a_harmonic():
    x = np.linspace(0, 2 * np.pi, 20, endpoint=False)
    at = np.linspace(0, 2 * np.pi, 7)
    values = 0.3 + np.cos(2 * x + 0.4)
    assert jitter.periodic_fit(x, values, 3, at) == pytest.approx(0.3 + np.cos(2 * at + 0.4), abs=1e-9)
    with pytest.raises(ValueError, match="need"):
        jitter.periodic_fit(x[:5], values[:5], 3, at)


def test_tank_charge():
    # 0.5066 pF resonates with 2 nH at 5 GHz
    assert jitter.tank_charge(5e9, 2e-9, 1.0) == pytest.approx(0.50660592e-12, rel=1e-6)


# =============================================================================
# Edges and loop shaping
# =============================================================================
def test_edge_jitter_is_kt_over_c_on_the_slew():
    # 10 fF at 1e10 V/s: a 1 fC kick moves the edge by 10 ps
    kelvin = 300.0
    expected = math.sqrt(jitter.BOLTZMANN * kelvin / 10e-15) / 1e10
    got = jitter.edge_jitter(10e-12, 1e-15, 1e10, kelvin - jitter.KELVIN)
    assert got == pytest.approx(expected, rel=1e-9)
    assert jitter.edge_jitter(10e-12, 1e-15, 1e10, kelvin - jitter.KELVIN, sides=2) == \
        pytest.approx(math.sqrt(2) * expected, rel=1e-9)
    with pytest.raises(ValueError, match="positive"):
        jitter.edge_jitter(-1e-12, 1e-15, 1e10, 27)


def test_edge_psd_integrates_back_to_the_edge_variance():
    f = np.logspace(0, 8, 11)
    psd = jitter.edge_psd(f, 1e-12, 156.25e6)
    variance = jitter.integrate_power_law(f, psd, 1.0, 156.25e6 / 2)
    assert variance == pytest.approx((2 * math.pi * 156.25e6 * 1e-12) ** 2, rel=1e-6)


def test_loop_passes_reference_low_and_oscillator_high():
    f = np.logspace(3, 9, 601)
    z = loop_model.filter_impedance(f, **FILTER)
    through, high_pass = jitter.transfers(f, ICP, KVCO, N, z)
    assert through[0] == pytest.approx(N ** 2, rel=1e-3)
    assert through[-1] < 1e-3 * N ** 2
    assert high_pass[0] < 1e-4
    assert high_pass[-1] == pytest.approx(1.0, rel=1e-3)


def test_pump_and_filter_shaping():
    f = np.logspace(3, 9, 61)
    z = loop_model.filter_impedance(f, **FILTER)
    shaped = jitter.output_psd(f, ICP, KVCO, N, z, pump=np.full_like(f, 1e-24),
                               vctrl=np.full_like(f, 1e-16))
    # far inside the loop a pump current noise reads as a phase error N 2 pi / Icp
    assert shaped["pump"][0] == pytest.approx(1e-24 * (2 * math.pi * N / ICP) ** 2, rel=1e-2)
    # far outside it a vctrl noise is the oscillator's FM, (Kvco / f)^2
    assert shaped["vctrl"][-1] == pytest.approx(1e-16 * (KVCO / f[-1]) ** 2, rel=1e-2)
    with pytest.raises(ValueError, match="points against"):
        jitter.output_psd(f, ICP, KVCO, N, z, pump=np.ones(3))


def test_shares_in_both_orders():
    assert jitter.shares(dict(a=3.0, b=4.0)) == pytest.approx(dict(a=36.0, b=64.0))
    assert jitter.shares(dict(b=4.0, a=3.0)) == pytest.approx(dict(a=36.0, b=64.0))
    with pytest.raises(ValueError, match="nothing"):
        jitter.shares({})


def test_pushing_is_frequency_modulation_by_the_current():
    gain = jitter.pushing_gain(5.01e9, 5.00e9, 2.8e-3, 2.9e-3)
    assert gain == pytest.approx(-1e11, rel=1e-9)
    f = np.logspace(4, 7, 4)
    psd = jitter.pushing_psd(f, gain, np.full(4, 1e-20))
    # 1e-20 A^2/Hz at 1e11 Hz/A is 100 Hz^2/Hz of frequency noise, so 100 / f^2 of phase
    assert psd == pytest.approx(1e22 * 1e-20 / f ** 2, rel=1e-9)
    with pytest.raises(ValueError, match="same current"):
        jitter.pushing_gain(5.01e9, 5.00e9, 2.8e-3, 2.8e-3)
    with pytest.raises(ValueError, match="points against"):
        jitter.pushing_psd(f, gain, np.ones(3))


def test_gated_noise_keeps_duty_of_white_and_duty_squared_of_flicker():
    psd = jitter.gated_psd([4e-22, 0.0], [0.0, 1e-19], 0.05)
    assert psd == pytest.approx([0.05 * 4e-22, 0.0025 * 1e-19], rel=1e-12)
    with pytest.raises(ValueError, match="more than 1"):
        jitter.gated_psd([1.0], [1.0], 1.5)
    with pytest.raises(ValueError, match="differ in length"):
        jitter.gated_psd([1.0, 2.0], [1.0], 0.1)
