# =============================================================================
# test_noise_figures.py  Noise table parsing, kick phases and edge shifts
# =============================================================================
import numpy as np
import pytest

import noise
import spice
from model import jitter

PERIOD = 200e-12


# =============================================================================
# Noise tables
# =============================================================================
def test_device_spectra_keep_devices_and_their_flicker():
    ones = np.ones(3)
    table = {"frequency": ones, "onoise_spectrum": ones, "inoise_spectrum": ones,
             "onoise.m.x1.m1": 2 * ones, "onoise.m.x1.m1.1overf": ones, "onoise.m.x1.m1.id": ones,
             "onoise_r.x2.rbody": 3 * ones, "onoise_r.x2.rbody_thermal": 3 * ones}
    devices = noise.device_spectra(table)
    assert sorted(devices) == ["onoise.m.x1.m1", "onoise_r.x2.rbody"]
    assert devices["onoise.m.x1.m1"][1] == pytest.approx(ones)
    assert devices["onoise_r.x2.rbody"][1] == pytest.approx(0 * ones)


def test_device_spectra_fail_on_an_empty_table():
    with pytest.raises(spice.SimulationError, match="no device spectra"):
        noise.device_spectra({"frequency": np.ones(2), "onoise_spectrum": np.ones(2)})


def test_group_psd_adds_powers():
    f = np.array([1e3, 1e4, 1e5])
    devices = {"onoise.m.xcp.xm1.m": (3 * np.ones(3), np.zeros(3)),
               "onoise.m.xcp.xm2.m": (4 * np.ones(3), np.zeros(3)),
               "onoise.m.xbias.xm1.m": (1 * np.ones(3), np.zeros(3))}
    psd = noise.group_psd(devices, noise.PUMP_GROUPS, f, f)
    assert psd["cp"] == pytest.approx(25 * np.ones(3))
    assert psd["bias"] == pytest.approx(np.ones(3))


# =============================================================================
# Kicks
# =============================================================================
def test_isf_figures_recover_planted_phase_steps():
    kicks = np.array(noise.kick_times(PERIOD))
    steps = 0.01 * np.cos(2 * np.pi * np.arange(kicks.size) / kicks.size)
    t = np.arange(0, kicks[-1] + (noise.KICK_SPACING + 1) * PERIOD, 0.5e-12)
    phase = 2 * np.pi * t / PERIOD + np.concatenate(([0], np.cumsum(steps)))[np.searchsorted(kicks, t)]
    vp = 0.7 + 0.6 * np.sin(phase)
    vn = 0.7 - 0.6 * np.sin(phase)
    result = noise.isf_figures(t, vp, vn, kicks, PERIOD)
    assert result["shifts"] == pytest.approx(steps, abs=2e-4)
    assert result["amplitude"] == pytest.approx(1.2, rel=1e-3)
    assert result["period"] == pytest.approx(PERIOD, rel=1e-6)
    assert result["vp"][0] == pytest.approx(0.7, abs=1e-3)


def test_edge_figures_take_the_fb_shift_off_dn():
    fb_period = 32 * PERIOD
    t = np.arange(0, 3 * fb_period, 1e-12)
    kicks = {node: 1.5 * fb_period + 10e-12 * k for k, node in enumerate(noise.EDGE_NODES)}
    shifts = dict(d2p=-1e-12, d4=-2e-12, d8=-1e-12, fb=-1e-12, up=-1e-12, dn=-3e-12)
    table = {"time": t}
    for node, target in kicks.items():
        edges = np.array([target - fb_period, target + shifts[node]])
        trace = np.zeros_like(t)
        for edge in edges:
            trace += np.clip((t - edge) / 50e-12 + 0.5, 0, 1) - np.clip((t - edge - 1e-9) / 50e-12 + 0.5, 0, 1)
        table[f"v({node})"] = 1.8 * trace
    result = noise.edge_figures(table, kicks, fb_period, 0.9, 27)
    assert result["shifts"]["dn"] == pytest.approx(-2e-12, abs=1e-14)
    assert result["shifts"]["d4"] == pytest.approx(-2e-12, abs=1e-14)
    expected = jitter.edge_jitter(2e-12, noise.EDGE_CHARGE, 1.8 / 50e-12, 27)
    assert result["sigmas"]["d4"] == pytest.approx(expected, rel=1e-3)


