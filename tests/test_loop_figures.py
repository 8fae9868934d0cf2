# =============================================================================
# test_loop_figures.py  Known-answer checks of the loop bench's lock decision
# =============================================================================
import math
import re

import numpy as np
import pytest

import loop
import spice
from model import loop_model
from model.release import release_errors

VDD = 1.8
LEVEL = VDD / 2
RAMP = 100e-12
RELEASE = 8e-9
FIRST_REF = RELEASE + 50e-12        # first reference edge after the release


def clock(t, rises):
    """Logic wave high for half a reference period from each rise, half supply at the edges."""
    times, levels = [0.0], [0.0]
    for rise in rises:
        fall = rise + loop.T_REF / 2
        times += [rise - RAMP / 2, rise + RAMP / 2, fall - RAMP / 2, fall + RAMP / 2]
        levels += [0.0, VDD, VDD, 0.0]
    return np.interp(t, times, levels)


def release(t, falls=(RELEASE,)):
    times, levels = [0.0], [VDD]
    for k, fall in enumerate(falls):
        high = k % 2 == 0
        times += [fall - RAMP / 2, fall + RAMP / 2]
        levels += [VDD, 0.0] if high else [0.0, VDD]
    return np.interp(t, times, levels)


# =============================================================================
# Pump trim
# =============================================================================
@pytest.mark.parametrize("kvco, factor, bits", [
    (150e6, 1.0, (0, 1)),
    (75e6, 2.0, (1, 1)),
    (107e6, 1.4, (1, 0)),
    (214e6, 0.7, (0, 0)),
    (400e6, 0.7, (0, 0)),
    (30e6, 2.0, (1, 1)),
])
def test_trim_nearest_the_nominal_product(kvco, factor, bits):
    assert loop.pump_trim(kvco) == (factor, bits)


@pytest.mark.parametrize("ratio, below, above", [(math.sqrt(1.4), 1.0, 1.4),
                                                 (math.sqrt(0.7), 0.7, 1.0),
                                                 (math.sqrt(2.8), 1.4, 2.0)])
def test_trim_switches_at_the_geometric_midpoint(ratio, below, above):
    kvco = loop.KVCO_NOMINAL / ratio
    assert loop.pump_trim(kvco * 1.001)[0] == below
    assert loop.pump_trim(kvco * 0.999)[0] == above


@pytest.mark.parametrize("kvco", [0.0, -150e6, float("nan"), float("inf")])
def test_trim_from_an_unusable_gain_fails(kvco):
    with pytest.raises(ValueError, match="cannot set the pump trim"):
        loop.pump_trim(kvco)


# =============================================================================
# Closed transistor run
# =============================================================================
def closed_table(errors, ratio=32, supply=(-20e-3, -10e-3), falls=(RELEASE,), cycles=10):
    """Reference edges every period from FIRST_REF, fb edges errors[k] after them."""
    stop = FIRST_REF + cycles * loop.T_REF + 0.3e-9
    t = np.arange(0, stop, 4e-12)
    refs = FIRST_REF + loop.T_REF * np.arange(-1, cycles + 1)
    refs = refs[refs < stop - loop.T_REF / 2]
    fbs = [ref + error for ref, error in zip(refs[1:], errors)]
    tank = 0.3 * np.sin(2 * math.pi * ratio / loop.T_REF * t)

    # the last four reference cycles draw the second current
    switch = refs[-min(5, refs.size - 1)] if refs.size > 1 else stop
    return {"time": t, "v(ref)": clock(t, refs), "v(fb)": clock(t, fbs),
            loop.RELEASE: release(t, falls), "v(xtop.tankp)": 0.9 + tank, "v(xtop.tankn)": 0.9 - tank,
            "i(vpll)": np.where(t < switch, supply[0], supply[1])}


SHRINKING = [80e-12 * 0.8 ** k for k in range(11)]


