# =============================================================================
# hold.py  Band curves at the temperature ends of the hold ramp
# =============================================================================
import numpy as np

import vco
from model import drift
from model.control_rules import BANDS, MID_CODE

GRID = np.linspace(*vco.WINDOW, 9)      # vctrl of each band curve (V)

# Start and end of each ramp, as names of the ramp's conditions
RAMPS = {
    "1v71_cold_hot": ("low_cold", "low_hot"),
    "1v71_hot_cold": ("low_hot", "low_cold"),
    "1v89_cold_hot": ("high_cold", "high_hot"),
    "1v89_hot_cold": ("high_hot", "high_cold"),
}


class BandCurves:
    """Frequency on GRID of each band asked for at one condition, one deck a band."""

    def __init__(self, condition):
        self.condition, self.curves = condition, {}

    def __call__(self, band):
        if band not in self.curves:
            condition = self.condition
            points = vco.run_band(condition.header, condition.netlist, condition.folder, band, GRID, condition.vdd)
            self.curves[band] = np.array([point["f"] for point in points])
        return self.curves[band]


def neighbours(counted, band):
    """Bench frequency at MID_CODE of the faster and the slower band, None past either end."""
    return tuple(counted.bench_frequency(other, MID_CODE) if 0 <= other < BANDS else None
                 for other in (band - 1, band + 1))


def hold_stage(counted, phases):
    """Worst window margin of each ramp over the bands that the search keeps at its start.

    counted holds the CountedCurves of each end by the names in RAMPS. Only
    the searched bands are run on GRID, at the start and at the end.
    """
    grids = {name: BandCurves(curves.condition) for name, curves in counted.items()}
    searched = {name: drift.searched_bands(curves, phases) for name, curves in counted.items()}
    results = {}
    for ramp, (start, end) in RAMPS.items():
        for band in searched[start]:
            ratios = drift.lock_ratios(counted[start].bench_frequency(band, MID_CODE), *neighbours(counted[start], band))
            found = drift.hold_ramp(GRID, grids[start](band), grids[end](band),
                                    float(counted[start].levels[MID_CODE]), ratios)
            if ramp not in results or found["margin"] < results[ramp]["margin"]:
                results[ramp] = dict(found, band=band)
    return results
