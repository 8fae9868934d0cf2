# =============================================================================
# test_crossings.py  Figures and verdicts of the crossing report
# =============================================================================
import pytest

import crossings
import spice

SPAN = {"name": "dac_span", "figure": "dac.dac_vmax_v", "min": 1.30, "max": 1.35, "unit": "V"}
FLOOR = {"name": "dac_reach", "figure": "dac.dac_vmax_v", "min": 1.30}
CEILING = {"name": "bias_start", "figure": "bias.bias_start_us", "max": 0.2}
CROSSING = [{"name": "ss_cold_low", "process": "ss", "vdd": 1.71, "temp": -40, "res": "high"}]


# =============================================================================
# Figures
# =============================================================================
def test_printed_figures_are_read():
    values = crossings.figures("ngspice noise\ndac_vmax_v = 1.3074\ndac_off_ua = 7e-4\n")
    assert values == {"dac_vmax_v": pytest.approx(1.3074), "dac_off_ua": pytest.approx(7e-4)}


def test_log_without_figures_fails_with_its_last_line():
    with pytest.raises(spice.SimulationError, match="ib_dac still moves"):
        crossings.figures("bias: ib_dac still moves at the end of the run\n\n")


def test_empty_log_fails():
    with pytest.raises(spice.SimulationError, match="printed nothing"):
        crossings.figures("")


# =============================================================================
# Verdicts
# =============================================================================
@pytest.mark.parametrize("value, expected", [(1.29, "missed"), (1.32, "held"), (1.36, "missed")])
def test_both_bounds(value, expected):
    assert crossings.verdict(SPAN, {"dac_vmax_v": value}) == expected


@pytest.mark.parametrize("row, value, expected", [(FLOOR, 1.31, "held"), (FLOOR, 1.29, "missed"),
                                                  (CEILING, 0.19, "held"), (CEILING, 0.21, "missed")])
def test_single_bound(row, value, expected):
    name = row["figure"].split(".")[1]
    assert crossings.verdict(row, {name: value}) == expected


def test_absent_figure_is_not_measured():
    assert crossings.verdict(SPAN, {"dac_vmin_v": 0.37}) == "not measured"


def test_limit_text():
    assert crossings.limit(SPAN) == "at least 1.3 and at most 1.35 V"
    assert crossings.limit(CEILING) == "at most 0.2"


# =============================================================================
# Configuration files
# =============================================================================
def test_rows_keep_file_order(tmp_path):
    first, second = tmp_path / "a.toml", tmp_path / "b.toml"
    first.write_text('[[spec]]\nname = "late"\nfigure = "dac.x"\nmax = 1\n')
    second.write_text('[[spec]]\nname = "early"\nfigure = "dac.y"\nmin = 0\n')
    assert [row["name"] for row in crossings.rows((first, second))] == ["late", "early"]
    assert [row["name"] for row in crossings.rows((second, first))] == ["early", "late"]


def test_row_without_limit_fails(tmp_path):
    path = tmp_path / "a.toml"
    path.write_text('[[spec]]\nname = "loose"\nfigure = "dac.x"\n')
    with pytest.raises(spice.SimulationError, match="loose"):
        crossings.rows((path,))


def test_configuration_without_corners_fails(tmp_path):
    path = tmp_path / "c.toml"
    path.write_text('kind = "models"\n')
    with pytest.raises(spice.SimulationError, match="no corner"):
        crossings.corners(path)


def test_project_crossings_are_read():
    names = [corner["name"] for corner in crossings.corners()]
    assert names == ["ss_cold_low", "ff_hot_low", "ff_passive_high", "ss_passive_low"]


# =============================================================================
# Document
# =============================================================================
def test_failed_run_is_printed_as_failed():
    text = crossings.render("2026-01-01", "abc", CROSSING, {"dac": {"ss_cold_low": "exited with 1"}}, [SPAN])
    assert "failed: exited with 1" in text


def test_missed_row_is_printed():
    results = {"dac": {"ss_cold_low": {"dac_vmax_v": 1.25}}}
    text = crossings.render("2026-01-01", "abc", CROSSING, results, [SPAN])
    assert "dac_span (at least 1.3 and at most 1.35 V) missed" in text
    assert "dac_vmax_v = 1.25" in text
