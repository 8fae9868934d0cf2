# =============================================================================
# test_buf_figures.py  Known-answer checks of the buf bench's figures
# =============================================================================
import math

import numpy as np
import pytest

import buf

OMEGA = 2 * math.pi * buf.FREQUENCY


def table(differential, supply=-4e-3, tail=0.4):
    time = np.arange(0, buf.STOP, buf.STEP / 4)
    difference = differential(time)
    return {
        "time": time,
        "v(outp)": 1.2 + difference / 2,
        "v(outn)": 1.2 - difference / 2,
        "v(xbuf.tail)": tail + 0.01 * np.cos(2 * OMEGA * time),
        "i(vbuf)": np.full(time.size, supply),
    }


def test_sine_gives_its_peak_and_half_duty():
    result = buf.figures(table(lambda t: 0.9 * np.sin(OMEGA * t)), 1.8)
    assert result["swing"] == pytest.approx(0.9, abs=2e-3)
    assert result["duty"] == pytest.approx(50.0, abs=0.05)
    assert result["idd"] == pytest.approx(4e-3, rel=1e-6)
    assert result["tail_min"] == pytest.approx(0.39, abs=1e-3)


def test_offset_moves_duty_by_the_known_amount():
    offset = 0.9 * math.sin(math.pi * 0.02)
    expected = 50 + 100 * math.asin(offset / 0.9) / math.pi
    up = buf.figures(table(lambda t: 0.9 * np.sin(OMEGA * t) + offset), 1.8)
    down = buf.figures(table(lambda t: 0.9 * np.sin(OMEGA * t) - offset), 1.8)
    assert up["duty"] == pytest.approx(expected, abs=0.05)
    assert down["duty"] == pytest.approx(100 - expected, abs=0.05)


@pytest.mark.parametrize("sign", [1, -1])
def test_smaller_peak_of_either_polarity_is_reported(sign):
    def lopsided(t):
        wave = np.sin(OMEGA * t)
        return sign * np.where(wave > 0, 0.9 * wave, 0.7 * wave)
    assert buf.figures(table(lopsided), 1.8)["swing"] == pytest.approx(0.7, abs=2e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_duty_farthest_from_half_is_reported(order):
    # the offset steps at a positive peak inside the window, so some cycles read
    # high and the rest low
    def stepped(t):
        offset = np.where(t < 45.25 * buf.PERIOD, order * 0.05, -order * 0.1)
        return 0.9 * np.sin(OMEGA * t) + offset
    result = buf.figures(table(stepped), 1.8)
    far = 50 + 100 * math.asin(0.1 / 0.9) / math.pi
    assert result["duty"] == pytest.approx(far if order < 0 else 100 - far, abs=0.3)


def test_flat_output_fails():
    with pytest.raises(ValueError, match="toggles 0 times"):
        buf.figures(table(lambda t: 0 * t + 0.3), 1.8)


def test_garbled_output_fails():
    def broken(t):
        wave = 0.9 * np.sin(OMEGA * t)
        wave[wave.size // 2] = np.nan
        return wave
    with pytest.raises(ValueError, match="NaN or infinite"):
        buf.figures(table(broken), 1.8)


def test_missing_column_fails():
    data = table(lambda t: 0.9 * np.sin(OMEGA * t))
    del data["i(vbuf)"]
    with pytest.raises(KeyError, match=r"i\(vbuf\)"):
        buf.figures(data, 1.8)
