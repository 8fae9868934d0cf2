# =============================================================================
# test_dac_figures.py  Known-answer checks of the dac bench's figures
# =============================================================================
import math

import numpy as np
import pytest

import dac
import spice

VDD = 1.8
LOW, HIGH = 0.40, 1.27
LSB = (HIGH - LOW) / 63


# =============================================================================
# Code sweep
# =============================================================================
def sweep(moved=None, shift=0.0):
    levels = LOW + LSB * np.arange(dac.CODES)
    if moved is not None:
        levels[moved] += shift * LSB
    supplies = np.full(dac.CODES, 0.5e-3)
    return levels, supplies


def test_straight_line_has_unit_steps():
    result = dac.transfer(*sweep())
    assert result["vmin"] == pytest.approx(LOW)
    assert result["vmax"] == pytest.approx(HIGH)
    assert result["lsb"] == pytest.approx(LSB, rel=1e-12)
    assert result["dnl_min"] == pytest.approx(1.0, rel=1e-9)
    assert result["dnl_max"] == pytest.approx(1.0, rel=1e-9)
    assert result["fullscale"] == pytest.approx(0.5e-3)


@pytest.mark.parametrize("shift, before, after", [(0.4, 1.4, 0.6), (-0.4, 0.6, 1.4)])
def test_one_code_off_the_line(shift, before, after):
    # raising code 31 lengthens the step into it and shortens the step out
    result = dac.transfer(*sweep(31, shift))
    assert result["dnl_min"] == pytest.approx(min(before, after), rel=1e-9)
    assert result["dnl_max"] == pytest.approx(max(before, after), rel=1e-9)
    assert result["lsb"] == pytest.approx(LSB, rel=1e-12)


def test_falling_step_is_a_negative_step():
    result = dac.transfer(*sweep(20, -1.5))
    assert result["dnl_min"] == pytest.approx(-0.5, rel=1e-9)
    assert result["dnl_max"] == pytest.approx(2.5, rel=1e-9)


def test_end_points_set_the_lsb():
    levels, supplies = sweep()
    levels[-1] += 63e-3
    assert dac.transfer(levels, supplies)["lsb"] == pytest.approx(LSB + 1e-3, rel=1e-12)


@pytest.mark.parametrize("code", [0, 63])
def test_largest_supply_current_is_reported(code):
    levels, supplies = sweep()
    supplies[code] = 0.6e-3
    supplies[63 - code] = 0.55e-3
    assert dac.transfer(levels, supplies)["fullscale"] == pytest.approx(0.6e-3)


def test_reversed_transfer_fails():
    levels, supplies = sweep()
    with pytest.raises(spice.SimulationError, match="code 63 is not above code 0"):
        dac.transfer(levels[::-1], supplies)


def test_flat_transfer_fails():
    with pytest.raises(spice.SimulationError, match="code 63 is not above code 0"):
        dac.transfer(np.full(dac.CODES, 0.8), np.full(dac.CODES, 0.5e-3))


def test_short_sweep_fails():
    levels, supplies = sweep()
    with pytest.raises(spice.SimulationError, match="63 levels"):
        dac.transfer(levels[:-1], supplies[:-1])


@pytest.mark.parametrize("which", [0, 1])
def test_non_finite_sweep_fails(which):
    data = list(sweep())
    data[which][10] = np.nan
    with pytest.raises(spice.SimulationError, match="non-finite"):
        dac.transfer(*data)


# =============================================================================
# Settling
# =============================================================================
def settle_table(tau, glitch=None, step_at=dac.STEP_AT, stop=dac.STOP):
    time = np.arange(0, stop + dac.STEP / 2, dac.STEP)
    code = np.interp(time, [step_at, step_at + dac.EDGE], [0, VDD])
    x = np.clip(time - step_at, 0, None)
    output = HIGH - (HIGH - LOW) * np.exp(-x / tau)
    if glitch is not None:
        output[(time >= glitch) & (time < glitch + 1e-9)] += 2 * LSB
    return {"time": time, "v(code5)": code, "v(int)": output}


@pytest.mark.parametrize("tau", [30e-9, 60e-9])
def test_settling_of_a_single_pole(tau):
    expected = tau * math.log(63)
    result = dac.settling(settle_table(tau), VDD, LOW, HIGH, LSB)
    assert result == pytest.approx(expected, abs=dac.STEP)


