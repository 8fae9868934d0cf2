# =============================================================================
# test_steady_figures.py  Known answers of the steady start and drift figures
# =============================================================================
import math

import numpy as np
import pytest

import loop
import steady

F0 = 5.0e9
GAIN = 130e6
STEP = 2e-12


def tank(t, freq):
    """Sine whose frequency follows freq(t), phase continuous."""
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (freq[1:] + freq[:-1]) * np.diff(t))])
    return 0.6 * np.sin(2 * math.pi * phase + 0.1)


def windows(freq_of_t, vctrl_of_t, stop=75e-9):
    t = np.arange(0, stop, STEP)
    return steady.windowed_frequency(t, tank(t, freq_of_t(t)), vctrl_of_t(t), steady.DRIFT_WINDOW)


def reference():
    return windows(lambda t: np.full(t.size, F0), lambda t: np.full(t.size, 0.7), 12e-9)


# =============================================================================
# Cycle averages
# =============================================================================
def test_cycle_average_of_ripple_is_its_mean():
    t = np.arange(0, 10e-9, STEP)
    vdiff = tank(t, np.full(t.size, F0))
    node = 0.77 + 0.05 * np.sin(2 * math.pi * 2 * F0 * t)
    found = steady.cycle_averages(t, vdiff, dict(vga=node), 2e-9, 8e-9)
    assert found["vga"] == pytest.approx(0.77, abs=1e-4)


def test_cycle_average_without_cycles_fails():
    t = np.arange(0, 10e-9, STEP)
    with pytest.raises(ValueError, match="tank cycles"):
        steady.cycle_averages(t, np.zeros(t.size), dict(vga=np.ones(t.size)), 2e-9, 8e-9)


# =============================================================================
# Windowed frequency
# =============================================================================
def test_windows_read_a_steady_tank():
    freqs, volts = windows(lambda t: np.full(t.size, F0), lambda t: np.full(t.size, 0.7))
    assert freqs.size >= 30
    assert np.all(np.abs(freqs / F0 - 1) < 5e-6)
    assert np.all(np.abs(volts - 0.7) < 1e-9)


def test_windows_of_a_dead_tank_fail():
    t = np.arange(0, 20e-9, STEP)
    with pytest.raises(ValueError, match="tank cycles"):
        steady.windowed_frequency(t, np.zeros(t.size), np.full(t.size, 0.7), steady.DRIFT_WINDOW)


# =============================================================================
# Held drift
# =============================================================================
def test_settled_start_reads_near_zero():
    test = windows(lambda t: np.full(t.size, F0), lambda t: np.full(t.size, 0.7))
    assert steady.held_drift(test, reference(), GAIN) < 5


def test_drift_reads_its_size():
    # 3 ppm/ns over 75 ns, as the loop deck drifted from the operating point
    test = windows(lambda t: F0 * (1 + 3e-6 * t / 1e-9), lambda t: np.full(t.size, 0.7))
    assert steady.held_drift(test, reference(), GAIN) == pytest.approx(220, rel=0.05)


def test_vctrl_move_is_taken_out_by_the_gain():
    # 2 mV of vctrl alone reads about 52 ppm at 130 MHz/V unless corrected
    test = windows(lambda t: np.full(t.size, F0 + GAIN * 2e-3), lambda t: np.full(t.size, 0.702))
    assert steady.held_drift(test, reference(), GAIN) < 5


def test_wrong_tail_gate_start_fails_without_any_drift():
    # A tail gate started 20 mV off on a 16 us filter holds the tail current,
    # and so the frequency, off by about 400 ppm for the whole run (pushing of
    # about -100 MHz/mA through a 5 mS tail at 0.2 mA off); no drift is seen
    offset = 400e-6
    test = windows(lambda t: np.full(t.size, F0 * (1 - offset)), lambda t: np.full(t.size, 0.7))
    freqs = test[0]
    assert np.ptp(freqs) / F0 * 1e6 < 5
    assert steady.held_drift(test, reference(), GAIN) > 50


@pytest.mark.parametrize("gain", [0.0, -1.0, float("nan")])
def test_bad_gain_fails(gain):
    test = windows(lambda t: np.full(t.size, F0), lambda t: np.full(t.size, 0.7))
    with pytest.raises(ValueError, match="gain"):
        steady.held_drift(test, reference(), gain)


def test_garbled_windows_fail():
    good = reference()
    with pytest.raises(ValueError, match="pair up"):
        steady.held_drift((np.array([F0]), np.array([0.7])), good, GAIN)
    with pytest.raises(ValueError, match="pair up"):
        steady.held_drift((np.array([F0, F0]), np.array([0.7])), good, GAIN)
    with pytest.raises(ValueError, match="non-finite"):
        steady.held_drift((np.array([F0, np.nan]), np.array([0.7, 0.7])), good, GAIN)


# =============================================================================
# Bypassed netlist
# =============================================================================
def core_text(missing=()):
    lines = [".subckt vco_core outp outn vctrl b3 b2 b1 b0 ibias en vdd vss"]
    nodes = dict(xrf=("pg", "ibias"), xrgpa=("vga", "gpa"), xrgna=("gna", "vga"),
                 xrgpb=("vgb", "gpb"), xrgnb=("gnb", "vgb"))
    for bit in range(4):
        nodes[f"xrp{bit}"] = (f"nb{bit}", f"xp{bit}")
        nodes[f"xrn{bit}"] = (f"xn{bit}", f"nb{bit}")
    for name, (a, b) in nodes.items():
        if name not in missing:
            lines.append(f"{name} {a} {b} vss sky130_fd_pr__res_high_po_0p35 l=20")
    return "\n".join(lines + [".ends vco_core", ""])


