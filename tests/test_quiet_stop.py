# =============================================================================
# test_quiet_stop.py  Natural period and early stop of the settling run
# =============================================================================
import re

import numpy as np
import pytest

import loop
import spice

GRID = np.logspace(4, 9, 201)


def second_order(f_natural, f_zero=None):
    """Open loop K / f**2, with a zero where given."""
    g = -(f_natural / GRID) ** 2 + 0j
    return g * (1 + 1j * GRID / f_zero) if f_zero else g


def steady_phase(t, ppm=0.0):
    return loop.F_TARGET * (1 + 1e-6 * ppm) * t


# =============================================================================
# Natural frequency and quiet span
# =============================================================================
@pytest.mark.parametrize("f_natural", [0.3e6, 1e6, 2.5e6])
def test_natural_frequency_of_a_second_order_loop(f_natural):
    assert loop.natural_frequency(GRID, second_order(f_natural)) == pytest.approx(f_natural, rel=1e-9)


def test_zero_far_above_the_grid_start_leaves_the_natural_frequency():
    f = loop.natural_frequency(GRID, second_order(1e6, f_zero=0.5e6))
    assert f == pytest.approx(1e6, rel=1e-3)


@pytest.mark.parametrize("f, g, match", [
    (GRID, np.full(GRID.size, np.nan), "not finite"),
    (GRID[::-1], second_order(1e6), "not finite and rising"),
    (GRID[:-1], second_order(1e6), "matching grids"),
    (GRID, 0.5 * np.ones(GRID.size), "no natural frequency"),
    (GRID, ["gain"] * GRID.size, "not a sequence of numbers"),
])
def test_garbled_open_loop_fails(f, g, match):
    with pytest.raises(spice.SimulationError, match=match):
        loop.natural_frequency(f, g)


@pytest.mark.parametrize("f_natural, cycles", [
    (1e6, 157),                    # natural period is the longer
    (loop.FREF / 100, 100),
    (10e6, 30),                    # steady cycles and a window are the longer
    (loop.FREF / 30, 30),
])
def test_quiet_span_is_the_longer_of_the_two(f_natural, cycles):
    assert loop.quiet_cycles(f_natural) == cycles


@pytest.mark.parametrize("f_natural", [0.0, -1e6, float("nan"), float("inf")])
def test_garbled_natural_frequency_fails(f_natural):
    with pytest.raises(spice.SimulationError):
        loop.quiet_cycles(f_natural)


def test_first_check_waits_for_the_quiet_span():
    edges = 1e-9 + loop.T_REF * np.arange(1000)
    t_short = loop.first_check(edges, 0.0, 30)
    t_long = loop.first_check(edges, 0.0, 157)
    assert t_short == pytest.approx(edges[edges > loop.QUIET_FROM][0] + loop.QUIET_PHASE * loop.T_REF)
    assert t_long == pytest.approx(edges[edges > 157 * loop.T_REF][0] + loop.QUIET_PHASE * loop.T_REF)
    with pytest.raises(spice.SimulationError, match="no reference edge"):
        loop.first_check(edges[:10], 0.0, 157)


# =============================================================================
# Replayed stop
# =============================================================================
def test_steady_loop_stops_at_the_first_check():
    t = np.linspace(0, 4e-6, 4001)
    assert loop.quiet_stop_time(t, steady_phase(t, 5), 1.5e-6, 4e-6, 157) == 1.5e-6


def test_loop_off_by_more_than_the_window_runs_to_the_end():
    t = np.linspace(0, 4e-6, 4001)
    stop = loop.quiet_stop_time(t, steady_phase(t, loop.QUIET_PPM + 1), 1.5e-6, 4e-6, 157)
    assert stop == 4e-6


@pytest.mark.parametrize("quiet", [30, 157])
def test_stop_comes_a_quiet_span_after_the_last_excursion(quiet):
    t = np.linspace(0, 4e-6, 40001)
    excursion = 2e-6
    phase = steady_phase(t) + np.where(t < excursion, 100e-6 * loop.F_TARGET * t,
                                       100e-6 * loop.F_TARGET * excursion)
    t_first = 1.3e-6 + loop.QUIET_PHASE * loop.T_REF
    stop = loop.quiet_stop_time(t, phase, t_first, 4e-6, quiet)
    checks = t_first + loop.QUIET_EVERY * loop.T_REF * np.arange(1000)
    assert stop == pytest.approx(checks[checks >= excursion + quiet * loop.T_REF][0])


@pytest.mark.parametrize("t, phase", [
    (np.array([0.0, 2e-6, 1e-6]), np.zeros(3)),
    (np.linspace(0, 4e-6, 11), np.full(11, np.nan)),
    (np.linspace(0, 4e-6, 11), np.zeros(10)),
])
def test_garbled_replay_fails(t, phase):
    with pytest.raises(spice.SimulationError):
        loop.quiet_stop_time(t, phase, 1.5e-6, 4e-6, 30)


def test_check_before_the_phase_starts_fails():
    t = np.linspace(1e-6, 4e-6, 3001)
    with pytest.raises(spice.SimulationError, match="outside the replayed phase"):
        loop.quiet_stop_time(t, steady_phase(t), 1.1e-6, 4e-6, 157)


# =============================================================================
# Stop commands
# =============================================================================
def test_first_halt_follows_the_saves():
    commands = loop.quiet_stop(1e-6, 4e-6, 157)
    saves = len(loop.save_list(loop.SETTLE_PROBES).split()) - 1
    assert re.search(r"(?m)^let halt = (\d+)$", commands).group(1) == str(saves + 1)
    assert re.search(r"(?m)^tran 10p 4e-06 0 ", commands)
    assert commands.count("resume") == 1


@pytest.mark.parametrize("quiet", [30, 157])
def test_quiet_windows_cover_the_quiet_span(quiet):
    commands = loop.quiet_stop(1e-6, 4e-6, quiet)
    windows = int(re.search(r"while window < (\d+)", commands).group(1))
    assert windows - 1 + loop.FREQUENCY_CYCLES == quiet
    assert loop.QUIET_PPM < loop.PPM_LIMIT
