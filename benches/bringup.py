#!/usr/bin/env python3
# =============================================================================
# bringup.py  C driver bring-up on pll_ctrl with cocotb and Icarus
# =============================================================================
import os
import pathlib
import re
import shutil
import sys

import logic

BENCHES = pathlib.Path(__file__).resolve().parent
ROOT = BENCHES.parent
MODULE = "bringup_tests"
PENDING = ROOT / "signoff" / "pending"


def pending_cases(path=PENDING):
    """Cases listed on signoff/pending under bringup:CASE, with their reasons."""
    listed = {}
    for line in path.read_text().splitlines():
        match = re.match(r"bringup:(\w+)\s+(.*)", line)
        if match:
            listed[match.group(1)] = match.group(2).strip()
    return listed


def verdict(cases, listed):
    """Lines to print and the exit status, from (name, failure or None) pairs."""
    lines = []
    unlisted = []
    for name, message in cases:
        if message is None:
            lines.append(f"{name}: passed")
            if name in listed:
                lines.append(f"error: bringup:{name} is on signoff/pending but the case passed; remove the row")
                unlisted.append(name)
            continue
        first = message.strip().splitlines()[0] if message.strip() else "failed"
        if name in listed:
            lines.append(f"{name}: failed, listed on signoff/pending ({first})")
        else:
            lines.append(f"{name}: failed ({first})")
            unlisted.append(name)
    names = {name for name, _ in cases}
    for name in sorted(set(listed) - names):
        lines.append(f"error: bringup:{name} is on signoff/pending but no such case ran")
        unlisted.append(name)
    failed = sum(1 for _, message in cases if message is not None)
    lines.append(f"{len(cases) - failed} passed, {failed} failed")
    return lines, 1 if unlisted else 0


def main(library):
    folder = (ROOT / "build" / "bringup").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    library = pathlib.Path(library).resolve()
    if not library.is_file():
        raise logic.BenchError(f"driver library {library} not found")
    if shutil.which("iverilog") is None:
        raise logic.BenchError("iverilog is not on PATH")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise logic.BenchError(f"cocotb is not installed ({error})") from None

    runner = get_runner("icarus")
    build = folder / "sim_build"
    runner.build(sources=[ROOT / "rtl" / name for name in logic.SOURCES], hdl_toplevel=logic.TOP,
                 build_dir=build, always=True, timescale=("1ns", "1ps"),
                 build_args=["-g2012"], log_file=folder / "build.log")
    xml = folder / "results.xml"
    xml.unlink(missing_ok=True)
    os.environ["PYTHONPATH"] = os.pathsep.join(
        filter(None, [str(BENCHES), str(ROOT), os.environ.get("PYTHONPATH")]))
    os.environ["PLL_DRIVER_LIBRARY"] = str(library)
    runner.test(test_module=MODULE, hdl_toplevel=logic.TOP, build_dir=build, test_dir=folder,
                results_xml=str(xml), seed=1, log_file=folder / "sim.log")

    cases = logic.results(xml)
    missing = sorted(set(logic.declared(MODULE)) - {name for name, _ in cases})
    if missing:
        raise logic.BenchError(f"cases with no result: {', '.join(missing)}")
    lines, status = verdict(cases, pending_cases())
    print("\n".join(lines))
    return status


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: bringup.py LIBRARY", file=sys.stderr)
        sys.exit(2)
    # The cocotb runner reports a failed build or simulator start as
    # SystemExit, so every exception from main ends the bench.
    try:
        status = main(sys.argv[1])
    except SystemExit as error:
        print(f"bringup: simulator run stopped ({error.code})", file=sys.stderr)
        sys.exit(1)
    except Exception as error:
        print(f"bringup: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
    sys.exit(status)
