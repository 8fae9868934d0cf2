# =============================================================================
# spice.py  ngspice runner shared by the benches
# =============================================================================
import os
import pathlib
import re
import subprocess
import sys
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOPS = ROOT / "circuits" / "pll_top.spice"
CPU_SECONDS = {}                    # ngspice's user and system time, by deck name

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RESULT = re.compile(rf"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({NUMBER})(?:\s|$)")
FATAL = re.compile(
    r"(?i)(^\s*error\s*:|\berror:|could not find|unknown (?:subckt|model|device)|"
    r"^(?!\s*warning).*singular matrix|timestep too small|iteration limit reached|source stepping failed|no such vector|simulation\(s\) aborted|"
    r"undefined parameter|cannot compute substitute|=\s*failed|failed!|"
    r"\bfailed\b.*\bmeas)")


class SimulationError(RuntimeError):
    pass


def subckt(text, name):
    """Ports and body lines of subcircuit name in netlist text, or None."""
    found = re.search(rf"(?ims)^\s*\.subckt\s+{re.escape(name)}\b([^\n]*)\n(.*?)^\s*\.ends\b", text)
    return (found.group(1).split(), found.group(2).splitlines()) if found else None


def signoff_paths():
    """Header, netlist and run folder that signoff hands a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(
            f"{', '.join(missing)} not set: run the bench through signoff "
            "(make bench BLOCK=... CORNER=...)")
    header, netlist, folder = (pathlib.Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path} does not exist")
    folder.mkdir(parents=True, exist_ok=True)
    return header, netlist, folder


def corner():
    """Corner name, vdd and temperature of this run."""
    try:
        return (os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as missing:
        raise SimulationError(f"{missing} not set: run the bench through signoff") from None


def deck(title, body, header, netlist, tops=True):
    """A plain ngspice deck: title, models, leaves, levels above, bench."""
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    if tops:
        lines.append(f".include {TOPS}")
    return "\n".join(lines) + "\n" + body.strip() + "\n.end\n"


def parse(text, wanted=()):
    """Values printed as 'name = number'; every wanted name must be there."""
    values = {}
    for line in text.splitlines():
        match = RESULT.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    absent = [name for name in wanted if name.lower() not in values]
    if absent:
        raise SimulationError(f"not printed: {', '.join(absent)}")
    return values


def check(text, log):
    for line in text.splitlines():
        if FATAL.search(line):
            raise SimulationError(f"{log}: {line.strip()}")


def run(text, folder, name, wanted=()):
    """Run one deck in batch mode and return its printed values."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(text)
    return parse(simulate(path, log, folder), wanted)


def simulate(path, log, folder):
    """ngspice on one deck; its log and console, checked for failures."""
    with tempfile.TemporaryFile() as console:
        process = subprocess.Popen(["ngspice", "-b", "-o", str(log), str(path)], cwd=folder,
                                   stdout=console, stderr=subprocess.STDOUT)

        # wait4 gives this run's own CPU time, where benches run decks side by side
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        console.seek(0)
        printed = console.read().decode(errors="replace")
    name = pathlib.Path(path).stem
    CPU_SECONDS[name] = usage.ru_utime + usage.ru_stime
    print(f"spice: {name} took {CPU_SECONDS[name]:.1f} CPU s", file=sys.stderr, flush=True)
    output = log.read_text() if log.exists() else ""
    output += printed
    if process.returncode != 0:
        raise SimulationError(f"{log}: ngspice exited with {process.returncode}")
    check(output, log)
    return output


def read_table(path, rows=10, unset=()):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Columns named in unset may hold non-finite samples, which are kept as they
    are for the caller to judge. Every other column must be finite.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    with path.open() as handle:
        names = handle.readline().split()
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from None
    if data.shape[0] < rows or data.shape[1] != len(names):
        raise SimulationError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns "
                              f"under {len(names)} names, {rows} rows or more needed")
    finite = np.all(np.isfinite(data), axis=0)
    bad = [name for name, ok in zip(names, finite) if not ok and name not in unset]
    if bad:
        raise SimulationError(f"{path}: non-finite samples in {', '.join(bad[:3])}")
    return {name: data[:, index] for index, name in enumerate(names)}


def require(table, names, what):
    """Fail when a waveform table lacks a vector the bench reads."""
    missing = [name for name in names if name not in table]
    if missing:
        raise SimulationError(f"{what} lacks {', '.join(missing)}")


def read_pairs(path, columns, rows=100):
    """Time and traces of a plain wrdata file, which writes each trace after its
    own time column. Repeated time points are dropped."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path}: {error}") from None
    if data.shape[1] != 2 * columns or data.shape[0] < rows:
        raise SimulationError(f"{path}: unexpected shape {data.shape}, "
                              f"{2 * columns} columns and {rows} rows or more expected")
    keep = np.concatenate(([True], np.diff(data[:, 0]) > 0))
    data = data[keep]
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


def bench_main(name, main):
    """Run a bench's main and turn a failed simulation into a non-zero exit."""
    try:
        main()
    except (SimulationError, OSError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
