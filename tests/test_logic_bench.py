# =============================================================================
# test_logic_bench.py  Result reading of the logic bench
# =============================================================================
import json

import pytest

import logic

JUNIT = """<testsuites><testsuite name="logic_tests">
<testcase name="cold_start_tt_cold" classname="logic_tests"/>
<testcase name="band_tie_phase_sweep" classname="logic_tests"><failure message="band 8 chosen"/></testcase>
<testcase name="reset_in_every_mode" classname="logic_tests"><error message="crashed"/></testcase>
</testsuite></testsuites>"""


def test_results_names_each_failure(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(JUNIT)
    cases = logic.results(path)
    assert [name for name, _ in cases] == ["cold_start_tt_cold", "band_tie_phase_sweep",
                                           "reset_in_every_mode"]
    assert [message for _, message in cases] == [None, "band 8 chosen", "crashed"]


@pytest.mark.parametrize("text", [None, "<testsuites><testsuite/></testsuites>", "<testsuites>"])
def test_results_missing_or_garbled_fail(tmp_path, text):
    path = tmp_path / "results.xml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(logic.BenchError):
        logic.results(path)


def test_unknown_outputs(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.unknown_outputs(tmp_path)
    (tmp_path / "unknown_outputs.json").write_text(json.dumps({"unknown_outputs": 3}))
    assert logic.unknown_outputs(tmp_path) == 3
    (tmp_path / "unknown_outputs.json").write_text("{}")
    with pytest.raises(logic.BenchError):
        logic.unknown_outputs(tmp_path)


def test_declared_cases_found():
    names = logic.declared("logic_tests")
    assert "reset_in_every_mode" in names and "band_tie_phase_sweep" in names
    assert len(names) == len(set(names))
