# =============================================================================
# test_vco_figures.py  Known-answer checks of the vco bench's figures
# =============================================================================
import math

import numpy as np
import pytest

import spice
import vco

MID_V = 0.85


# =============================================================================
# Held points
# =============================================================================
def write_run(path, frequency, peak, core=-3.1e-3, reference=-100e-6, chirp=0.0):
    """A wrdata file as the deck writes it: time and value for each of four vectors."""
    t = np.arange(0, vco.STOP, 1e-12)
    phase = 2 * math.pi * frequency * (t + 0.5 * chirp * t ** 2)
    columns = [0.7 + 0.5 * peak * np.sin(phase), 0.7 - 0.5 * peak * np.sin(phase),
               np.full(t.size, core), np.full(t.size, reference)]
    np.savetxt(path, np.column_stack([x for column in columns for x in (t, column)]))
    return path


def test_point_reads_frequency_swing_and_tail(tmp_path):
    point = vco._point(write_run(tmp_path / "run.dat", 5.2e9, 0.8), 0.6)
    assert point["vctrl"] == 0.6
    assert point["f"] == pytest.approx(5.2e9, rel=1e-5)
    assert point["swing"] == pytest.approx(0.8, rel=1e-3)
    assert point["reference"] == pytest.approx(100e-6, rel=1e-9)
    assert point["tail"] == pytest.approx(3.0e-3, rel=1e-9)


def test_point_without_oscillation_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="no oscillation"):
        vco._point(write_run(tmp_path / "run.dat", 5e9, 0.08), 0.6)


def test_point_still_drifting_fails(tmp_path):
    # 1 % per ns of frequency ramp puts the two halves about 1 % apart
    with pytest.raises(spice.SimulationError, match="still moving"):
        vco._point(write_run(tmp_path / "run.dat", 5e9, 0.8, chirp=1e7), 0.6)


def test_point_with_a_small_drift_passes(tmp_path):
    vco._point(write_run(tmp_path / "run.dat", 5e9, 0.8, chirp=1e6), 0.6)


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("text", ["", "1 2 3 4 5 6 7 8\n" * 10, "0 a 0 b 0 c 0 d\n" * 200,
                                  "1 2 3 4\n" * 200])
def test_point_rejects_garbled_files(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(spice.SimulationError, match="run.dat"):
        vco._point(path, 0.6)


def test_point_missing_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="absent.dat"):
        vco._point(tmp_path / "absent.dat", 0.6)


# =============================================================================
# Band figures
# =============================================================================
CENTRE = [6.0e9 - band * 0.12e9 for band in range(vco.BANDS)]
GAIN = [200e6 - band * 5e6 for band in range(vco.BANDS)]
CUBIC = 0.4e9                       # Hz/V^3, so the window ends show a different slope


def band_points(band, swing=0.8, tail=3e-3):
    points = []
    for vctrl in vco.POINTS:
        x = vctrl - MID_V
        points.append(dict(vctrl=vctrl, f=CENTRE[band] + GAIN[band] * x + CUBIC * x ** 3,
                           swing=swing, tail=tail))
    return points


def bank(changes=None):
    bands = [band_points(band) for band in range(vco.BANDS)]
    for (band, index), values in (changes or {}).items():
        bands[band][index].update(values)
    return bands


def test_range_overlap_and_gains():
    result = vco.band_figures(bank())
    half = 0.5 * GAIN[15] + CUBIC * 0.125
    assert result["fmin"] == pytest.approx(CENTRE[15] - half, rel=1e-12)
    assert result["fmax"] == pytest.approx(CENTRE[0] + 0.5 * GAIN[0] + CUBIC * 0.125, rel=1e-12)

    # the two slowest bands are the narrowest, so their overlap is the smallest
    overlap = (CENTRE[15] + half) - (CENTRE[14] - 0.5 * GAIN[14] - CUBIC * 0.125)
    assert result["overlap"] == pytest.approx(100 * overlap / 0.12e9, rel=1e-9)

    # gain from the two middle points only
    for band, gain in enumerate(result["gains"]):
        assert gain == pytest.approx(GAIN[band] + CUBIC * 0.01, rel=1e-9)
    assert result["swing"] == pytest.approx(0.8)
    assert result["tail"] == pytest.approx(3e-3)