def test_closed_run_figures():
    result = loop.closed_figures(closed_table(SHRINKING), LEVEL, VDD)
    assert result["ratio"] == 32
    assert np.allclose(result["errors"], SHRINKING[:result["errors"].size], atol=0.05e-12)
    assert result["errors"].size == 10
    assert result["shrinks"]
    assert result["t_release"] == pytest.approx(RELEASE, abs=1e-12)
    assert result["t_fb"] == pytest.approx(FIRST_REF + SHRINKING[0], abs=1e-12)
    assert result["latency"] == pytest.approx(FIRST_REF + SHRINKING[0] - RELEASE, abs=1e-12)
    assert result["release_after_ref"] == pytest.approx(RELEASE - FIRST_REF + loop.T_REF, abs=1e-12)
    assert result["power"] == pytest.approx(10e-3 * VDD, rel=1e-4)


def test_fb_ahead_of_the_reference_is_a_negative_error():
    errors = [-0.5 * e for e in SHRINKING]
    result = loop.closed_figures(closed_table(errors), LEVEL, VDD)
    assert np.allclose(result["errors"], errors[:10], atol=0.05e-12)
    assert result["shrinks"]


def test_growing_error_does_not_shrink():
    result = loop.closed_figures(closed_table(SHRINKING[::-1]), LEVEL, VDD)
    assert not result["shrinks"]


@pytest.mark.parametrize("ratio", [31, 33])
def test_wrong_division_is_reported(ratio):
    assert loop.closed_figures(closed_table(SHRINKING, ratio=ratio), LEVEL, VDD)["ratio"] == ratio


def test_power_reads_only_the_last_four_cycles():
    result = loop.closed_figures(closed_table(SHRINKING, supply=(-10e-3, -15e-3)), LEVEL, VDD)
    assert result["power"] == pytest.approx(15e-3 * VDD, rel=1e-4)


def test_short_run_takes_power_over_the_cycles_it_has():
    result = loop.closed_figures(closed_table(SHRINKING, cycles=3), LEVEL, VDD)
    assert result["errors"].size == 3
    assert result["power"] == pytest.approx(10e-3 * VDD, rel=1e-4)


def test_run_ending_before_the_first_fb_edge_fails():
    table = closed_table(SHRINKING)
    keep = table["time"] < FIRST_REF + 20e-12
    with pytest.raises((spice.SimulationError, ValueError), match="feedback: 0 rising"):
        loop.closed_figures({name: values[keep] for name, values in table.items()}, LEVEL, VDD)


def test_reference_that_stops_fails():
    table = closed_table(SHRINKING)
    table["v(ref)"] = clock(table["time"], [FIRST_REF])
    with pytest.raises(spice.SimulationError, match="1 reference edges after the release"):
        loop.closed_figures(table, LEVEL, VDD)


def test_second_release_fails():
    with pytest.raises(spice.SimulationError, match=r"rst_fb_r\) falls 2 times"):
        loop.closed_figures(closed_table(SHRINKING, falls=(RELEASE, 20e-9, 30e-9)), LEVEL, VDD)


def test_missing_fb_edge_fails():
    table = closed_table(SHRINKING)
    table["v(fb)"] = np.zeros(table["time"].size)
    with pytest.raises(ValueError, match="feedback: 0 rising"):
        loop.closed_figures(table, LEVEL, VDD)


def test_garbled_tank_fails():
    table = closed_table(SHRINKING)
    table["v(xtop.tankp)"][5000] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        loop.closed_figures(table, LEVEL, VDD)


# =============================================================================
# Settling run
# =============================================================================
def settle_table(ppm_before, settled_edge, ppm_after=0.0, errors=None, cycles=80):
    """fb edges errors[k] after the reference; the model frequency is off by
    ppm_before until fb edge settled_edge and by ppm_after from then on."""
    errors = np.full(cycles, 2e-12) if errors is None else np.asarray(errors)
    stop = FIRST_REF + cycles * loop.T_REF + 0.3e-9
    t = np.arange(0, stop, 10e-12)
    refs = FIRST_REF + loop.T_REF * np.arange(cycles)
    fbs = refs + errors
    ppm = np.where(t < fbs[settled_edge], ppm_before, ppm_after)
    return {"time": t, "v(ref)": clock(t, refs), "v(fb)": clock(t, fbs),
            "v(rst_fb_r)": release(t), "v(freq)": loop.F_TARGET * (1 + 1e-6 * ppm) / 1e9}, fbs


