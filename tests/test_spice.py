# =============================================================================
# test_spice.py  Result parsing and failure checks of the ngspice runner
# =============================================================================
import re

import numpy as np
import pytest

import spice

# trimmed from an ngspice-45 batch log
LOG = """
Circuit: * meas test

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 1038

  Measurements for Transient Analysis

trise               =   1.74357e-09
tfall               =   6.12000e-09 targ=   6.12000e-09 trig=   0.00000e+00

q = 3.000000e+00
Total analysis time (seconds) = 0.00763717
"""


# =============================================================================
# parse
# =============================================================================
def test_parse_reads_measures_and_prints():
    values = spice.parse(LOG, wanted=("trise", "tfall", "q"))
    assert values["trise"] == pytest.approx(1.74357e-9)
    assert values["tfall"] == pytest.approx(6.12e-9)
    assert values["q"] == 3.0
    assert "total" not in values


@pytest.mark.parametrize("text, expected", [
    ("x = 5", 5.0),
    ("x = -1.5e-3", -1.5e-3),
    ("x = +.25", 0.25),
    ("x = 2.", 2.0),
    ("x=7E+02", 700.0),
    ("   x   =   1e9  Hz", 1e9),
])
def test_parse_number_forms(text, expected):
    assert spice.parse(text)["x"] == pytest.approx(expected)


@pytest.mark.parametrize("text", [
    "x = failed",
    "x = nan",
    "x = 1.5ns",
    "v(out) = 1.0",
    "2x = 1.0",
])
def test_parse_skips_lines_without_a_plain_number(text):
    assert spice.parse(text) == {}


def test_parse_lowercases_names_and_keeps_the_last():
    values = spice.parse("Kvco_Hz = 1e8\nkvco_hz = 2e8\n", wanted=("KVCO_HZ",))
    assert values == {"kvco_hz": 2e8}


def test_parse_names_every_missing_value():
    with pytest.raises(spice.SimulationError, match="not printed: tdelay, power_mw"):
        spice.parse(LOG, wanted=("trise", "tdelay", "power_mw"))


# =============================================================================
# check
# =============================================================================
def test_check_passes_a_clean_log():
    spice.check(LOG, "clean.log")


@pytest.mark.parametrize("line", [
    "Error: measure  tnever  when(WHEN) : out of interval",
    "Error: measure  m1  trig(TARG) : out of interval\n"
    " .meas tran m1 trig v(b) val=0.5 rise=1 targ v(b) val=0.5 rise=9 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: trouble with node",
    "doAnalyses: iteration limit reached",
    "Warning: source stepping failed",
    "Could not find include file /tmp/missing.spice",
    "Error on line 12 : unknown subckt: xcp",
    "simulation(s) aborted",
    "Error: no such vector v(outp)",
])
def test_check_raises_on_fatal_lines(line):
    with pytest.raises(spice.SimulationError, match="run.log"):
        spice.check(LOG + line + "\n", "run.log")


def test_check_accepts_a_figure_named_error():
    spice.check("error_ps = 3.0\n", "run.log")


def test_check_raises_on_a_failed_param_measure():
    with pytest.raises(spice.SimulationError):
        spice.check("Undefined parameter [m2]\n Expression err: m2*2}\nCannot compute substitute\n"
                    "m6                  =   failed\n", "run.log")


def test_check_accepts_a_singular_matrix_warning_that_gmin_stepping_clears():
    spice.check("Warning: singular matrix:  check node out\n"
                "Note: Starting dynamic gmin stepping\n"
                "Note: Dynamic gmin stepping completed\n", "run.log")


def test_check_accepts_a_gmin_failure_that_source_stepping_clears():
    spice.check("Warning: Dynamic gmin stepping failed\n"
                "Note: Starting source stepping\n"
                "Note: Source stepping completed\n", "run.log")


# =============================================================================
# Waveform files
# =============================================================================
def test_read_table_names_the_columns(tmp_path):
    path = tmp_path / "settle.dat"
    rows = np.column_stack([np.arange(20.0), 2 * np.arange(20.0), 3 * np.arange(20.0)])
    np.savetxt(path, rows, header="time v(int) v(code5)", comments="")
    table = spice.read_table(path)
    assert np.allclose(table["v(code5)"], 3 * np.arange(20.0))
    assert np.allclose(table["time"], np.arange(20.0))


@pytest.mark.parametrize("rows, message", [("0 1 2\n" * 5, "5 rows"),
                                           ("0 1\n" * 20, "2 columns under 3 names"),
                                           ("0 1 nan\n" * 20, "non-finite")])
def test_read_table_rejects_unusable_tables(tmp_path, rows, message):
    path = tmp_path / "bias.dat"
    path.write_text("time v(en) i(vm_cp)\n" + rows)
    with pytest.raises(spice.SimulationError, match=message):
        spice.read_table(path)


def test_read_table_rejects_a_missing_file(tmp_path):
    with pytest.raises(spice.SimulationError, match="was not written"):
        spice.read_table(tmp_path / "absent.dat")


def test_read_pairs_drops_repeated_time_points(tmp_path):
    t = np.array([0.0, 1.0, 1.0, 2.0, 3.0])
    path = tmp_path / "pairs.txt"
    np.savetxt(path, np.column_stack([t, 2 * t, t, -t]))
    time, (double, negative) = spice.read_pairs(path, 2, rows=4)
    assert np.allclose(time, [0, 1, 2, 3])
    assert np.allclose(double, [0, 2, 4, 6]) and np.allclose(negative, [0, -1, -2, -3])


def test_bench_main_exits_non_zero_on_a_failed_simulation(capsys):
    def failing():
        raise spice.SimulationError("run.log: Error: no such vector v(outp)")
    with pytest.raises(SystemExit) as stop:
        spice.bench_main("vco", failing)
    assert stop.value.code == 1
    assert "vco: run.log" in capsys.readouterr().err


def test_simulate_records_its_own_cpu_time(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n")
    output = spice.simulate(deck, tmp_path / "divider.log", tmp_path)
    assert re.search(r"v\(b\) = 5\.0+e-01", output)
    assert spice.CPU_SECONDS["divider"] >= 0.0
