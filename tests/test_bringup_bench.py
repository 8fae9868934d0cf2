# =============================================================================
# test_bringup_bench.py  Verdict of the driver bring-up bench
# =============================================================================
import bringup


def test_pending_rows_read(tmp_path):
    path = tmp_path / "pending"
    path.write_text("driver   not built\nbringup:lock_timeout  returned PLL_OK after 3 reads\n"
                    "koupresetpll:spec:power  high\n")
    assert bringup.pending_cases(path) == {"lock_timeout": "returned PLL_OK after 3 reads"}


def test_all_passed():
    lines, status = bringup.verdict([("cold_start", None), ("bad_arguments", None)], {})
    assert lines == ["cold_start: passed", "bad_arguments: passed", "2 passed, 0 failed"]
    assert status == 0


def test_failure_fails_unless_listed():
    cases = [("cold_start", None), ("lock_timeout", "returned PLL_OK\nmore")]
    lines, status = bringup.verdict(cases, {})
    assert lines[1] == "lock_timeout: failed (returned PLL_OK)" and lines[-1] == "1 passed, 1 failed"
    assert status == 1
    lines, status = bringup.verdict(cases, {"lock_timeout": "returned PLL_OK"})
    assert "listed on signoff/pending" in lines[1] and lines[-1] == "1 passed, 1 failed"
    assert status == 0


def test_stale_rows_fail():
    _, status = bringup.verdict([("cold_start", None)], {"cold_start": "old failure"})
    assert status == 1
    _, status = bringup.verdict([("cold_start", None)], {"renamed_case": "old failure"})
    assert status == 1
