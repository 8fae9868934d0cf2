# =============================================================================
# test_fb_step.py  Step bound of the settling run's feedback edge
# =============================================================================
import subprocess

import numpy as np
import pytest

import loop
import measure
import spice

RATE = 5e9 / 32             # feedback cycles a second at 5 GHz
PHASE0 = 0.1

# The phase ramp and fb wave of osc_divider.spice at a held 5 GHz, with the
# step bound and a largest step of 2 ns
DECK = """* fb step bound
vf   freq 0 5.0
vdd  vdd  0 1.8
vrst rst  0 0
cphase phase 0 1n
rphase phase 0 1e13
bphase 0 phase i = u(time - 1e-15)*1n*1e9/32*v(freq)
bfb    fbraw 0 v = 0.9*(1 + tanh(30*sin(6.283185307*v(phase))))
rfb    fbraw fb 100
cfb    fb 0 3f
nstep  phase freq rst vdd bound
.model bound fb_step ratio=32 window=75p resolution=25p release_resolution=5p{hold}
.ic v(phase)={phase0}
.options method=trap
.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
tran 10p 40n 0 2n
wrdata {data} v(fb)
.endc
.end
"""


def run_deck(tmp_path, hold=""):
    osdi = loop.step_bound(tmp_path)
    deck = tmp_path / "bound.sp"
    data = tmp_path / "bound.dat"
    deck.write_text(DECK.format(phase0=PHASE0, osdi=osdi, data=data, hold=hold))
    subprocess.run(["ngspice", "-b", "-o", str(tmp_path / "bound.log"), str(deck)],
                   cwd=tmp_path, check=True, capture_output=True)
    table = spice.read_table(data)
    return next(iter(table.values())), table["v(fb)"]


def test_rising_edges_come_at_whole_cycles(tmp_path):
    t, fb = run_deck(tmp_path)
    rises = measure.crossings(t, fb, 0.9, "rise")
    expected = (np.arange(1, rises.size + 1) - PHASE0) / RATE
    assert rises.size == 6
    assert np.max(np.abs(rises - expected)) < 1e-12

    # every rising edge is taken in steps of the resolution, the rest is not
    for rise in rises:
        near = (t > rise - 60e-12) & (t < rise + 60e-12)
        assert np.max(np.diff(t[near])) <= 25.01e-12
    assert np.max(np.diff(t)) > 500e-12


def test_hold_keeps_the_resolution_after_each_edge(tmp_path):
    t, fb = run_deck(tmp_path, " hold=0.8n")
    rises = measure.crossings(t, fb, 0.9, "rise")
    assert rises.size == 6
    for rise in rises[:-1]:
        held = (t > rise - 60e-12) & (t < rise + 0.8e-9)
        assert np.max(np.diff(t[held])) <= 25.01e-12
        later = (t > rise + 1e-9) & (t < rise + 5e-9)
        assert np.max(np.diff(t[later])) > 500e-12


def test_missing_source_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "STEP_BOUND", tmp_path / "absent.va")
    with pytest.raises(spice.SimulationError, match="openvaf could not compile"):
        loop.step_bound(tmp_path)


def test_save_list_keeps_the_probes():
    assert loop.save_list("v(ref) v(xtop.tankp) i(vpll)") == "save v(ref) v(xtop.tankp) vpll#branch"