# A window of ten cycles that holds m cycles at the early error reads m/10 of
# it, so at 1000 ppm the last bad window ends at the settling edge plus nine,
# and at 60 ppm nine such cycles are needed, which leaves edge plus one.
@pytest.mark.parametrize("ppm, extra", [(1000, 9), (-1000, 9), (60, 1), (-60, 1), (120, 5)])
def test_settling_edge_from_the_frequency_windows(ppm, extra):
    table, fbs = settle_table(ppm, 30)
    result = loop.settle_figures(table, LEVEL)
    assert result["settled"]
    assert result["settle_us"] == pytest.approx((fbs[30 + extra] - RELEASE) * 1e6, abs=1e-6)
    assert result["stop_ppm"] == pytest.approx(0, abs=0.01)
    assert result["stop_error"] == pytest.approx(2e-12, abs=0.05e-12)


def test_frequency_inside_the_limit_from_the_start():
    table, fbs = settle_table(40, 30, ppm_after=40)
    result = loop.settle_figures(table, LEVEL)
    assert result["settled"]
    assert result["settle_us"] == pytest.approx((fbs[0] - RELEASE) * 1e6, abs=1e-6)
    assert result["stop_ppm"] == pytest.approx(40, abs=0.01)


@pytest.mark.parametrize("ppm", [55, -55])
def test_frequency_off_to_the_end_is_not_settled(ppm):
    table, _ = settle_table(ppm, 30, ppm_after=ppm)
    result = loop.settle_figures(table, LEVEL)
    assert not result["settled"]
    assert result["stop_ppm"] == pytest.approx(ppm, abs=0.01)


def test_late_settling_is_not_settled():
    # the last 20 cycles must all be settled
    assert loop.settle_figures(settle_table(1000, 51)[0], LEVEL)["settled"]
    assert not loop.settle_figures(settle_table(1000, 52)[0], LEVEL)["settled"]


def test_longer_quiet_span_needs_longer_settled():
    # a 60-cycle span leaves the last bad window ending 50 cycles before the end
    table = settle_table(1000, 21)[0]
    assert loop.settle_figures(table, LEVEL, quiet=60)["settled"]
    assert not loop.settle_figures(settle_table(1000, 22)[0], LEVEL, quiet=60)["settled"]
    assert loop.settle_figures(settle_table(1000, 22)[0], LEVEL)["settled"]


def test_quiet_span_below_the_steady_cycles_fails():
    with pytest.raises(spice.SimulationError, match="shorter than the steady cycles"):
        loop.settle_figures(settle_table(1000, 20)[0], LEVEL, quiet=29)


@pytest.mark.parametrize("spread, settled", [(4e-12, True), (6e-12, False)])
def test_phase_error_spread_at_the_end(spread, settled):
    errors = np.full(80, 2e-12)
    errors[-10:] += spread
    result = loop.settle_figures(settle_table(1000, 20, errors=errors)[0], LEVEL)
    assert result["settled"] is settled
    assert result["stop_error"] == pytest.approx(2e-12 + spread / 2, abs=0.05e-12)


def test_too_few_cycles_fail():
    with pytest.raises(spice.SimulationError, match="only 59 feedback cycles"):
        loop.settle_figures(settle_table(1000, 20, cycles=59)[0], LEVEL)


def test_garbled_frequency_fails():
    table, _ = settle_table(1000, 20)
    table["v(freq)"][3000] = np.nan
    with pytest.raises(spice.SimulationError, match="non-finite"):
        loop.settle_figures(table, LEVEL)


