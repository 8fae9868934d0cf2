# =============================================================================
# test_pfdcp_figures.py  Known-answer checks of the pfdcp bench's figures
# =============================================================================
import json
import math
import pathlib

import numpy as np
import pytest

import pfdcp
import spice

VDD = 1.8
RESET = 200e-12
RAMP = 20e-12
GRID = 2e-12
OFFSETS, LAST = pfdcp.expand(pfdcp.SCHEDULE)
CUT_CASE = pathlib.Path(__file__).resolve().parent / "cases" / "pfdcp_cut_ss.json"


def pulse(t, rise, fall):
    """A PWL pulse whose half-supply crossings fall exactly at rise and fall."""
    return np.interp(t, [rise - RAMP / 2, rise + RAMP / 2, fall - RAMP / 2, fall + RAMP / 2],
                     [0, VDD, VDD, 0], left=0, right=0)


def held(up_current=200e-6, down_current=200e-6, leak=0.0, skew=0.0, late_fb=0.0, late_reset=0.0, drop=None):
    """PFD inputs and pump waves over the schedule: up on at ref, dn on at fb, both off after reset.

    skew delays both dn edges and late_reset the dn fall alone; late_fb delays
    the fb input and the dn rise with it, as a slow input buffer would; drop
    removes one pulse as (name, cycle).
    """
    stop = pfdcp.window(len(OFFSETS) - 1)[1] + 0.5e-9
    t = np.arange(0, stop, GRID)
    wave = {name: np.zeros(t.size) for name in ("up", "dn", "ref", "fb")}
    for cycle, offset in enumerate(OFFSETS):
        ref = pfdcp.START + cycle * pfdcp.PERIOD
        fb = ref + offset + late_fb
        off = max(ref, fb) + RESET
        for name, rise in (("ref", ref), ("fb", fb)):
            if drop != (name, cycle):
                wave[name] += pulse(t, rise, rise + pfdcp.PERIOD / 2)
        if drop != ("up", cycle):
            wave["up"] += pulse(t, ref, off)
        if drop != ("dn", cycle):
            wave["dn"] += pulse(t, fb + skew, off + skew + late_reset)
    wave["i"] = (up_current * wave["up"] - down_current * wave["dn"]) / VDD + leak
    return t, wave


# =============================================================================
# Schedule
# =============================================================================
def test_schedule_and_windows():
    assert OFFSETS == [0.0, 0.0, -40e-12, 40e-12, -1.5e-9, 1.5e-9]
    assert LAST == {0.0: 1, -40e-12: 2, 40e-12: 3, -1.5e-9: 4, 1.5e-9: 5}
    start, stop = pfdcp.window(3)
    assert start == pytest.approx(pfdcp.START + 3 * pfdcp.PERIOD - pfdcp.LEAD)
    assert stop - start == pytest.approx(pfdcp.PERIOD)


def test_samples_run_the_null_cycles_alone():
    offsets, last = pfdcp.expand(pfdcp.NULL_SCHEDULE)
    assert offsets == [0.0, 0.0, -40e-12, 40e-12]
    assert last == {0.0: 1, -40e-12: 2, 40e-12: 3}
    assert pfdcp.held_stop(offsets, last) == pytest.approx(pfdcp.window(3)[1] + pfdcp.MAX_STEP)


def test_shifts_delay_ref_for_an_early_fb_and_stretch_fb_for_a_late_one():
    ref, fb = pfdcp.shifts(OFFSETS, -0.5e-9)
    assert ref == pytest.approx([0, 0, 40e-12, 0, 1.5e-9, 0], abs=1e-18)
    assert fb == pytest.approx([0, 0.5e-9, 0.5e-9, 0.54e-9, 0.5e-9, 2.0e-9], abs=1e-18)


def clock_edges(text):
    """Times where the PWL clock starts each edge, from its source line."""
    values = text[text.index("pwl(") + 4:text.rindex(")")].split()
    points = list(zip(map(float, values[0::2]), values[1::2]))
    return np.array([t for (t, level), (_, after) in zip(points, points[1:]) if level != after])


