# =============================================================================
# test_startup_figures.py  Known-answer checks of the start-up bench
# =============================================================================
import numpy as np
import pytest

import startup


def test_envelope_time_of_a_growing_sine():
    time = np.linspace(0, 40e-9, 400001)
    amplitude = 1.0 / (1 + 1e3 * np.exp(-time / 2e-9))
    vdiff = amplitude * np.sin(2 * np.pi * 5e9 * time)
    seconds, peak = startup.envelope_time(time, vdiff, 0.0)
    assert peak == pytest.approx(1.0, rel=1e-3)
    crossing = 2e-9 * np.log(1e3 * 0.9 / 0.1)
    assert seconds == pytest.approx(crossing, abs=0.2e-9)


def test_envelope_time_fails_without_oscillation():
    time = np.linspace(0, 40e-9, 4001)
    with pytest.raises(ValueError, match="no oscillation"):
        startup.envelope_time(time, 1e-3 * np.sin(2 * np.pi * 5e9 * time), 0.0)


def test_kick_gives_the_charge_for_one_millivolt():
    line = startup.kick(1e-9)
    amps = float(line.split("pulse(0 ")[1].split()[0])
    assert amps * startup.KICK_WIDTH / startup.TANK_FARADS == pytest.approx(1e-3, rel=1e-3)