def test_missing_release_fails():
    table, _ = settle_table(1000, 20)
    table["v(rst_fb_r)"] = np.full(table["time"].size, VDD)
    with pytest.raises(spice.SimulationError, match=r"rst_fb_r\) falls 0 times"):
        loop.settle_figures(table, LEVEL)


# The settling run's oscillator follows the band's held points
CURVE = np.array([(0.35, 4.90e9), (0.60, 4.94e9), (0.85, 5.00e9), (1.10, 5.06e9), (1.35, 5.10e9)])


def test_straight_points_give_a_straight_table():
    line = np.column_stack([CURVE[:, 0], 5.0e9 + 150e6 * (CURVE[:, 0] - 0.85)])
    start = dict(curve=line, around=[(0.75, 5.0e9 - 15e6), (0.95, 5.0e9 + 15e6)], volts=0.80)
    volts, freqs, gain = loop.settle_curve(start, 5.006e9)
    assert volts[0] == pytest.approx(0.35) and volts[-1] == pytest.approx(1.35)
    assert np.diff(volts) == pytest.approx(np.full(volts.size - 1, loop.CURVE_STEP))
    assert gain == pytest.approx(150e6, rel=1e-9)
    assert freqs == pytest.approx(5.006e9 + 150e6 * (volts - 0.80), rel=1e-12)


def test_table_passes_through_every_point_moved_by_the_held_offset():
    start = dict(curve=CURVE, around=[(0.75, 4.975e9), (0.95, 5.025e9)], volts=0.85)
    volts, freqs, gain = loop.settle_curve(start, 5.002e9)
    for v, f in list(CURVE) + start["around"]:
        assert np.interp(v, volts, freqs) == pytest.approx(f + 2e6, abs=1.0)
    # monotone between the points, and the gain at lock is that of the two
    # points around it (250 MHz/V each side), not the window's average
    assert np.all(np.diff(freqs) > 0)
    assert gain == pytest.approx(250e6, rel=1e-9)


def test_table_in_the_deck_reads_back():
    volts = np.array([0.35, 0.36, 0.37, 0.38, 0.39])
    text = loop.pwl_table(volts, 5e9 + 1e8 * volts)
    assert text.splitlines() == ["+ 0.3500, 5.035000000, 0.3600, 5.036000000, 0.3700, 5.037000000, "
                                 "0.3800, 5.038000000,", "+ 0.3900, 5.039000000"]


def test_falling_points_fail():
    start = dict(curve=np.column_stack([CURVE[:, 0], CURVE[::-1, 1]]), around=[], volts=0.85)
    with pytest.raises(spice.SimulationError, match="do not rise with vctrl"):
        loop.settle_curve(start, 5e9)



# =============================================================================
# Reference
# =============================================================================
RELEASING = loop.T_REQUEST + loop.T_REF / 2


@pytest.mark.parametrize("step", [200e-12, -200e-12, 0.0])
def test_reference_steps_after_the_releasing_edge(step):
    edges = loop.reference_edges(step, 60e-9)
    released = int(np.argmin(np.abs(edges - RELEASING)))
    assert edges[released] == pytest.approx(RELEASING, abs=1e-15)
    assert edges[0] > 0 and edges[-1] >= 60e-9
    gaps = np.diff(edges)
    assert np.allclose(np.delete(gaps, released), loop.T_REF, atol=1e-15)
    assert gaps[released] == pytest.approx(loop.T_REF - step, abs=1e-15)


def test_reference_wave_is_ordered():
    text = loop.reference(VDD, -loop.REF_STEP, 40e-9)
    values = [float(word) for word in text.split("pwl(")[1].split(")")[0].split()]
    assert np.all(np.diff(values[0::2]) > 0)
    assert set(values[1::2]) == {0.0, VDD}


@pytest.mark.parametrize("error, step", [(50e-12, 200e-12), (0.0, 200e-12), (-50e-12, -200e-12)])
def test_step_adds_to_the_release_error(error, step):
    assert loop.reference_step(error) == step


