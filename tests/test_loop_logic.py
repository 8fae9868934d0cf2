# =============================================================================
# test_loop_logic.py  Known-answer checks of the loop bench's logic deck
# =============================================================================
import re

import numpy as np
import pytest

import loop
import spice

VDD = 1.8
LEVEL = VDD / 2
RAMP = 100e-12
START = dict(band=8, code=21, trim=(1, 0))
REF_FIRST = 0.95e-9
CLK_FIRST = 1.01e-9
SWITCH = 1.19e-9
RELEASE = REF_FIRST + loop.T_REF + 0.28e-9


def square(t, rises, high):
    """Logic wave with RAMP edges, high for the given time from each rise."""
    times, levels = [0.0], [0.0]
    for rise in rises:
        times += [rise - RAMP / 2, rise + RAMP / 2, rise + high - RAMP / 2, rise + high + RAMP / 2]
        levels += [0.0, VDD, VDD, 0.0]
    return np.interp(t, times, levels)


def step(t, at, rising):
    before, after = (0.0, VDD) if rising else (VDD, 0.0)
    return np.interp(t, [at - RAMP / 2, at + RAMP / 2], [before, after])


def release_table(switches=None, release=RELEASE):
    switches = {"rst_fb": SWITCH, "preset": SWITCH, "cp_en": SWITCH - 0.04e-9, **(switches or {})}
    t = np.arange(0, 16e-9, 4e-12)
    refs = REF_FIRST + loop.T_REF * np.arange(3)
    return {"time": t, "v(ref)": square(t, refs, loop.T_REF / 2),
            "v(clk)": square(t, [CLK_FIRST, CLK_FIRST + 2 * loop.T_REF], loop.T_REF),
            "v(rst_fb)": step(t, switches["rst_fb"], False), "v(preset)": step(t, switches["preset"], False),
            "v(cp_en)": step(t, switches["cp_en"], True), loop.RELEASE: step(t, release, False)}


# =============================================================================
# Release by the logic
# =============================================================================
def test_release_on_the_reference_edge_after_the_logic():
    result = loop.logic_release(release_table(), LEVEL)
    assert result["t_clk"] == pytest.approx(CLK_FIRST, abs=1e-12)
    assert result["t_switch"] == pytest.approx(SWITCH, abs=1e-12)
    assert result["t_ref"] == pytest.approx(REF_FIRST + loop.T_REF, abs=1e-12)
    assert result["t_release"] == pytest.approx(RELEASE, abs=1e-12)


def test_control_switching_twice_fails():
    table = release_table()
    table["v(preset)"] = np.maximum(table["v(preset)"], step(table["time"], 5e-9, True))
    with pytest.raises(spice.SimulationError, match="preset from the logic crosses"):
        loop.logic_release(table, LEVEL)


def test_control_that_never_switches_fails():
    table = release_table()
    table["v(cp_en)"] = np.zeros(table["time"].size)
    with pytest.raises(spice.SimulationError, match="cp_en from the logic crosses mid-supply 0 times"):
        loop.logic_release(table, LEVEL)


def test_controls_apart_from_the_clk_edge_fail():
    with pytest.raises(spice.SimulationError, match="do not follow one clk edge"):
        loop.logic_release(release_table({"rst_fb": SWITCH + 3e-9}), LEVEL)


def test_switch_with_no_clk_edge_before_fails():
    with pytest.raises(spice.SimulationError, match="no clk edge before"):
        loop.logic_release(release_table({"rst_fb": 0.5e-9, "preset": 0.5e-9, "cp_en": 0.5e-9}), LEVEL)


def test_release_a_reference_edge_late_fails():
    with pytest.raises(spice.SimulationError, match="not on the first reference edge"):
        loop.logic_release(release_table(release=RELEASE + loop.T_REF), LEVEL)


# =============================================================================
# Deck text
# =============================================================================
def test_preset_state_of_the_start_point():
    levels = loop.preset_state(START)
    assert [levels[node] for node in loop.LOGIC_OUTPUTS] == [1, 1, 1, 0, 1, 0, 0, 0,
                                                              0, 1, 0, 1, 0, 1, 1, 0]


@pytest.mark.parametrize("start", [dict(START, band=16), dict(START, code=64), dict(START, code=-1),
                                   dict(START, trim=(2, 0))])
def test_start_point_outside_the_logic_fails(start):
    with pytest.raises(ValueError, match="no start point of pll_ctrl"):
        loop.preset_state(start)


def test_logic_deck_ports_and_delays(tmp_path):
    text = loop.logic_controls(START, tmp_path / "logic.vvp", VDD, 20e-9)
    ports = re.search(r"(?m)^alogic \[(.*?)\] \[(.*?)\] logic$", text)
    assert ports.group(1).split() == ["clk_d", "cnt_clk_d", "pclk_d"]
    outputs = ports.group(2).split()
    levels = loop.preset_state(START)
    assert outputs == [("~" if levels[node] else "") + f"{node}_d" for node in loop.LOGIC_OUTPUTS]
    assert re.search(r"(?m)^\.model logic d_cosim simulation=\"ivlng\" sim_args=\[\"/\S+logic\.vvp\"\] delay=2e-12$",
                     text)
    assert "rise_delay=1e-12 fall_delay=1e-12" in text
    assert "t_rise=1e-10 t_fall=1e-10" in text
    for node in loop.LOGIC_OUTPUTS:
        cell = "buf_4" if node in loop.SWITCHED else "buf_1"
        assert f"x{node}_buf {node}_src 0 0 vbench vbench {node} sky130_fd_sc_hd__{cell}" in text


def test_pclk_burst_is_ordered():
    points = loop.pclk_wave(VDD)
    times = [t for t, _ in points]
    assert np.all(np.diff(times[1:]) > 0)
    levels = np.array([level for _, level in points])
    rises = np.flatnonzero((levels[1:] == VDD) & (levels[:-1] == 0.0))
    assert rises.size == loop.SETUP_CYCLES
    assert times[-1] < loop.PCLK_START


def test_logic_that_did_not_load_fails(tmp_path):
    log = tmp_path / "probe.log"
    log.write_text("Circuit: * loop probe tt\n"
                   "Instance: alogic   Message: d_cosim failed to load simulation binary ivlng.\n")
    with pytest.raises(spice.SimulationError, match="control logic did not load"):
        loop.logic_loaded(log)
    log.write_text("Circuit: * loop probe tt\nloop_logic: set-up done\n")
    loop.logic_loaded(log)