def test_bypass_finds_renamed_resistors_by_their_nets(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(core_text().replace("xrgna gna vga", "X78 gna vga").replace("xrf pg ibias", "X3 ibias pg"))
    body = steady.bypassed_netlist(netlist, tmp_path, 40e-9).read_text()
    assert "bbypass_x78 gna vga" in body and "bbypass_x3 ibias pg" in body


def test_bypass_sits_across_each_filter_resistor(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(core_text())
    text = steady.bypassed_netlist(netlist, tmp_path, 40e-9).read_text()
    body = text[:text.index(".ends")]
    assert "bbypass_xrf pg ibias i = v(sense_xrf)" in body
    assert "bsense_xrgna sense_xrgna 0 i = -v(gna,vga)" in body
    assert body.count("bbypass_") == len(steady.BYPASSED)


def test_bypass_of_a_missing_resistor_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(core_text(missing=("xrgpb",)))
    with pytest.raises(Exception, match="between gpb and vgb"):
        steady.bypassed_netlist(netlist, tmp_path, 40e-9)


def test_start_values_name_every_slow_node():
    values = {node: 0.5 + k / 100 for k, node in enumerate(steady.SLOW_NODES)}
    text = steady.initial_conditions(values, "xtop.xvco.xcore.")
    assert text.split()[0] == "v(xtop.xvco.xcore.pg)=0.50000"
    assert len(text.split()) == len(steady.SLOW_NODES)
    with pytest.raises(KeyError):
        steady.initial_conditions({"pg": 0.9}, "")


# =============================================================================
# Runs apart in frequency and vctrl
# =============================================================================
def fb_wave(t, period, vdd=1.8):
    return 0.5 * vdd * (1 - np.cos(2 * math.pi * t / period))


def test_cycle_means_read_period_and_vctrl():
    period = loop.N / 5.001e9
    t = np.arange(0, 12 * period, 1e-12)
    freqs, volts = loop.cycle_means(t, fb_wave(t, period), np.full(t.size, 0.69), 0.9, 1e-9)
    assert np.all(np.abs(freqs / 5.001e9 - 1) < 1e-6)
    assert np.all(np.abs(volts - 0.69) < 1e-9)


def test_cycle_means_garbled_fail():
    t = np.arange(0, 100e-9, 1e-12)
    with pytest.raises(ValueError, match="fb edges"):
        loop.cycle_means(t, np.zeros(t.size), np.zeros(t.size), 0.9, 0.0)
    with pytest.raises(ValueError, match="same four"):
        loop.cycle_means(t, np.zeros(t.size), np.zeros(3), 0.9, 0.0)
    with pytest.raises(ValueError, match="non-finite"):
        loop.cycle_means(t, np.full(t.size, np.nan), np.zeros(t.size), 0.9, 0.0)


def test_runs_apart_means_known_answer():
    closed = (np.full(10, loop.F_TARGET), np.full(10, 0.700))
    settle = (np.full(12, loop.F_TARGET * (1 + 611e-6)), np.full(12, 0.7227))
    ppm, mv = loop.runs_apart_means(closed, settle)
    assert ppm == pytest.approx(611, rel=1e-6)
    assert mv == pytest.approx(22.7, rel=1e-6)


def test_runs_apart_means_needs_common_cycles():
    short = (np.full(2, loop.F_TARGET), np.full(2, 0.7))
    with pytest.raises(ValueError, match="common cycles"):
        loop.runs_apart_means(short, short)
    bad = (np.array([loop.F_TARGET, np.nan, loop.F_TARGET]), np.full(3, 0.7))
    with pytest.raises(ValueError, match="non-finite"):
        loop.runs_apart_means(bad, bad)


# =============================================================================
# Extrapolated settling
# =============================================================================
def test_settle_limit_of_an_exponential():
    samples = [0.777 - 0.005 * math.exp(-t / 35e-9) for t in (40e-9, 70e-9, 100e-9)]
    assert steady.settle_limit(*samples) == pytest.approx(0.777, abs=1e-7)


@pytest.mark.parametrize("samples", [(0.77, 0.77, 0.77), (0.77, 0.78, 0.77), (0.77, 0.771, 0.773)])
def test_settle_limit_keeps_the_last_where_nothing_settles(samples):
    assert steady.settle_limit(*samples) == samples[-1]


def test_settle_limit_garbled_fails():
    with pytest.raises(ValueError, match="non-finite"):
        steady.settle_limit(0.77, float("nan"), 0.78)


# =============================================================================
# vco bench start values
# =============================================================================
def test_held_runs_start_at_the_given_values(tmp_path):
    import vco
    slow = dict(pg=0.9638, vga=0.7761)
    body = vco._points_body([(8, 0.85, 1.71), (9, 0.95, 1.71)], tmp_path, "sweep", ["tankp"], 2.2e-9, slow)
    start = next(line for line in body.splitlines() if line.startswith(".ic"))
    assert "v(xvco.xcore.pg)=0.96380" in start
    assert "v(xvco.xcore.vga)=0.77610" in start
    assert vco.slow_conditions(None) == ""


def test_settle_limit_of_a_slow_settling_is_bounded():
    samples = [0.80 - 0.03 * math.exp(-t / 400e-9) for t in (15e-9, 37e-9, 60e-9)]
    last = samples[2] - samples[1]
    assert steady.settle_limit(*samples) == pytest.approx(samples[2] + 3 * last, rel=1e-9)
