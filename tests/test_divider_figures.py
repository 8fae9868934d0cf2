# =============================================================================
# test_divider_figures.py  Known-answer checks of the divider bench's figures
# =============================================================================
import math

import numpy as np
import pytest

import divider
import spice

VDD = 1.8
FREQUENCY = 4.3e9
PERIOD = 1 / FREQUENCY
RAMP = 20e-12


def square(t, edges, start_high):
    """Logic wave toggling at each edge time, crossing half supply exactly there."""
    times, levels = [0.0], [VDD if start_high else 0.0]
    level = start_high
    for edge in edges:
        times += [edge - RAMP / 2, edge + RAMP / 2]
        levels += [VDD if level else 0.0, 0.0 if level else VDD]
        level = not level
    return np.interp(t, times, levels)


def chain(ratio=32, latency=4.35, supply=-1.7e-3, rst_edges=1):
    """Drive, reset and fb of a chain that divides by ratio, first edge after ratio + latency cycles."""
    release = divider.SETTLE_CYCLES * PERIOD
    stop = release + (divider.RATIO * (divider.FB_CYCLES + 1) + 8) * PERIOD
    t = np.arange(0, stop, PERIOD / divider.STEPS)
    drive = divider.AMPLITUDE * np.sin(2 * math.pi * FREQUENCY * t)
    first_fall = release + (latency + ratio / 2) * PERIOD
    fb_edges = first_fall + 0.5 * ratio * PERIOD * np.arange(2 * divider.FB_CYCLES + 3)
    rst_times = [release]
    if rst_edges > 1:
        rst_times += [release + 40 * PERIOD, release + 41 * PERIOD]
    columns = [t, divider.COMMON_MODE + drive, divider.COMMON_MODE - drive,
               square(t, fb_edges[fb_edges < stop - PERIOD], True),
               square(t, rst_times, True), np.full(t.size, supply)]
    return np.column_stack(columns)


@pytest.mark.parametrize("ratio", [32, 31, 33])
def test_ratio_first_edge_and_current(ratio):
    result = divider.figures(FREQUENCY, VDD, chain(ratio=ratio, latency=1.35))
    assert result[0] == ratio
    assert result[1] == pytest.approx(ratio + 1.35, abs=1e-3)
    assert result[2] == pytest.approx(1.7e-3, rel=1e-9)


def test_first_edge_counts_from_the_release():
    early = divider.figures(FREQUENCY, VDD, chain(latency=0.5))
    late = divider.figures(FREQUENCY, VDD, chain(latency=6.0))
    assert late[1] - early[1] == pytest.approx(5.5, abs=1e-3)


def test_second_reset_edge_fails():
    with pytest.raises(ValueError, match="rst falls 2 times"):
        divider.figures(FREQUENCY, VDD, chain(rst_edges=2))


def test_stuck_feedback_fails():
    table = chain()
    table[:, 3] = VDD
    with pytest.raises(ValueError, match="only 0 fb rising edges"):
        divider.figures(FREQUENCY, VDD, table)


def test_missing_column_fails():
    with pytest.raises(ValueError, match="six columns"):
        divider.figures(FREQUENCY, VDD, chain()[:, :5])


def test_garbled_samples_fail():
    table = chain()
    table[100, 5] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        divider.figures(FREQUENCY, VDD, table)


# =============================================================================
# Both drives
# =============================================================================
@pytest.mark.parametrize("low, high", [((32, 31.6, 1.5e-3), (32, 27.1, 1.8e-3)),
                                       ((32, 27.1, 1.8e-3), (32, 31.6, 1.5e-3))])
def test_first_edge_farthest_from_its_reset_value_is_reported(low, high):
    ratios, first, current = divider.chain_figures({"4g3": low, "6g0": high})
    assert ratios == {"4g3": 32, "6g0": 32}
    assert first == pytest.approx(31.6)
    assert current == pytest.approx(1.8e-3)


def test_early_first_edge_is_reported_when_farther():
    # 24.5 is 1.5 cycles short of 26 and 27.0 is 1.0 over, though 27.0 is farther from 32
    _, first, _ = divider.chain_figures({"4g3": (32, 27.0, 1e-3), "6g0": (32, 24.5, 1e-3)})
    assert first == pytest.approx(24.5)


def test_no_drive_fails():
    with pytest.raises(spice.SimulationError, match="no drive"):
        divider.chain_figures({})


# =============================================================================
# One deck for both drives
# =============================================================================
def test_every_drive_runs_in_one_deck_with_its_own_length():
    control = divider.body(VDD).split(".control")[1]
    runs = control.split("tran ")[1:]
    assert len(runs) == len(divider.DRIVES)
    for (tag, frequency), run in zip(divider.DRIVES, runs):
        release, stop, step = divider.timing(frequency)
        assert run.startswith(f"{step:.6g} {stop:.6g} 0 {step:.6g}")
        assert f"wrdata divider_{tag}.dat" in run
    later = control.split("tran ")[1]
    assert f"alter @vtp[sin] = [ 0.75 0.45 {6.0e9:.6g} 0 0 0 ]" in later
    assert f"alter @vrst[pwl] = [ 0 {VDD} " in later


def test_run_length_covers_the_counted_cycles():
    # First edges came 27 to 33.3 cycles after the release at tt, ss and ff
    release, stop, _ = divider.timing(FREQUENCY)
    assert release == pytest.approx(divider.SETTLE_CYCLES * PERIOD)
    latest_edge = release + (divider.RATIO * divider.FB_CYCLES + 34) * PERIOD
    assert stop > latest_edge + divider.RATIO / 8 * PERIOD


def write_table(path, table):
    header = " ".join(["time", "v(inp)", "v(inn)", "v(fb)", "v(rst)", "i(vdd)"])
    np.savetxt(path, table, header=header, comments="")


def test_table_of_another_drive_fails(tmp_path):
    table = chain()
    _, stop, _ = divider.timing(FREQUENCY)
    write_table(tmp_path / "divider_6g0.dat", table[table[:, 0] <= stop])
    with pytest.raises(spice.SimulationError, match="not at this drive"):
        divider.read(tmp_path, "6g0", 6.0e9, VDD)


def test_table_of_its_own_drive_is_read(tmp_path):
    table = chain()
    write_table(tmp_path / "divider_4g3.dat", table)
    assert divider.read(tmp_path, "4g3", FREQUENCY, VDD)[0] == 32