def test_divider_clock_holds_each_shift_near_its_ref_edge():
    shifts = [0.0, 0.3e-9, 0.3e-9, 0.34e-9, 0.3e-9, 1.8e-9]
    stop = pfdcp.held_stop(OFFSETS, LAST)
    edges = clock_edges(pfdcp.divider_clock(shifts, stop))
    plain = clock_edges(pfdcp.divider_clock([0.0] * len(shifts), stop))
    assert plain[0] == pytest.approx(pfdcp.FB_CLOCK_START)
    assert np.diff(plain) == pytest.approx(pfdcp.FB_CLOCK / 2)
    count = min(len(edges), len(plain))
    edges, plain = edges[:count], plain[:count]
    for cycle, shift in enumerate(shifts[pfdcp.FIRST_REF:], start=pfdcp.FIRST_REF):
        ref = pfdcp.START + cycle * pfdcp.PERIOD
        near = (plain >= ref - pfdcp.FLAT_BEFORE) & (plain <= ref + pfdcp.FLAT_AFTER)
        assert near.sum() >= 2
        assert edges[near] - plain[near] == pytest.approx(shift, abs=1e-15)
    assert np.diff(edges).min() >= pfdcp.SHORTEST_HALF
    assert edges.max() < stop


def test_divider_clock_refuses_a_clock_faster_than_div4_takes():
    with pytest.raises(spice.SimulationError, match="half period"):
        pfdcp.divider_clock([0.0, -1.5e-9, -1.5e-9], 20e-9)


def test_ref_starts_in_the_cycle_after_the_clear():
    text = pfdcp.inputs(OFFSETS, pfdcp.held_stop(OFFSETS, LAST), 0.0, pfdcp.REF_DRIVER)
    line = next(line for line in text.splitlines() if line.startswith("vref "))
    rises = clock_edges(line)[0::2]
    assert rises[0] == pytest.approx(pfdcp.START + pfdcp.FIRST_REF * pfdcp.PERIOD)
    assert len(rises) == len(OFFSETS) - pfdcp.FIRST_REF
    assert f"ref {pfdcp.REF_DRIVER}" in text and "xcount fb rst cnt_clk" in text


# =============================================================================
# One window end
# =============================================================================
def test_matched_pump_with_leak_has_the_known_null():
    # charge a cycle is I * offset + leak * period, so it nulls at -leak * period / I
    t, wave = held(leak=1e-6)
    end = pfdcp.held_end(t, wave, LAST, VDD / 2)
    assert end["null"] == pytest.approx(-1e-6 * pfdcp.PERIOD / 200e-6, rel=1e-3)
    assert end["zero"] == pytest.approx(1e-6 * pfdcp.PERIOD, rel=1e-3)
    assert end["up"] == pytest.approx(201e-6, rel=1e-6)
    assert end["dn"] == pytest.approx(199e-6, rel=1e-6)
    assert end["width"] == pytest.approx(RESET, abs=0.1e-12)
    assert end["skew"] == pytest.approx(0, abs=0.1e-12)


def test_mismatched_pump_null_and_currents():
    # slopes differ either side of zero, so the line through the two null
    # cycles has slope (up + dn) / 2 and meets zero offset at the charge
    # (up - dn) * (reset + 20 ps)
    up, down = 220e-6, 180e-6
    t, wave = held(up, down)
    end = pfdcp.held_end(t, wave, LAST, VDD / 2)
    zero = (up - down) * (RESET + 20e-12)
    assert end["zero"] == pytest.approx(zero, rel=1e-3)
    assert end["null"] == pytest.approx(-zero / (0.5 * (up + down)), rel=1e-3)
    assert end["up"] == pytest.approx(up, rel=1e-6)
    assert end["dn"] == pytest.approx(down, rel=1e-6)


def test_skew_and_reset_width():
    t, wave = held(skew=7e-12)
    end = pfdcp.held_end(t, wave, LAST, VDD / 2)
    assert end["skew"] == pytest.approx(7e-12, abs=0.1e-12)
    assert end["width"] == pytest.approx(RESET, abs=0.1e-12)


def test_skew_of_the_falling_edges_alone():
    t, wave = held(late_reset=-9e-12)
    end = pfdcp.held_end(t, wave, LAST, VDD / 2)
    assert end["skew"] == pytest.approx(9e-12, abs=0.1e-12)
    assert end["width"] == pytest.approx(RESET - 4.5e-12, abs=0.1e-12)


