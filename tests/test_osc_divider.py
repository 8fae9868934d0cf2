# =============================================================================
# test_osc_divider.py  Behavioural oscillator's frequency over a long run
# =============================================================================
import subprocess

import numpy as np
import pytest

import loop
import spice

F_GHZ = 5.0
T_FROM, T_TO = 4.0e-6, 4.1e-6
LIMIT_PPM = 0.1

DECK = """* osc_divider with vctrl held
.include {model}
vpll  vdd   0 1.8
vctl  vctrl 0 0.7
vrst  rst   0 pwl(0 1.8 10n 1.8 10.1n 0)
bfreq freq  0 v = {f_ghz} + 0.15*(v(vctrl) - 0.7)
xosc  vctrl freq rst fb vdd 0 osc_divider cvar=0.9p
cfb   fb 0 5f
.ic v(xosc.phase)=0.5
.options method=trap noopiter klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
pre_osdi {osdi}
tran 10p {t_stop} 0 1n
wrdata {data} v(xosc.phase) v(freq)
.endc
.end
"""


def test_phase_keeps_the_frequency_node_after_4_us(tmp_path):
    osdi = loop.step_bound(tmp_path)
    deck = tmp_path / "held.sp"
    data = tmp_path / "held.dat"
    deck.write_text(DECK.format(model=loop.BEHAVIOURAL, f_ghz=F_GHZ, osdi=osdi, data=data,
                                t_stop=f"{T_TO + 10e-9:.4g}"))
    subprocess.run(["ngspice", "-b", "-o", str(tmp_path / "held.log"), str(deck)],
                   cwd=tmp_path, check=True, capture_output=True)
    table = spice.read_table(data)
    t = next(iter(table.values()))
    window = (t >= T_FROM) & (t <= T_TO)
    assert np.count_nonzero(window) > 100

    # The phase runs in feedback cycles, so 32 times its slope is the oscillator frequency
    slope = np.polyfit(t[window] - T_FROM, table["v(xosc.phase)"][window], 1)[0]
    node = float(np.mean(table["v(freq)"][window])) * 1e9
    assert node == pytest.approx(F_GHZ * 1e9, rel=1e-12)
    error_ppm = (loop.N * slope / node - 1) * 1e6
    assert abs(error_ppm) < LIMIT_PPM, f"phase runs {error_ppm:+.4f} ppm off the frequency node"
