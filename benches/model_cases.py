#!/usr/bin/env python3
# =============================================================================
# model_cases.py  Figure inputs of two model bench runs for the tests
# =============================================================================
import argparse
import json
import pathlib
import re
import sys

import numpy as np

BENCHES = pathlib.Path(__file__).resolve().parent
sys.path[:0] = [str(BENCHES), str(BENCHES.parent)]

import measure                      # noqa: E402
import noise                        # noqa: E402
import preset                       # noqa: E402
import spice                        # noqa: E402
import vco                          # noqa: E402

CASES = BENCHES.parent / "tests" / "cases"
FLICKER_POINTS = (1e4, 1e5, 1e6, 1e7)   # offsets at which device flicker is kept (Hz)


# =============================================================================
# Readers
# =============================================================================
def kick_centres(deck):
    """Centres of the charge kicks of an ISF deck, from its ikick PWL."""
    found = re.search(r"(?m)^ikick\s+\S+\s+\S+\s+pwl\(([^)]*)\)", deck.read_text())
    if not found:
        raise spice.SimulationError(f"{deck}: no ikick source")
    times = np.array(found.group(1).split()[0::2], dtype=float)
    rises = times[2::4]
    if rises.size == 0 or (times.size - 1) % 4:
        raise spice.SimulationError(f"{deck}: ikick PWL is not a train of kicks")
    return rises + 0.5 * noise.KICK_WIDTH


def isf_case(folder):
    """Kick centres, tank crossings and stop of an ISF run."""
    kicks = kick_centres(folder / "isf.sp")
    table = spice.read_table(folder / "isf.dat", 1000)
    t = next(iter(table.values()))
    vd = table["v(tankp)"] - table["v(tankn)"]
    return dict(kicks=kicks.tolist(), stop=float(t[-1]),
                rises=measure.crossings(t, vd, 0.0, "rise").tolist(),
                falls=measure.crossings(t, vd, 0.0, "fall").tolist())


def noise_case(folder):
    """White and flicker sources of every frozen phase, by oscillator group."""
    names = sorted(folder.glob("osc_noise_*.dat"))
    if [path.name for path in names] != [f"osc_noise_{k:02d}.dat" for k in range(len(names))] or len(names) < 4:
        raise spice.SimulationError(f"{folder}: frozen phases missing or out of order")
    tables = [spice.read_table(path) for path in names]
    f_table = np.real(next(iter(tables[0].values())))
    spectra = [noise.device_spectra(table) for table in tables]
    sources = noise.oscillator_sources(f_table, spectra, vco.TARGET, np.array(FLICKER_POINTS))
    return {group: dict(white=white.tolist(), flicker=None if flicker is None else flicker.tolist())
            for group, (white, flicker) in sources.items()}


def push_case(folder):
    points = {}
    for name in ("push_low", "push_high"):
        table = spice.read_table(folder / f"{name}.dat", 100)
        table["time"] = next(iter(table.values()))
        points[name] = dict(zip(("f", "i"), noise.push_point(table)))
    return points


def printed_levels(folder, pattern):
    """DAC levels printed by every matching deck of a condition folder (V by code)."""
    levels = {}
    for log in sorted(folder.glob(pattern)):
        for code, value in re.findall(r"(?m)^dac_(\d\d) = (\S+)", log.read_text()):
            levels[int(code)] = float(value)
    if not levels:
        raise spice.SimulationError(f"{folder}: no DAC levels in {pattern}")
    return levels


def dac_case(full, cut):
    case = {}
    for name in ("own", *preset.CROSS):
        folder = "." if name == "own" else f"preset_{name}"
        everything = printed_levels(full / folder, "dac_levels.log")
        fetched = printed_levels(cut / folder, "dac_levels_*.log")
        case[name] = dict(codes=sorted(fetched), full=[everything[code] for code in sorted(fetched)],
                          cut=[fetched[code] for code in sorted(fetched)])
    return case


def release_case(folder):
    table = spice.read_table(folder / "release.dat", 100)
    t = next(iter(table.values()))
    result = preset.release_phase(t, table["v(ref)"], table["v(fb)"], table["v(xtop.rst_fb_r)"],
                                  table["v(xtop.up)"], table["v(xtop.dn)"],
                                  table["v(xtop.tankp)"] - table["v(xtop.tankn)"],
                                  0.5 * float(np.max(table["v(ref)"])))
    return dict(result, stop=float(t[-1]))


def rounded(value):
    """Noise densities to seven significant digits, far below the spread the tests allow."""
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [rounded(item) for item in value]
    if isinstance(value, float):
        return float(f"{value:.7g}")
    return value


# =============================================================================
# Main
# =============================================================================
def main():
    parser = argparse.ArgumentParser(description="Write tests/cases/model_cuts_<corner>.json")
    parser.add_argument("full", type=pathlib.Path, help="run folder of the model bench before the cuts")
    parser.add_argument("cut", type=pathlib.Path, help="run folder of the model bench after the cuts")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--command", default="", help="the signoff commands that made both folders")
    arguments = parser.parse_args()
    full, cut = arguments.full, arguments.cut

    case = dict(
        generated=f"Generated by benches/model_cases.py from {arguments.command or 'two model bench runs'}; "
                  "do not edit",
        corner=arguments.corner,
        period=1 / vco.TARGET,
        flicker_points=list(FLICKER_POINTS),
        isf=dict(full=isf_case(full), cut=isf_case(cut)),
        noise=rounded(dict(full=noise_case(full), cut=noise_case(cut))),
        push=dict(full=push_case(full), cut=push_case(cut)),
        dac=dac_case(full, cut),
        release=dict(full=release_case(full), cut=release_case(cut)),
    )
    path = CASES / f"model_cuts_{arguments.corner}.json"
    path.write_text(json.dumps(case, separators=(",", ":")) + "\n")
    print(f"wrote {path}")


if __name__ == "__main__":
    spice.bench_main("model_cases", main)