@pytest.mark.parametrize("low, high", [(0, 15), (15, 0)])
def test_smallest_swing_is_reported(low, high):
    result = vco.band_figures(bank({(low, 3): dict(swing=0.55), (high, 0): dict(swing=0.62)}))
    assert result["swing"] == pytest.approx(0.55)


def test_tail_is_the_mean_of_the_middle_points():
    # the window ends are ignored, the middle points of two bands raise the mean
    result = vco.band_figures(bank({(0, 0): dict(tail=9e-3), (4, 1): dict(tail=3.8e-3),
                                      (9, 2): dict(tail=3.8e-3)}))
    assert result["tail"] == pytest.approx(3e-3 + 0.8e-3 / 16, rel=1e-12)


def test_band_order_does_not_change_range_or_overlap():
    forward = vco.band_figures(bank())
    backward = vco.band_figures(bank()[::-1])
    for name in ("fmin", "fmax", "overlap", "swing", "tail"):
        assert backward[name] == pytest.approx(forward[name], rel=1e-12)


def test_gap_between_bands_is_a_negative_overlap():
    bands = bank()
    for points in bands[:9]:
        for point in points:
            point["f"] += 0.3e9
    half = [0.5 * gain + CUBIC * 0.125 for gain in GAIN]
    gap = (CENTRE[9] + half[9]) - (CENTRE[8] + 0.3e9 - half[8])
    assert vco.band_figures(bands)["overlap"] == pytest.approx(100 * gap / 0.42e9, rel=1e-9)


def test_too_few_bands_fail():
    with pytest.raises(spice.SimulationError, match="15 bands"):
        vco.band_figures(bank()[:15])


def test_points_off_the_sweep_voltages_fail():
    with pytest.raises(spice.SimulationError, match="band 6: points"):
        vco.band_figures(bank({(6, 1): dict(vctrl=0.8)}))


def test_non_finite_frequency_fails():
    with pytest.raises(spice.SimulationError, match="band 4"):
        vco.band_figures(bank({(4, 2): dict(f=float("nan"))}))


def test_flat_band_fails():
    bands = bank()
    for point in bands[7]:
        point["f"] = 5e9
    with pytest.raises(spice.SimulationError, match="band edges"):
        vco.band_figures(bands)


# =============================================================================
# Band and gain at lock
# =============================================================================
STEP_HZ = 0.12e9
SLOPE = 0.03                        # fractional gain per volt


def middle(band):
    return 6.0e9 - band * STEP_HZ


@pytest.fixture
def oscillator(monkeypatch):
    """A bank whose frequency falls linearly with the band code, so the probe estimate misses."""
    calls = []

    def run_band(header, netlist, folder, band, vctrls, vdd=None):
        calls.append((band, [float(v) for v in vctrls]))
        if not 0 <= band < vco.BANDS:
            raise AssertionError(f"band {band} run")
        return [dict(vctrl=float(v), f=middle(band) * (1 + SLOPE * (v - MID_V)))
                for v in vctrls]

    monkeypatch.setattr(vco, "run_band", run_band)
    return calls


@pytest.mark.parametrize("target, predicted, band", [
    (middle(10), 9, 10),          # estimate too fast, one band up
    (middle(6), 5, 6),
    (middle(14), 15, 14),         # estimate too slow, one band down
])
def test_search_steps_to_the_band_holding_the_target(oscillator, target, predicted, band):
    lock = vco.kvco_at_lock(None, None, None, target)
    assert [call[0] for call in oscillator] == [3, 12, predicted, band, band]
    assert lock["band"] == band
    assert lock["vctrl"] == pytest.approx(MID_V, abs=1e-9)
    assert lock["kvco"] == pytest.approx(SLOPE * middle(band), rel=1e-9)
    assert oscillator[-1][1] == pytest.approx([MID_V - 0.1, MID_V + 0.1])
    assert [v for v, _ in lock["curve"]] == pytest.approx(np.linspace(*vco.WINDOW, 5))