def test_late_excursion_sets_the_settling_time():
    result = dac.settling(settle_table(30e-9, glitch=400e-9), VDD, LOW, HIGH, LSB)
    assert result == pytest.approx(401e-9 - dac.STEP_AT, abs=dac.STEP)


def test_output_not_at_code_zero_before_the_step_fails():
    with pytest.raises(spice.SimulationError, match="before the step"):
        dac.settling(settle_table(30e-9), VDD, LOW + 2 * LSB, HIGH, LSB)


def test_unsettled_output_fails():
    with pytest.raises(spice.SimulationError, match="not settled"):
        dac.settling(settle_table(150e-9), VDD, LOW, HIGH, LSB)


def test_output_that_never_moves_fails():
    table = settle_table(30e-9)
    table["v(int)"] = np.full(table["time"].size, HIGH)
    with pytest.raises(spice.SimulationError, match="never left"):
        dac.settling(table, VDD, HIGH, HIGH, LSB)


def test_second_code_edge_fails():
    table = settle_table(30e-9)
    table["v(code5)"][(table["time"] > 300e-9) & (table["time"] < 310e-9)] = 0.0
    with pytest.raises(ValueError, match="code5 crosses 0.9 2 times, expected once"):
        dac.settling(table, VDD, LOW, HIGH, LSB)


def test_code_that_never_rises_fails():
    table = settle_table(30e-9)
    table["v(code5)"] = np.zeros(table["time"].size)
    with pytest.raises(ValueError, match="code5 crosses 0.9 0 times, expected once"):
        dac.settling(table, VDD, LOW, HIGH, LSB)


def test_step_at_the_first_sample_fails():
    table = settle_table(30e-9, step_at=0.0)
    with pytest.raises(spice.SimulationError, match="first sample"):
        dac.settling(table, VDD, LOW, HIGH, LSB)


def wake_table(tau):
    table = settle_table(tau)
    x = np.clip(table["time"] - dac.STEP_AT, 0, None)
    return {"time": table["time"], "v(preset)": table.pop("v(code5)"), "v(int)": HIGH * (1 - np.exp(-x / tau))}


@pytest.mark.parametrize("tau", [30e-9, 60e-9])
def test_wake_from_an_empty_plate(tau):
    expected = tau * math.log(HIGH / LSB)
    result = dac.settling(wake_table(tau), VDD, 0.0, HIGH, LSB, "preset")
    assert result == pytest.approx(expected, abs=dac.STEP)


def test_wake_without_preset_trace_fails():
    table = wake_table(30e-9)
    del table["v(preset)"]
    with pytest.raises(spice.SimulationError, match=r"lacks v\(preset\)"):
        dac.settling(table, VDD, 0.0, HIGH, LSB, "preset")


def test_wake_keyed_to_code5_fails():
    with pytest.raises(spice.SimulationError, match=r"lacks v\(code5\)"):
        dac.settling(wake_table(30e-9), VDD, 0.0, HIGH, LSB)


def test_missing_column_fails():
    table = settle_table(30e-9)
    del table["v(int)"]
    with pytest.raises(spice.SimulationError, match=r"lacks v\(int\)"):
        dac.settling(table, VDD, LOW, HIGH, LSB)


# =============================================================================
# Decks
# =============================================================================
def test_sweep_and_step_share_one_deck():
    deck = dac.sweep_deck(VDD)
    control = deck.split(".control")[1]
    assert control.count("\nop\n") == dac.CODES + 1
    assert control.index("print dac_off") < control.index(f"tran {dac.STEP:g} {dac.STOP:g} 0")
    assert f"alter vpre dc = {VDD}" in control.split("print dac_off")[1]
    for bit in range(dac.BITS):
        assert f"vc{bit} c{bit}_in 0 dc 0 {dac.rising(VDD)}" in deck
    assert ".options noopiter" in deck.split(".control")[0]


def test_wake_runs_as_long_as_asked():
    assert f"tran {dac.STEP:g} {dac.STOP:g} 0" in dac.wake_deck(VDD, dac.STOP)
    assert f"tran {dac.STEP:g} {dac.WAKE_STOP:g} 0" in dac.wake_deck(VDD)
