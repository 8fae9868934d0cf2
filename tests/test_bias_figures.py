# =============================================================================
# test_bias_figures.py  Known-answer checks of the bias bench's start-up figures
# =============================================================================
import math

import numpy as np
import pytest

import bias
import spice

VDD = 1.8
EN_AT = 21e-9                       # half-supply crossing of en
FINALS = {"i(vm_cp)": 20e-6, "i(vm_dac)": 21e-6, "i(vm_vco)": 100e-6, "i(vm_buf)": 95e-6}


def start_up(taus, overshoot=None, stop=bias.STOP, standby=-50e-9):
    """Each output rises as a single pole from en, tau given per column."""
    time = np.arange(0, stop + bias.STEP / 2, bias.STEP)
    table = {"time": time,
             "v(en)": np.interp(time, [EN_AT - 50e-12, EN_AT + 50e-12], [0, VDD]),
             "i(vcore)": np.where(time < EN_AT, standby, -0.4e-3)}
    x = np.clip(time - EN_AT, 0, None)
    for column, final in FINALS.items():
        current = final * (1 - np.exp(-x / taus.get(column, 5e-9)))
        if overshoot and column in overshoot:
            current = np.where(x > 0, final * (1 + 0.3 * np.exp(-x / overshoot[column])), 0)
        table[column] = current
    return table


def test_single_pole_start_up_and_currents():
    result = bias.figures(start_up({"i(vm_vco)": 20e-9}), VDD)
    assert result["bias_start_us"] == pytest.approx(20e-3 * math.log(20), abs=0.3e-3)
    assert result["ib_cp_ua"] == pytest.approx(20.0, rel=1e-6)
    assert result["ib_dac_ua"] == pytest.approx(21.0, rel=1e-6)
    assert result["ib_vco_ua"] == pytest.approx(100.0, rel=1e-6)
    assert result["ib_buf_ua"] == pytest.approx(95.0, rel=1e-6)
    assert result["standby_ua"] == pytest.approx(0.05, rel=1e-9)


@pytest.mark.parametrize("slow, fast", [("i(vm_cp)", "i(vm_buf)"), ("i(vm_buf)", "i(vm_cp)")])
def test_slowest_output_sets_the_start_time(slow, fast):
    result = bias.figures(start_up({slow: 40e-9, fast: 25e-9}), VDD)
    assert result["bias_start_us"] == pytest.approx(40e-3 * math.log(20), abs=0.3e-3)


def test_overshoot_counts_until_it_returns():
    # 30 % above final decays to 5 % after tau ln 6
    result = bias.figures(start_up({}, overshoot={"i(vm_dac)": 30e-9}), VDD)
    assert result["bias_start_us"] == pytest.approx(30e-3 * math.log(6), abs=0.3e-3)


def test_output_that_stays_off_fails():
    table = start_up({})
    table["i(vm_dac)"] = np.zeros(table["time"].size)
    with pytest.raises(spice.SimulationError, match="ib_dac carries"):
        bias.figures(table, VDD)


def test_output_still_moving_at_the_end_fails():
    with pytest.raises(spice.SimulationError, match="ib_buf still moves"):
        bias.figures(start_up({"i(vm_buf)": 400e-9}), VDD)


def test_second_enable_edge_fails():
    table = start_up({})
    table["v(en)"][(table["time"] > 300e-9) & (table["time"] < 310e-9)] = 0.0
    with pytest.raises(ValueError, match="en crosses 0.9 2 times, expected once"):
        bias.figures(table, VDD)


def test_short_run_fails():
    with pytest.raises(spice.SimulationError, match="ends at 500.0 ns, before 800 ns"):
        bias.figures(start_up({}, stop=500e-9), VDD)


def test_bench_run_reads_as_the_long_one():
    taus = {"i(vm_vco)": 20e-9}
    short = bias.figures(start_up(taus, stop=bias.BENCH_STOP), VDD, bias.BENCH_STOP)
    assert short == pytest.approx(bias.figures(start_up(taus), VDD), rel=1e-5)


def test_bench_deck_stops_at_its_own_length():
    assert f"tran {bias.STEP:g} {bias.BENCH_STOP:g} 0 {bias.STEP:g}" in bias.bench("", bias.BENCH_STOP)
    assert f"tran {bias.STEP:g} {bias.STOP:g} 0 {bias.STEP:g}" in bias.bench("")


def test_missing_column_fails():
    table = start_up({})
    del table["i(vm_vco)"]
    with pytest.raises(spice.SimulationError, match=r"lacks i\(vm_vco\)"):
        bias.figures(table, VDD)


def test_smoothing_keeps_a_ramp_and_removes_ringing():
    time = np.arange(0, 100e-9, bias.STEP)
    ramp = 1e6 * time
    ringing = ramp + 1e-3 * (-1.0) ** np.arange(time.size)
    inside = (time > 5e-9) & (time < 95e-9)

    # an even window of 16 resampled points centres half a point early
    lag = bias.STEP / 8
    assert np.allclose(bias.smooth(time, ramp)[inside], 1e6 * (time[inside] - lag), atol=1e-9)
    assert np.allclose(bias.smooth(time, ringing)[inside], 1e6 * (time[inside] - lag), atol=1e-4)



def flat_ends(currents, drift=0.0):
    values = {f"vco_end{index}": current for index, current in enumerate(currents)}
    values.update({f"vco_early{index}": current * (1 + drift) for index, current in enumerate(currents)})
    return values


def test_flatness_is_range_over_mean():
    assert bias.flatness(flat_ends([99e-6, 101e-6, 100e-6, 102e-6])) == pytest.approx(100 * 3 / 100.5, rel=1e-9)


def test_flatness_needs_every_end():
    values = flat_ends([1e-4] * 4)
    del values["vco_end3"]
    with pytest.raises(spice.SimulationError, match="lacks vco_end3"):
        bias.flatness(values)


def test_flatness_of_a_dead_output_fails():
    with pytest.raises(spice.SimulationError, match="ib_vco at the ends"):
        bias.flatness(flat_ends([1e-4, 1e-4, 0.0, 1e-4]))


def test_flatness_of_a_moving_output_fails():
    assert bias.flatness(flat_ends([1e-4] * 4, drift=0.0009)) == 0
    with pytest.raises(spice.SimulationError, match="still moves at 1.71 V and -40 C"):
        bias.flatness(flat_ends([1e-4] * 4, drift=0.002))


def test_flat_deck_starts_each_end_from_standby():
    deck = bias.flat_bench("")
    for index, (vdd, temp) in enumerate(bias.ends.FOUR):
        assert (f"alterparam vdd={vdd:g}\nreset\noption temp={temp:g}\n"
                f"tran {bias.FLAT_STEP:g} {bias.FLAT_STOP:g} 0 {bias.FLAT_STEP:g}\n"
                f"meas tran vco_early{index} avg i(vm_vco) from=1.8e-07 to=2.2e-07\n"
                f"meas tran vco_end{index} avg i(vm_vco) from=2.2e-07 to=2.6e-07") in deck
    assert "vin    en_in 0 pwl(0 0 2e-08 0 2.01e-08 {vdd})" in deck
    assert sorted(bias.ends.FOUR) == [(1.71, -40.0), (1.71, 105.0), (1.89, -40.0), (1.89, 105.0)]


def test_vco_settles_to_half_a_percent():
    result = bias.figures(start_up({"i(vm_vco)": 20e-9}), VDD)
    assert result["vco_settle_us"] == pytest.approx(20e-3 * math.log(200), abs=0.3e-3)
