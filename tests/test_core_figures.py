# =============================================================================
# test_core_figures.py  Known-answer checks of the core bench
# =============================================================================
import pytest

import core
import spice


def test_smallest_swing_over_both_bands():
    bands = {0: [dict(swing=1.2), dict(swing=1.1)], 15: [dict(swing=0.95), dict(swing=1.3)]}
    assert core.smallest_swing(bands) == pytest.approx(0.95)
    assert core.smallest_swing(dict(reversed(bands.items()))) == pytest.approx(0.95)


def test_no_runs_fail():
    with pytest.raises(spice.SimulationError, match="no held runs"):
        core.smallest_swing({0: [], 15: []})