def test_edge_figures_fail_when_a_kick_slows_an_edge():
    fb_period = 32 * PERIOD
    t = np.arange(0, 3 * fb_period, 1e-12)
    kicks = {node: 1.5 * fb_period for node in noise.EDGE_NODES}
    table = {"time": t}
    for node in noise.EDGE_NODES:
        trace = np.zeros_like(t)
        for edge in (1.5 * fb_period - fb_period, 1.5 * fb_period + 1e-12):
            trace += np.clip((t - edge) / 50e-12 + 0.5, 0, 1) - np.clip((t - edge - 1e-9) / 50e-12 + 0.5, 0, 1)
        table[f"v({node})"] = 1.8 * trace
    with pytest.raises(spice.SimulationError, match="moved its rising edge"):
        noise.edge_figures(table, kicks, fb_period, 0.9, 27)


def test_coil_inductance_is_read_from_the_pi_model(tmp_path):
    coil = tmp_path / "known.spice"
    coil.write_text(".subckt coil_pi a b vss\nls    a  m   1.49n   $ three turns\nrs m b 4.26\n.ends\n")
    assert noise.coil_inductance(coil) == pytest.approx(1.49e-9)
    assert 0.5e-9 < noise.coil_inductance() < 5e-9
    garbled = tmp_path / "coil.spice"
    garbled.write_text(".subckt coil_pi a b vss\nrs a b 5.71\n.ends\n")
    with pytest.raises(spice.SimulationError, match="no series inductance"):
        noise.coil_inductance(garbled)


def write_noise_table(path, device_total, channel):
    names = ["frequency", "onoise_spectrum", "onoise.m.xcp.xmnn1.m0", "onoise.m.xcp.xmnn1.m0.id"]
    rows = [[float(f), 1e-12, device_total, channel] for f in np.logspace(3, 6, 12)]
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(repr(v) for v in row) for row in rows) + "\n")


def test_nan_channel_noise_is_named_and_left_out(tmp_path, capsys):
    path = tmp_path / "pump_noise.dat"
    write_noise_table(path, 2e-12, float("nan"))
    table = noise.channel_gaps(path)
    assert table["onoise.m.xcp.xmnn1.m0"][0] == pytest.approx(2e-12)
    assert "onoise.m.xcp.xmnn1.m0 is NaN" in capsys.readouterr().err
    assert list(noise.device_spectra(table)) == ["onoise.m.xcp.xmnn1.m0"]


def test_nan_device_total_fails(tmp_path):
    path = tmp_path / "pump_noise.dat"
    write_noise_table(path, float("nan"), 1e-13)
    with pytest.raises(spice.SimulationError, match="non-finite samples in onoise.m.xcp.xmnn1.m0"):
        noise.channel_gaps(path)


# =============================================================================
# Divider chain of the edge runs
# =============================================================================
PORTS = dict(inp="inp", inn="inn", fb="fb", rst="rst", en="en", vdd="vdd", vss="0")


def test_flat_divchain_keeps_every_stage_of_pll_top():
    lines = noise.flat_divchain(PORTS).splitlines()
    names = [line.split()[0] for line in lines]
    assert names[:6] == ["xcml", "xdiv4", "xinv4", "xdiv8", "xinv8", "xdiv32"]
    assert "xdiv8 d4b rst d8 vdd 0 tspc_div2" in lines
    assert not any(" vss" in line for line in lines)


def test_flat_divchain_refuses_other_ports(monkeypatch, tmp_path):
    with pytest.raises(spice.SimulationError, match="divchain ports"):
        noise.flat_divchain(dict(PORTS, extra="x"))
    tops = tmp_path / "pll_top.spice"
    tops.write_text(".subckt other a b\n.ends other\n")
    monkeypatch.setattr(spice, "TOPS", tops)
    with pytest.raises(spice.SimulationError, match="no divchain"):
        noise.flat_divchain(PORTS)
