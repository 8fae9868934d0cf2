#!/usr/bin/env python3
# =============================================================================
# logic.py  cocotb and Icarus bench of pll_ctrl
# =============================================================================
import json
import os
import re
import pathlib
import shutil
import sys
import xml.etree.ElementTree as ElementTree

BENCHES = pathlib.Path(__file__).resolve().parent
ROOT = BENCHES.parent
SOURCES = ["pll_ctrl_pkg.sv", "pll_sync.sv", "pll_reset_sync.sv", "pll_counter.sv", "pll_lock.sv",
           "pll_sequencer.sv", "pll_regs.sv", "pll_ctrl.sv"]
TOP = "pll_ctrl"
MODULE = "logic_tests"


class BenchError(RuntimeError):
    pass


def results(path):
    """(name, failure message or None) of every case in a JUnit file."""
    if not path.is_file():
        raise BenchError(f"{path} was not written, so the simulation did not run")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise BenchError(f"{path}: {error}") from None
    cases = []
    for case in tree.iter("testcase"):
        failure = case.find("failure")
        if failure is None:
            failure = case.find("error")
        if case.find("skipped") is not None:
            failure = case.find("skipped")
        message = None if failure is None else (failure.get("message") or failure.text or "failed")
        cases.append((case.get("name"), message))
    if not cases:
        raise BenchError(f"{path} holds no cases")
    return cases


def declared(module):
    """Names of the cocotb tests in the bench's test module."""
    text = (BENCHES / f"{module}.py").read_text()
    names = re.findall(r"^@cocotb\.test\(\)\s*\nasync def (\w+)", text, flags=re.M)
    if not names:
        raise BenchError(f"no cases found in benches/{module}.py")
    return names


def unknown_outputs(folder):
    path = folder / "unknown_outputs.json"
    try:
        return int(json.loads(path.read_text())["unknown_outputs"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"reset test left no count ({path}: {error})") from None


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("iverilog") is None:
        raise BenchError("iverilog is not on PATH")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed ({error})") from None

    runner = get_runner("icarus")
    build = folder / "sim_build"
    runner.build(sources=[ROOT / "rtl" / name for name in SOURCES], hdl_toplevel=TOP,
                 build_dir=build, always=True, timescale=("1ns", "1ps"),
                 build_args=["-g2012"], log_file=folder / "build.log")
    xml = folder / "results.xml"
    for stale in (xml, folder / "unknown_outputs.json"):
        stale.unlink(missing_ok=True)
    # The runner builds the simulator's environment from os.environ.
    os.environ["PYTHONPATH"] = os.pathsep.join(
        filter(None, [str(BENCHES), str(ROOT), os.environ.get("PYTHONPATH")]))
    os.environ["LOGIC_RESULTS"] = str(folder)
    runner.test(test_module=MODULE, hdl_toplevel=TOP, build_dir=build, test_dir=folder,
                results_xml=str(xml), seed=1, log_file=folder / "sim.log")

    cases = results(xml)
    failed = [(name, message) for name, message in cases if message is not None]
    for name, message in failed:
        line = f"failed case {name}: {message.splitlines()[0] if message.strip() else 'failed'}"
        print(line)
        print(line, file=sys.stderr)
    print(f"failures = {len(failed)}")
    print(f"cases = {len(cases)}")

    # A case missing from the results means the simulation stopped early.
    if not os.environ.get("COCOTB_TEST_FILTER"):
        missing = sorted(set(declared(MODULE)) - {name for name, _ in cases})
        if missing:
            raise BenchError(f"cases with no result: {', '.join(missing)}")
    print(f"unknown_outputs = {unknown_outputs(folder)}")


if __name__ == "__main__":
    # The cocotb runner reports a failed build or simulator start as
    # SystemExit or a subprocess error, so every exception ends the bench.
    try:
        main()
    except SystemExit as error:
        if error.code not in (0, None):
            print(f"logic: simulator run stopped ({error.code})", file=sys.stderr)
            sys.exit(1)
    except Exception as error:
        print(f"logic: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