@pytest.mark.parametrize("late", [6e-12, -6e-12])
def test_a_late_input_buffer_is_neither_static_phase_nor_skew(late):
    # the null is taken at the PFD pins, so a delay ahead of them moves it not
    t, wave = held(late_fb=late)
    end = pfdcp.held_end(t, wave, LAST, VDD / 2)
    assert end["skew"] == pytest.approx(0, abs=0.1e-12)
    assert end["null"] == pytest.approx(0, abs=0.3e-12)
    assert end["aligned"] == pytest.approx(late, abs=0.1e-12)


def test_sample_ends_have_no_solo_currents():
    offsets, last = pfdcp.expand(pfdcp.NULL_SCHEDULE)
    t, wave = held(leak=1e-6)
    end = pfdcp.held_end(t, wave, last, VDD / 2)
    assert end["up"] is None and end["dn"] is None
    assert end["null"] == pytest.approx(-1e-6 * pfdcp.PERIOD / 200e-6, rel=1e-3)
    result = pfdcp.held_figures([end, end])
    assert "up" not in result and "mismatch" not in result
    assert result["static_phase"] == pytest.approx(1e-6 * pfdcp.PERIOD / 200e-6, rel=1e-3)


def test_solo_currents_at_one_end_only_fail():
    with pytest.raises(spice.SimulationError, match="some ends only"):
        pfdcp.held_figures([dict(LOW, up=None, dn=None), HIGH])


def test_rise_time_of_an_input_pin():
    t = np.arange(0, 20e-9, 1e-12)
    ref = np.interp(t, [8e-9, 8.3e-9], [0, VDD])
    assert pfdcp.rise_time(t, ref, VDD, 1, "ref") == pytest.approx(0.6 * 0.3e-9, abs=2e-12)
    with pytest.raises(spice.SimulationError, match="80 %"):
        pfdcp.rise_time(t, 0.7 * ref, VDD, 1, "ref")


@pytest.mark.parametrize("name, cycle, message", [
    ("up", 2, "cycle 2: up has no rise edge"),
    ("dn", 5, "cycle 5: dn has no rise edge"),
    ("up", 4, "cycle 4: up has no rise edge"),
    ("fb", 2, "cycle 2: fb has no rise edge"),
    ("ref", 3, "cycle 3: ref has no rise edge"),
])
def test_missing_pulse_fails(name, cycle, message):
    t, wave = held(drop=(name, cycle))
    with pytest.raises(spice.SimulationError, match=message):
        pfdcp.held_end(t, wave, LAST, VDD / 2)


def test_swapped_solo_order_fails():
    t, wave = held()
    swapped = {**LAST, pfdcp.SOLO: LAST[-pfdcp.SOLO], -pfdcp.SOLO: LAST[pfdcp.SOLO]}
    with pytest.raises(spice.SimulationError, match="does not lead"):
        pfdcp.held_end(t, wave, swapped, VDD / 2)