# =============================================================================
# Held frequency
# =============================================================================
def tank_wave(t, f_first, f_second, t_switch):
    """Sine at f_first until t_switch, then at f_second, phase continuous."""
    phase = np.where(t < t_switch, f_first * t, f_first * t_switch + f_second * (t - t_switch))
    return 0.3 * np.sin(2 * math.pi * phase)


def test_steady_tank_reads_its_frequency():
    t = np.arange(0, 8e-9, 2e-12)
    f, spread = loop.held_frequency(t, tank_wave(t, 5.0057e9, 5.0057e9, 0.0), 3e-9, 7.5e-9)
    assert f == pytest.approx(5.0057e9, rel=20e-6)
    assert abs(spread) < 20


@pytest.mark.parametrize("first, second", [(4.95e9, 5.0057e9), (5.0057e9, 4.95e9)])
def test_tank_still_starting_is_not_steady(first, second):
    t = np.arange(0, 8e-9, 2e-12)
    f, spread = loop.held_frequency(t, tank_wave(t, first, second, 5.25e-9), 3e-9, 7.5e-9)
    assert spread == pytest.approx(1e6 * (second / first - 1), rel=0.01)
    assert f == pytest.approx(second, rel=20e-6)


def test_held_window_without_cycles_fails():
    t = np.arange(0, 8e-9, 2e-12)
    with pytest.raises(ValueError, match="rising crossings"):
        loop.held_frequency(t, np.zeros(t.size), 3e-9, 7.5e-9)


# =============================================================================
# Model comparison
# =============================================================================
@pytest.mark.parametrize("f_held, drift", [(loop.F_TARGET, 0.0),
                                           (loop.F_TARGET / 1.01, 0.01),
                                           (loop.F_TARGET * 1.01, -0.01 / 1.01)])
def test_drift_of_the_held_oscillator(f_held, drift):
    assert loop.drift_rate(f_held) == pytest.approx(drift, abs=1e-12)


FILTER = dict(r1=14e3, c1=20e-12, c2=0.3e-12, r3=3e3, c3=0.8e-12)


def comparison_inputs(scale):
    f = np.logspace(3, 9, 241)
    start = dict(f_filter=f, z_filter=loop_model.filter_impedance(f, **FILTER), icp=200e-6, kvco=170e6)
    f_held = loop.F_TARGET * (1 - 200e-6)
    errors = release_errors(10, loop.T_REF, 400e-12, loop.drift_rate(f_held),
                                    200e-6, 170e6, loop.N, **FILTER)
    errors[1:] *= scale
    return start, dict(errors=errors, f_held=f_held)


def test_model_matches_a_loop_of_its_own_parts():
    result = loop.model_comparison(*comparison_inputs(1.0))
    assert result["error_pct"] < 0.1
    assert result["errors"].size == 10


def test_model_sees_a_slower_correction():
    start, closed = comparison_inputs(1.1)
    expected = 100 * np.max(np.abs(0.1 * closed["errors"][1:] / 1.1)) / 400e-12
    assert loop.model_comparison(start, closed)["error_pct"] == pytest.approx(expected, rel=0.02)


# =============================================================================
# Lock decision
# =============================================================================
SHRINKING_ERRORS = np.array(SHRINKING[:10])


def lock_inputs(ratio=32.0, shrinks=True, settled=True, spread=0.0, apart=0.0, index=4):
    settle_errors = np.concatenate([SHRINKING_ERRORS, np.full(70, 1e-12)])
    settle_errors[index] += apart
    closed = dict(ratio=ratio, shrinks=shrinks, held_spread_ppm=spread, errors=SHRINKING_ERRORS)
    return closed, dict(settled=settled, errors=settle_errors)


