# =============================================================================
# test_logic_cases.py  Reading the block runs behind tests/cases
# =============================================================================
import pytest

import logic_cases
import spice


def test_dac_levels_in_code_order(tmp_path):
    lines = [f"dac_code_{code} = {0.35 + code / 63:.6e}" for code in reversed(range(64))]
    (tmp_path / "sweep.log").write_text("\n".join(lines) + "\n")
    levels = logic_cases.dac_levels(tmp_path)
    assert levels[0] == pytest.approx(0.35) and levels[63] == pytest.approx(1.35)
    assert levels[32] == pytest.approx(0.35 + 32 / 63, rel=1e-6)


def test_dac_levels_missing_code_fails(tmp_path):
    lines = [f"dac_code_{code} = 0.5" for code in range(63)]
    (tmp_path / "sweep.log").write_text("\n".join(lines) + "\n")
    with pytest.raises(spice.SimulationError):
        logic_cases.dac_levels(tmp_path)


def test_band_points_missing_run_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        logic_cases.band_points(tmp_path)