def test_garbled_current_fails():
    t, wave = held()
    wave["i"][wave["i"].size // 2] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        pfdcp.held_end(t, wave, LAST, VDD / 2)


# =============================================================================
# Both window ends
# =============================================================================
LOW = dict(null=1.0e-12, zero=-3e-16, up=200e-6, dn=190e-6, width=200e-12, skew=3e-12)
HIGH = dict(null=-2.0e-12, zero=5e-16, up=195e-6, dn=200e-6, width=220e-12, skew=5e-12)


@pytest.mark.parametrize("ends", [[LOW, HIGH], [HIGH, LOW]])
def test_worst_end_is_reported_in_either_order(ends):
    result = pfdcp.held_figures(ends)
    assert result["static_phase"] == pytest.approx(2e-12)
    assert result["charge"] == pytest.approx(5e-16)
    assert result["skew"] == pytest.approx(5e-12)
    assert result["mismatch"] == pytest.approx(200 * 10 / 390)
    assert result["reset"] == pytest.approx(210e-12)
    assert result["up"] == pytest.approx(197.5e-6)
    assert result["dn"] == pytest.approx(195e-6)


@pytest.mark.parametrize("ends", [[LOW, HIGH], [HIGH, LOW]])
def test_worst_charge_keeps_its_sign(ends):
    flipped = [dict(end, zero=-end["zero"], null=-end["null"]) for end in ends]
    result = pfdcp.held_figures(flipped)
    assert result["charge"] == pytest.approx(-5e-16)
    assert result["static_phase"] == pytest.approx(2e-12)


def test_mismatch_of_either_sign_counts():
    result = pfdcp.held_figures([dict(LOW, up=190e-6, dn=200e-6), dict(HIGH, up=200e-6, dn=199e-6)])
    assert result["mismatch"] == pytest.approx(200 * 10 / 390)


@pytest.mark.parametrize("change", [dict(up=-200e-6, dn=200e-6), dict(up=0.0, dn=0.0), dict(up=float("nan"))])
def test_pump_with_no_current_to_compare_fails(change):
    with pytest.raises(spice.SimulationError, match="no pump current to compare at 1.35 V"):
        pfdcp.held_figures([LOW, dict(HIGH, **change)])


@pytest.mark.parametrize("change, mismatch", [(dict(up=200e-6, dn=0.0), 200), (dict(up=0.0, dn=200e-6), 200),
                                              (dict(up=-1e-6, dn=200e-6), 202.01)])
def test_a_dead_pump_side_is_measured_as_full_mismatch(change, mismatch):
    result = pfdcp.held_figures([LOW, dict(HIGH, **change)])
    assert result["mismatch"] == pytest.approx(mismatch, rel=1e-3)


def test_one_end_only_fails():
    with pytest.raises(spice.SimulationError, match="1 held runs"):
        pfdcp.held_figures([LOW])


# =============================================================================
# Lock point and spur
# =============================================================================
def test_null_is_interpolated_to_the_lock_voltage():
    lock = dict(vctrl=0.6, kvco=170e6, band=9, curve=[])
    vlock, kvco, band, null = pfdcp.lock_point(lock, [LOW, HIGH])
    assert (vlock, kvco, band) == (0.6, 170e6, 9)
    assert null == pytest.approx(1e-12 - 3e-12 * 0.25)


@pytest.mark.parametrize("vctrl, kvco", [(0.3, 170e6), (1.4, 170e6), (0.8, 0.0), (0.8, -5e6),
                                         (float("nan"), 170e6), (0.8, float("nan"))])
def test_lock_point_outside_the_window_fails(vctrl, kvco):
    with pytest.raises(spice.SimulationError, match="lock point outside"):
        pfdcp.lock_point(dict(vctrl=vctrl, kvco=kvco, band=9), [LOW, HIGH])


def free_run(ripple, drift=0.0, stop=None):
    t = np.arange(0, stop or pfdcp.free_stop(), 5e-12)
    vctrl = 0.75 + drift * t + ripple * np.sin(2 * math.pi * pfdcp.FREF * t + 0.3)
    return t, {"vctrl": vctrl}


def test_spur_from_the_ripple_at_the_reference():
    ripple, spur = pfdcp.spur_figures(*free_run(500e-6, drift=2e3), 170e6)
    assert ripple == pytest.approx(500e-6, rel=1e-3)
    assert spur == pytest.approx(20 * math.log10(170e6 * 500e-6 / (2 * pfdcp.FREF)), abs=0.01)


def test_spur_doubles_with_gain_and_ripple():
    _, first = pfdcp.spur_figures(*free_run(250e-6), 170e6)
    _, second = pfdcp.spur_figures(*free_run(500e-6), 340e6)
    assert second - first == pytest.approx(40 * math.log10(2), abs=0.01)


def test_flat_control_voltage_fails():
    with pytest.raises(spice.SimulationError, match="no ripple"):
        pfdcp.spur_figures(*free_run(0.0), 170e6)


def test_short_free_run_fails():
    t, wave = free_run(500e-6)
    keep = t < 20e-9
    with pytest.raises(ValueError, match="outside the waveform"):
        pfdcp.spur_figures(t[keep], {"vctrl": wave["vctrl"][keep]}, 170e6)


# =============================================================================
# Waveform files
# =============================================================================
def test_load_reads_the_nine_vectors(tmp_path):
    t = np.linspace(0, 1e-9, 200)
    columns = [t * (k + 1) for k in range(9)]
    path = tmp_path / "held.txt"
    np.savetxt(path, np.column_stack([x for column in columns for x in (t, column)]))
    time, wave = pfdcp.load(path)
    assert np.allclose(time, t)
    assert np.allclose(wave["i"], t) and np.allclose(wave["cp"], 7 * t)
    assert np.allclose(wave["dn"], 3 * t) and np.allclose(wave["fb"], 9 * t)


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("text, message", [("", "unexpected shape"),
                                           ("0 1 2 3\n" * 200, "unexpected shape"),
                                           (" ".join(["1"] * 14) + "\n" * 20, "unexpected shape"),
                                           ("0 x" * 9 + "\n", "held.txt")])
def test_load_rejects_garbled_files(tmp_path, text, message):
    path = tmp_path / "held.txt"
    path.write_text(text)
    with pytest.raises(spice.SimulationError, match=message):
        pfdcp.load(path)


# =============================================================================
# Run length
# =============================================================================
def cut(t, wave, stop):
    keep = t <= stop
    return t[keep], {name: trace[keep] for name, trace in wave.items()}


def test_held_run_ends_after_the_last_solo_edge():
    # the last cycle is the late solo one: fb SOLO after ref, then TAIL
    stop = pfdcp.held_stop(OFFSETS, LAST)
    assert stop == pytest.approx(pfdcp.START + 5 * pfdcp.PERIOD + pfdcp.SOLO + pfdcp.TAIL)
    assert stop < pfdcp.window(5)[1]


def test_held_run_covers_a_null_window_placed_last():
    offsets, last = pfdcp.expand(((0.0, 1), (-pfdcp.SOLO, 1), (pfdcp.SOLO, 1), (-40e-12, 1), (40e-12, 1)))
    assert pfdcp.held_stop(offsets, last) == pytest.approx(pfdcp.window(4)[1] + pfdcp.MAX_STEP)


def test_held_figures_are_the_same_from_the_cut_run():
    t, wave = held(220e-6, 180e-6, leak=1e-6, skew=3e-12)
    full = pfdcp.held_end(t, wave, LAST, VDD / 2)
    short = pfdcp.held_end(*cut(t, wave, pfdcp.held_stop(OFFSETS, LAST)), LAST, VDD / 2)
    assert short == full


def test_held_run_cut_before_the_last_solo_edge_fails():
    t, wave = held()
    with pytest.raises(spice.SimulationError, match="cycle 5: dn has no rise edge"):
        pfdcp.held_end(*cut(t, wave, pfdcp.START + 5 * pfdcp.PERIOD + 1e-9), LAST, VDD / 2)


def test_free_run_ends_after_the_measured_cycles():
    assert pfdcp.free_stop() == pytest.approx(pfdcp.window(pfdcp.SPUR_SKIP + pfdcp.SPUR_CYCLES - 1)[1]
                                              + pfdcp.TAIL)
    long = pfdcp.spur_figures(*free_run(500e-6, drift=2e3, stop=pfdcp.window(7)[1]), 170e6)
    short = pfdcp.spur_figures(*free_run(500e-6, drift=2e3), 170e6)
    assert short == pytest.approx(long, rel=1e-9)


# =============================================================================
# Decks
# =============================================================================
def test_held_deck_alters_the_hold_and_keeps_only_what_is_read():
    text = pfdcp.body(OFFSETS, [(0.35, "held_0.txt"), (1.35, "held_1.txt")], 37.5e-9)
    control = text[text.index(".control"):]
    assert control.count("tran 2p 3.750000e-08 0 2.000e-11") == 2
    assert "alter vhold dc=1.35" in control and "reset" not in control
    assert "save " + " ".join(pfdcp.VECTORS) in control
    assert ".ic" not in text and ".param vh=0.35 rh=1" in text
    assert ".options method=trap noopiter klu" in text
    assert "xvco " not in text


def test_free_deck_starts_the_open_filter_at_the_lock_voltage():
    text = pfdcp.body([1e-12] * 6, [(0.8, "free.txt")], pfdcp.free_stop(), band=9)
    assert ".ic v(cp)={vh} v(int)={vh} v(vctrl)={vh}" in text
    assert ".nodeset v(xvco.xcore.vga)=" in text
    assert f".param vh=0.8 rh={pfdcp.OPEN}" in text
    assert "klu" not in text
    assert "xvco tankp tankn vctrl vdd 0 0 vdd ld_vco 0 vdd 0 vco" in text


def test_free_deck_takes_one_run_only():
    with pytest.raises(spice.SimulationError, match="2 free runs"):
        pfdcp.body([0.0] * 5, [(0.8, "a.txt"), (0.9, "b.txt")], pfdcp.free_stop(), band=9)


def test_saved_vectors_follow_the_load_order():
    names = [name.split("(")[1].rstrip(")") for name in pfdcp.VECTORS]
    assert names == ["vhold", "up", "dn", "upb", "dnb", "vctrl", "cp", "ref", "fb"]


# =============================================================================
# Cut against full length, recorded at ss
# =============================================================================
@pytest.fixture(scope="module")
def cut_case():
    case = json.loads(CUT_CASE.read_text())
    assert "Generated by benches/pfdcp_cases.py" in case["generated"]
    return case


def test_case_holds_every_sample(cut_case):
    names = set(cut_case["full"])
    assert names == set(cut_case["cut"]) == set(cut_case["full_last_delay_s"])
    for prefix in ("ss_sample_", "ss_temp_-40_sample_", "ss_temp_105_sample_"):
        assert {f"{prefix}{index}" for index in range(1, 17)} <= names
    assert "spur_dbc" in cut_case["full"]["ss"] and "static_phase_ps" in cut_case["full"]["ss_sample_3"]


# Two units of each figure's last printed digit. KLU and the earlier first
# edge round the Newton solution differently, which moved 21 figures of the
# 49 ss runs by one or two such units.
NOISE = {"_ps": 0.002, "_fc": 0.0002, "reset_ps": 0.02, "_ua": 0.02, "_pct": 0.002,
         "_dbc": 0.02, "_uv": 0.002, "_per_v": 0.02, "_v": 0.0002}


def noise(figure):
    return NOISE.get(figure) or next(value for end, value in NOISE.items() if figure.endswith(end))


def test_noise_covers_every_printed_figure(cut_case):
    assert noise("reset_ps") == 0.02 and noise("static_phase_135_ps") == 0.002
    for figures in cut_case["full"].values():
        for figure in figures:
            assert noise(figure) > 0


def test_cut_run_prints_the_figures_of_the_full_run(cut_case):
    for name, full in cut_case["full"].items():
        assert set(cut_case["cut"][name]) == set(full), name
        for figure, value in full.items():
            assert cut_case["cut"][name][figure] == pytest.approx(value, abs=noise(figure) + 1e-12), \
                f"{name} {figure}"


def test_worst_samples_of_the_rows_stay(cut_case):
    cut = cut_case["cut"]
    sampled = {name: figures for name, figures in cut.items() if "sample" in name}
    worst = max(sampled, key=lambda name: sampled[name]["static_phase_ps"])
    assert (worst, sampled[worst]["static_phase_ps"]) == ("ss_temp_-40_sample_5", 27.09)
    assert max(cut[f"ss_sample_{index}"]["static_phase_ps"] for index in range(1, 17)) == 23.979
    assert max(figures["skew_ps"] for figures in sampled.values()) == 6.899
    assert min(figures["charge_fc"] for figures in sampled.values()) == -5.3693
    assert cut["ss"]["spur_dbc"] == -76.13


def test_cut_leaves_room_after_the_latest_edge_of_the_full_run(cut_case):
    # The delay is counted from the buffered ref edge, which trails the
    # source edge by about 0.2 ns, so 0.7 ns here leaves 0.5 ns in the run.
    latest = max(cut_case["full_last_delay_s"].values())
    assert pfdcp.SOLO < latest < pfdcp.SOLO + 0.5e-9
    last_ref = pfdcp.START + (len(OFFSETS) - 1) * pfdcp.PERIOD
    assert pfdcp.held_stop(OFFSETS, LAST) - (last_ref + latest) > 0.7e-9