@pytest.mark.parametrize("changes, expected", [
    ({}, 1),
    ({"ratio": 31.0}, 0),
    ({"ratio": 33.0}, 0),
    ({"shrinks": False}, 0),
    ({"settled": False}, 0),
    ({"spread": loop.HELD_STEADY_PPM * 0.99}, 1),
    ({"spread": loop.HELD_STEADY_PPM * 1.01}, 0),
    ({"spread": -loop.HELD_STEADY_PPM * 1.01}, 0),
    ({"apart": loop.AGREE_PS * 0.99e-12}, 1),
    ({"apart": loop.AGREE_PS * 1.01e-12}, 0),
    ({"apart": -loop.AGREE_PS * 1.01e-12}, 0),
    ({"apart": loop.AGREE_PS * 1.01e-12, "index": 0}, 0),
    ({"apart": loop.AGREE_PS * 1.01e-12, "index": 9}, 0),
])
def test_lock_needs_every_check(changes, expected):
    assert loop.locked(*lock_inputs(**changes)) == expected


def test_runs_are_compared_over_their_common_cycles_only():
    closed, settle = lock_inputs(apart=1e-9, index=10)
    assert loop.runs_apart(closed, settle) == 0.0
    assert loop.runs_apart(settle, closed) == 0.0


def test_runs_with_too_few_common_cycles_fail():
    closed, settle = lock_inputs()
    closed["errors"] = closed["errors"][:2]
    with pytest.raises(spice.SimulationError, match="only 2 reference cycles"):
        loop.runs_apart(closed, settle)


# =============================================================================
# Behavioural stand-ins
# =============================================================================
NETLIST = """* leaves
.subckt cpx a b
r1 a b 1k
.ends cpx
.subckt pfd ref fb rst up upb dn dnb vdd vss
xpfd_inner ref fb up vdd vss inner
.ends pfd
.SUBCKT cp up upb dn dnb out en icp1 icp0 ibias vdd vss
xm1 out up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
.ENDS cp
.subckt lpf cp int vctrl vss
r1 cp int 10k
.ends
"""


@pytest.fixture
def standins(tmp_path, monkeypatch):
    folder = tmp_path / "behavioural"
    folder.mkdir()
    for cell in ("cp", "lpf"):
        (folder / f"{cell}.spice").write_text(f".subckt {cell} x\n.ends {cell}\n")
    monkeypatch.setattr(loop, "STANDINS", folder)
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(NETLIST)
    return netlist, folder


def test_named_cells_are_swapped(standins, tmp_path):
    netlist, folder = standins
    swapped = loop.standin_netlist(netlist, ["cp", "lpf"], tmp_path)
    text = swapped.read_text()
    assert swapped.parent == tmp_path
    assert f".include {folder / 'cp.spice'}" in text
    assert f".include {folder / 'lpf.spice'}" in text
    assert "xm1" not in text and "r1 cp int" not in text
    assert ".subckt pfd" in text and "xpfd_inner" in text
    assert ".subckt cpx a b\nr1 a b 1k\n.ends cpx" in text
    assert netlist.read_text() == NETLIST


def test_cell_without_a_stand_in_fails(standins, tmp_path):
    with pytest.raises(spice.SimulationError, match="pfd has no stand-in"):
        loop.standin_netlist(standins[0], ["pfd"], tmp_path)


def test_cell_not_in_the_netlist_fails(standins, tmp_path):
    netlist = tmp_path / "short.spice"
    netlist.write_text(NETLIST.replace("lpf", "filter"))
    with pytest.raises(spice.SimulationError, match="lpf is not a leaf"):
        loop.standin_netlist(netlist, ["lpf"], tmp_path)


def subckt_ports(path, cell):
    text = re.sub(r"\n\+", " ", path.read_text())
    match = re.search(rf"(?im)^\s*\.subckt\s+{cell}\s+(.*)$", text)
    assert match, f"{path} has no .subckt {cell}"
    return match.group(1).split("$")[0].split()


@pytest.mark.parametrize("cell", ["pfd", "cp", "lpf", "dac", "vco_core", "cml_div2", "tspc_div2",
                                  "div4", "bias", "cml_buf"])
def test_every_stand_in_keeps_the_ports_of_its_cell(cell):
    circuit = loop.BENCHES.parent / "circuits" / f"{cell}.spice"
    assert subckt_ports(loop.STANDINS / f"{cell}.spice", cell) == subckt_ports(circuit, cell)
