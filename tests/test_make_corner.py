# =============================================================================
# test_make_corner.py  Corner and temperature checks of make bench
# =============================================================================
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def check_corner(*settings):
    return subprocess.run(["make", "-s", "-C", str(ROOT), "check-corner", *settings],
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("temp", ["27", "0", "-40", "105", "-40.0", "12.5", ""])
def test_temperature_in_range_is_taken(temp):
    result = check_corner(f"TEMP={temp}")
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""


@pytest.mark.parametrize("temp", ["-41", "106", "105.5", "abc", "1e2", "27;true"])
def test_temperature_out_of_range_is_refused(temp):
    result = check_corner(f"TEMP={temp}")
    assert result.returncode != 0
    assert f"TEMP={temp} is not a temperature from -40 to 105 C" in result.stderr


@pytest.mark.parametrize("corner, accepted", [("tt", True), ("ss", True), ("ff", True),
                                              ("sf", False), ("", False)])
def test_corner_names(corner, accepted):
    result = check_corner(f"CORNER={corner}")
    assert (result.returncode == 0) == accepted
    if not accepted:
        assert "use one of: tt ss ff" in result.stderr
