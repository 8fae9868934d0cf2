#!/usr/bin/env python3
# =============================================================================
# core.py  Tank swing of the drawn oscillator core
# =============================================================================
import pathlib
import sys

BENCHES = pathlib.Path(__file__).resolve().parent
sys.path[:0] = [str(BENCHES), str(BENCHES.parent / "layout")]

import merge                        # noqa: E402
import spice                        # noqa: E402
import vco                          # noqa: E402

EDGE_BANDS = (0, vco.BANDS - 1)


def merged_netlist(netlist, folder):
    """The extracted core with its parallel fingers as one device each, every
    parasitic capacitor kept. Magic's 384 devices run about 25 times slower."""
    try:
        text = merge.merge(pathlib.Path(netlist).read_text())
    except merge.NetlistError as error:
        raise spice.SimulationError(f"{netlist}: {error}") from None
    path = pathlib.Path(folder) / "cells_merged.spice"
    path.write_text(text)
    return path


def smallest_swing(bands):
    """Smallest differential peak over the held runs of the edge bands."""
    points = [point for runs in bands.values() for point in runs]
    if not points:
        raise spice.SimulationError("no held runs")
    return min(point["swing"] for point in points)


def main():
    header, netlist, folder = spice.signoff_paths()
    _, vdd, _ = spice.corner()
    points = [(band, vctrl, vdd) for band in EDGE_BANDS for vctrl in vco.WINDOW]
    merged = merged_netlist(netlist, folder)
    slow = vco.sweep_start(header, merged, folder, vdd)
    found = vco.run_points(header, merged, folder, "core_edges", points, slow=slow)
    bands = {band: [point for (owner, _, _), point in zip(points, found) if owner == band]
             for band in EDGE_BANDS}
    for band, runs in bands.items():
        for point in runs:
            print(f"# band {band} at {point['vctrl']:g} V: {point['f'] / 1e9:.4f} GHz, "
                  f"differential peak {point['swing']:.3f} V")
    print(f"swing_v = {smallest_swing(bands):.3f}")


if __name__ == "__main__":
    spice.bench_main("core", main)