def test_lock_voltage_follows_the_target(oscillator):
    target = middle(10) * (1 + SLOPE * 0.25)
    lock = vco.kvco_at_lock(None, None, None, target)
    assert lock["band"] == 10
    assert lock["vctrl"] == pytest.approx(MID_V + 0.25, abs=1e-9)
    assert oscillator[-1][1] == pytest.approx([MID_V + 0.15, MID_V + 0.35])


def test_gain_points_stay_inside_the_window(oscillator):
    target = middle(9) * (1 + SLOPE * (vco.WINDOW[0] + 0.02 - MID_V))
    lock = vco.kvco_at_lock(None, None, None, target)
    assert lock["band"] == 9
    assert lock["vctrl"] == pytest.approx(vco.WINDOW[0] + 0.02, abs=1e-9)
    assert oscillator[-1][1] == pytest.approx([vco.WINDOW[0], vco.WINDOW[0] + 0.12])


def test_target_above_every_band_fails(oscillator):
    with pytest.raises(spice.SimulationError, match="no band reaches 7.000 GHz"):
        vco.kvco_at_lock(None, None, None, 7.0e9)


def test_target_in_a_gap_fails(monkeypatch):
    def run_band(header, netlist, folder, band, vctrls, vdd=None):
        return [dict(vctrl=float(v), f=middle(band) * (1 + 0.005 * (v - MID_V))) for v in vctrls]
    monkeypatch.setattr(vco, "run_band", run_band)
    with pytest.raises(spice.SimulationError, match="no band reaches"):
        vco.kvco_at_lock(None, None, None, middle(9) - 0.5 * STEP_HZ)


def test_falling_band_fails(monkeypatch):
    def run_band(header, netlist, folder, band, vctrls, vdd=None):
        return [dict(vctrl=float(v), f=middle(band) * (1 - SLOPE * (v - MID_V))) for v in vctrls]
    monkeypatch.setattr(vco, "run_band", run_band)
    with pytest.raises(spice.SimulationError, match="does not rise with vctrl"):
        vco.kvco_at_lock(None, None, None, middle(8))


def test_probes_at_one_frequency_fail(monkeypatch):
    def run_band(header, netlist, folder, band, vctrls, vdd=None):
        return [dict(vctrl=float(v), f=5e9) for v in vctrls]
    monkeypatch.setattr(vco, "run_band", run_band)
    with pytest.raises(spice.SimulationError, match="band 12 does not run below band 3"):
        vco.kvco_at_lock(None, None, None, 5e9)


def test_band_outside_the_bank_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="band 16 outside"):
        vco.run_band(None, None, tmp_path, 16, [0.85], 1.8)


# =============================================================================
# Device voltages
# =============================================================================
NETLIST = """* core
.subckt vco_core outp outn vctrl b3 b2 b1 b0 ibias en vdd vss
xmp1 outp outn tail vdd sky130_fd_pr__pfet_01v8_lvt w=95 l=0.35 nf=19
+ ad=14.5 as=14.5
xmns3 xp3 b3 xn3 vss sky130_fd_pr__nfet_01v8 w=38.4 l=0.18 nf=8
xvpa gpa vct vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=26
xcp3 outp xp3 sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25 m=8
xrv vctrl vct vss sky130_fd_pr__res_high_po w=1.41 l=2.2
.ends vco_core
"""


