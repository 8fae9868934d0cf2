#!/usr/bin/env python3
# =============================================================================
# block_cases.py  Full and cut divider, bias and dac figures for the tests
# =============================================================================
import argparse
import json
import pathlib
import re
import sys

BENCHES = pathlib.Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path[:0] = [str(BENCHES)]

import numpy as np                  # noqa: E402

import dac                          # noqa: E402
import divider                      # noqa: E402
import measure                      # noqa: E402
import spice                        # noqa: E402

CASES = ROOT / "tests" / "cases"
COMMAND = "signoff sim signoff/koupresetpll.toml {bench} --corner {corner}{at} --out {out} -j 1"
WANTED = {
    "divider": ["ratio_4g3", "ratio_6g0", "first_edge_cycles", "idd_ma"],
    "bias": ["bias_start_us", "ib_cp_ua", "ib_dac_ua", "ib_vco_ua", "ib_buf_ua", "standby_ua"],
    "dac": ["dac_vmin_v", "dac_vmax_v", "dac_lsb_mv", "dac_dnl_min_lsb", "dac_dnl_max_lsb",
            "dac_settle_us", "dac_wake_us", "dac_fullscale_ma", "dac_off_ua"],
}


# =============================================================================
# One run folder
# =============================================================================
def run_folder(out, bench, names):
    """The first of the folder names that a run made (signoff sim writes -40.0 for -40)."""
    for name in names:
        folder = out / "spec" / bench / name
        if folder.is_dir():
            return folder
    raise spice.SimulationError(f"none of {', '.join(names)} under {out}/spec/{bench}")


def printed(folder, bench):
    path = folder / "command.log"
    if not path.is_file():
        raise spice.SimulationError(f"{path} was not written")
    values = spice.parse(path.read_text(), wanted=WANTED[bench])
    return {name: values[name] for name in WANTED[bench]}


def supply(folder):
    match = re.search(r"^\.param vdd=(\S+)", (folder / "header.spice").read_text(), re.M)
    if not match:
        raise spice.SimulationError(f"{folder}/header.spice sets no vdd")
    return float(match.group(1))


def drives(folder):
    """Ratio, first-edge count, current, whole fb cycles and stop of each drive."""
    vdd = supply(folder)
    found = {}
    for tag, frequency in divider.DRIVES:
        table = spice.read_table(folder / f"divider_{tag}.dat", rows=100)
        columns = [table[name] for name in ("time", "v(inp)", "v(inn)", "v(fb)", "v(rst)", "i(vdd)")]
        ratio, first, current = divider.figures(frequency, vdd, np.column_stack(columns))
        time, fb, rst = columns[0], columns[3], columns[4]
        after = time >= measure.crossings(time, rst, vdd / 2, "fall")[0]
        edges = measure.crossings(time[after], fb[after], vdd / 2, "rise")
        found[tag] = dict(ratio=ratio, first=first, current=current, cycles=int(edges.size - 1),
                          stop=float(time[-1]))
    return found


def run_end(folder, name):
    """Last time point of a run's waveform file (s)."""
    return float(spice.read_table(folder / name)["time"][-1])


def run_step(folder, name):
    """Most common time step of a run's waveform file (s)."""
    steps = np.round(np.diff(spice.read_table(folder / name)["time"]), 15)
    values, counts = np.unique(steps, return_counts=True)
    return float(values[np.argmax(counts)])


def levels(folder):
    """The 64 code levels printed in the sweep log."""
    names = [f"dac_code_{code}" for code in range(dac.CODES)]
    values = spice.parse((folder / "sweep.log").read_text(), wanted=names)
    return [values[name] for name in names]


def details(folder, bench):
    if bench == "divider":
        return {"drives": drives(folder)}
    if bench == "bias":
        return {"stop": run_end(folder, "bias.dat"), "step": run_step(folder, "bias.dat")}
    return {"levels": levels(folder), "settle_stop": run_end(folder, "settle.dat"),
            "wake_stop": run_end(folder, "wake.dat")}


# =============================================================================
# Case file
# =============================================================================
def main():
    parser = argparse.ArgumentParser(description="Write tests/cases/BENCH_cut_CORNER.json")
    parser.add_argument("bench", choices=sorted(WANTED))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", help="temperature of a bench run at the temperature ends")
    parser.add_argument("--full", required=True, help="output folder of a full-length run")
    parser.add_argument("--full-commit", required=True, help="commit whose bench made it")
    parser.add_argument("--cut", required=True, help="output folder of a cut run")
    parser.add_argument("--cut-commit", required=True, help="commit whose bench made it")
    options = parser.parse_args()

    at = f" --at temp={options.temp}" if options.temp else ""
    names = [options.corner]
    if options.temp:
        names = [f"{options.corner}_temp_{options.temp}", f"{options.corner}_temp_{float(options.temp)}"]
    condition = names[0]
    commands = [COMMAND.format(bench=options.bench, corner=options.corner, at=at, out=out)
                for out in (options.full, options.cut)]
    runs = {kind: run_folder(ROOT / out, options.bench, names)
            for kind, out in (("full", options.full), ("cut", options.cut))}
    data = {
        "generated": f"Generated by benches/block_cases.py from '{commands[0]}' with the bench of "
                     f"{options.full_commit} (full length) and '{commands[1]}' with the bench of "
                     f"{options.cut_commit} (cut); do not edit",
        "bench": options.bench,
        "condition": condition,
        **{kind: dict(printed=printed(folder, options.bench), **details(folder, options.bench))
           for kind, folder in runs.items()},
    }
    path = CASES / f"{options.bench}_cut_{condition}.json"
    path.write_text(json.dumps(data, indent=1) + "\n")
    print(f"wrote {path.relative_to(ROOT)}")


if __name__ == "__main__":
    spice.bench_main("block_cases", main)
