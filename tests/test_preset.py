# =============================================================================
# test_preset.py  Measurements of the preset stage
# =============================================================================
import pathlib

import numpy as np
import pytest

import preset
import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
LPF = (ROOT / "circuits" / "lpf.spice").read_text()


# =============================================================================
# Drawn filter
# =============================================================================
def test_drawn_filter_from_the_lpf_cell():
    values = preset.drawn_filter(LPF)
    assert values["r1"] == pytest.approx(4 * 325 * 14.0 / 1.41, rel=1e-9)
    assert values["r3"] == pytest.approx(325 * 11.8 / 1.41, rel=1e-9)
    assert values["c1"] == pytest.approx(2e-15 * 30 * 30 * 11, rel=1e-9)
    assert values["c2"] == pytest.approx(2e-15 * 12.1 * 12.1, rel=1e-9)
    assert values["c3"] == 0.0


def test_drawn_filter_reads_a_c3_where_one_is_drawn():
    text = LPF.replace(".ends lpf", "xc3  vctrl vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6\n.ends lpf")
    assert preset.drawn_filter(text)["c3"] == pytest.approx(2e-15 * 15.6 * 15.6, rel=1e-9)


@pytest.mark.parametrize("text", ["", LPF.replace("xc1  int vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11",
                                                  "xc1  int vss sky130_fd_pr__cap_mim_m3_1 l=30 m=11"),
                                  LPF.replace("xr3 ", "xrx ")])
def test_drawn_filter_refuses_garbled_cells(text):
    with pytest.raises(spice.SimulationError):
        preset.drawn_filter(text)


# =============================================================================
# Release phase
# =============================================================================
def square(t, edges, width):
    return np.where(np.any([(t >= edge) & (t < edge + width) for edge in edges], axis=0), 1.8, 0.0)


def release_waves(t_fb, up_first):
    t = np.arange(0, 20e-9, 1e-12)
    period = 6.4e-9
    ref = square(t, [3e-9, 3e-9 + period, 3e-9 + 2 * period], 3.2e-9)
    release = np.where(t < 3.1e-9, 1.8, 0.0)
    fb = square(t, [t_fb], 3e-9)
    if up_first:
        up, down = square(t, [3e-9 + period], t_fb - 3e-9 - period), np.zeros_like(t)
    else:
        up, down = np.zeros_like(t), square(t, [t_fb], 3e-9 + period - t_fb)
    tank = np.sin(2 * np.pi * 5e9 * t + 0.1)
    return t, ref, fb, release, up, down, tank


def test_release_phase_with_fb_late():
    result = preset.release_phase(*release_waves(9.9e-9, True), 0.9)
    assert result["error"] == pytest.approx(0.5e-9, abs=2e-12)
    assert result["f_run"] == pytest.approx(5e9, rel=1e-3)


def test_release_phase_with_fb_early():
    result = preset.release_phase(*release_waves(9.1e-9, False), 0.9)
    assert result["error"] == pytest.approx(-0.3e-9, abs=2e-12)


def test_release_phase_needs_an_fb_edge():
    t, ref, fb, release, up, down, tank = release_waves(9.9e-9, True)
    with pytest.raises(ValueError):
        preset.release_phase(t, ref, np.zeros_like(t), release, up, down, tank, 0.9)
    with pytest.raises(ValueError):
        preset.release_phase(t, ref, fb, release, np.zeros_like(t), np.zeros_like(t), tank, 0.9)


# =============================================================================
# Counted frequency
# =============================================================================
class Condition:
    temp, vdd = -40.0, 1.71


def counted_table(temp=-40.0, vdd=1.71, f=4.98e9):
    t = np.arange(0, 70e-9, 4e-12)
    wave = 0.5 * np.sin(2 * np.pi * f * t)
    return {"time": t, "v(tankp)": 0.7 + wave, "v(tankn)": 0.7 - wave,
            "v(int)": np.full_like(t, 0.8), "v(vctrl)": 0.8 + 0.02 * np.sin(2 * np.pi * 2 * f * t),
            "v(tcheck)": np.full_like(t, temp), "v(vcheck)": np.full_like(t, vdd)}