def test_core_nets_keep_rated_devices_with_deck_names(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    devices = {name: (nets, pairs) for name, nets, pairs in vco.core_nets(path)}
    assert sorted(devices) == ["xmns3", "xmp1", "xvpa"]
    assert devices["xmp1"][0] == ["tankp", "tankn", "xvco.xcore.tail", "vddc"]
    assert devices["xmns3"][0] == ["xvco.xcore.xp3", "b3", "xvco.xcore.xn3", "0"]
    assert len(devices["xmns3"][1]) == 6
    assert devices["xvpa"] == (["xvco.xcore.gpa", "xvco.xcore.vct", "0"], ((0, 1), (1, 2)))


@pytest.mark.parametrize("text", ["", NETLIST.replace("vco_core outp outn", "vco_core outn outp"),
                                  NETLIST.replace("sky130_fd_pr__", "nokit_")])
def test_core_nets_refuse_a_wrong_core(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(spice.SimulationError, match="cells.spice"):
        vco.core_nets(path)


def test_terminal_peak_finds_the_worst_pair():
    nets = ["a", "b", "c"]
    window = [np.array([0.0, 1.9]), np.array([0.0, -0.1]), np.array([0.5, 0.5])]
    devices = [("x1", ["a", "c", "0"], ((0, 1), (1, 2))),
               ("x2", ["a", "b", "c", "0"], ((0, 1), (0, 2), (1, 2), (0, 3)))]
    assert vco.terminal_peak(window, nets, devices) == (pytest.approx(2.0), "x2")
    assert vco.terminal_peak(window, nets, devices[::-1]) == (pytest.approx(2.0), "x2")
    # the varactor's gate to substrate is not one of its rated pairs
    assert vco.terminal_peak(window, nets, devices[:1]) == (pytest.approx(1.4), "x1")


# =============================================================================
# Lock point and pushing
# =============================================================================
def test_lock_point_takes_the_band_nearest_mid_window():
    bands = bank()
    band, vlock = vco.lock_point(bands, target_hz=CENTRE[5])
    assert band == 5
    assert vlock == pytest.approx(MID_V, abs=2e-3)


def test_lock_point_outside_every_band_fails():
    with pytest.raises(spice.SimulationError, match="no band"):
        vco.lock_point(bank(), target_hz=9e9)


def test_pushing_is_the_supply_slope():
    points = vco.push_points(7, 0.8, 1.8)
    assert [band for band, _, _ in points] == [7] * 4
    assert [v for _, v, _ in points] == pytest.approx([0.7, 0.9, 0.8, 0.8])
    assert [vdd for _, _, vdd in points] == pytest.approx([1.8, 1.8, 1.75, 1.85])
    runs = [dict(vctrl=v, f=5e9 + 150e6 * (v - 0.8) - 300e6 * (vdd - 1.8)) for _, v, vdd in points]
    push, gain = vco.push_figures(runs)
    assert push == pytest.approx(-300e6, rel=1e-9)
    assert gain == pytest.approx(150e6, rel=1e-9)


def test_pushing_pair_stays_inside_the_window():
    points = vco.push_points(3, vco.WINDOW[1] - 0.02, 1.8)
    assert [v for _, v, _ in points[:2]] == pytest.approx([vco.WINDOW[1] - 0.12, vco.WINDOW[1]])


def test_sweep_deck_alters_every_source_of_each_point(tmp_path):
    body = vco._points_body([(0, 0.35, 1.8), (9, 0.95, 1.75)], tmp_path, "sweep", ["tankp"], 2.2e-9)
    runs = body.split(".control")[1].split("destroy all")
    assert "alter vb3 dc = 1.75" in runs[1] and "alter vb0 dc = 1.75" in runs[1]
    assert "alter vb1 dc = 0" in runs[1] and "alter vctl dc = 0.95" in runs[1]
    assert "alter vsup dc = 1.75" in runs[1] and "alter vcore dc = 1.75" in runs[1]
    assert "tran 4e-12 2.2e-09 0 4e-12" in runs[0]
    assert f"wrdata {tmp_path}/sweep_1.dat" in runs[1]


def test_run_points_refuses_a_band_outside_the_set(tmp_path):
    with pytest.raises(spice.SimulationError, match="band 16"):
        vco.run_points(None, None, tmp_path, "sweep", [(16, 0.85, 1.8)])