def test_counted_figures_known_answers():
    result = preset.counted_figures(counted_table(), Condition(), 150e6)
    assert result["f"] == pytest.approx(4.98e9, rel=1e-5)
    assert result["int"] == pytest.approx(0.8, abs=1e-9)
    assert result["ripple"] == pytest.approx(0.04, rel=2e-2)


@pytest.mark.parametrize("table", [counted_table(temp=27.0), counted_table(vdd=1.8)])
def test_counted_figures_refuse_the_wrong_condition(table):
    with pytest.raises(spice.SimulationError):
        preset.counted_figures(table, Condition(), 150e6)


def test_counted_figures_need_every_trace():
    table = counted_table()
    del table["v(tcheck)"]
    with pytest.raises(spice.SimulationError):
        preset.counted_figures(table, Condition(), 150e6)


def test_counted_frequency_moved_back_by_the_vctrl_excess():
    table = counted_table()
    table["v(vctrl)"] = table["v(vctrl)"] + 0.002
    result = preset.counted_figures(table, Condition(), 150e6)
    assert result["excess"] == pytest.approx(0.002, rel=1e-2)
    assert result["f"] == pytest.approx(4.98e9 - 150e6 * 0.002, rel=1e-6)


# =============================================================================
# Conditions and curves
# =============================================================================
class Bench:
    corner = "tt"

    def __init__(self, folder):
        self.folder = folder
        self.header = folder / "corner.spice"
        self.netlist = folder / "cells.spice"


def test_condition_sets_temperature_and_supply_after_the_header(tmp_path):
    condition = preset.Condition(Bench(tmp_path), "cold", 1.71, -40.0)
    lines = condition.header.read_text().splitlines()
    assert lines == [f".include {tmp_path / 'corner.spice'}", ".temp -40", ".param vdd=1.71"]


def test_counted_curves_scale_each_point_once(tmp_path, monkeypatch):
    calls = []

    def run_band(header, netlist, folder, band, vctrls, vdd):
        calls.append((band, tuple(vctrls), vdd))
        return [dict(f=4.9e9 + 1e8 * vctrls[0])]

    monkeypatch.setattr(preset.vco, "run_band", run_band)
    levels = np.linspace(0.35, 1.35, 64)
    curves = preset.CountedCurves(preset.Condition(Bench(tmp_path), "hot", 1.89, 105.0), levels, 500e-6)
    assert curves(6, 63) == pytest.approx((4.9e9 + 1.35e8) * 1.0005, rel=1e-12)
    assert curves(6, 63) == curves(6, 63)
    assert calls == [(6, (1.35,), 1.89)]


CURVE = [(v, 5e9 + 170e6 * (v - 0.75)) for v in np.linspace(0.35, 1.35, 5)]
START = dict(icp_up=200e-6, icp_dn=200e-6)
PARTS = dict(r1=14e3, c1=20e-12, c2=0.3e-12, r3=3e3, c3=0.8e-12)


@pytest.mark.parametrize("error", [0.005, -0.005])
def test_settle_run_starts_at_the_preset_error(error):
    run = preset.settle_run(CURVE, START, PARTS, 0.9, error, 0.0)
    assert run["f_start"] == pytest.approx(5e9 * (1 + error), rel=1e-9)
    assert run["settled"]


@pytest.mark.parametrize("error", [0.06, -0.06])
def test_settle_run_out_of_the_band_never_settles(error):
    run = preset.settle_run(CURVE, START, PARTS, 0.9, error, 0.0)
    assert not run["settled"] and run["settle_time"] == float("inf")


@pytest.mark.parametrize("seen, fails", [((-40.0, 1.71), False), ((27.0, 1.71), True), ((-40.0, 1.8), True)])
def test_condition_check(tmp_path, monkeypatch, seen, fails):
    condition = preset.Condition(Bench(tmp_path), "cold", 1.71, -40.0)
    monkeypatch.setattr(condition, "run", lambda *args, **kwargs: dict(temp_seen=seen[0], vdd_seen=seen[1]))
    if fails:
        with pytest.raises(spice.SimulationError):
            preset.check_condition(condition)
    else:
        preset.check_condition(condition)
