# =============================================================================
# spice.py  ngspice runner shared by the benches
# =============================================================================
import fcntl
import hashlib
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOPS = ROOT / "circuits" / "pll_top.spice"
SHARED = ROOT / "build" / "spice-shared"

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


def run(text, folder, name, wanted=(), shared=False):
    """Run one deck in batch mode and return its printed values.

    A shared deck's log and written tables are kept under build/spice-shared,
    keyed by the deck and the text of every file it reads (deck_key), so that
    a later run of the same deck, by this bench or another, copies them
    instead.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(text)
    if not shared:
        return parse(simulate(path, log, folder), wanted)

    key = deck_key(text, folder)
    entry = SHARED / key
    SHARED.mkdir(parents=True, exist_ok=True)
    with open(SHARED / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (entry / "complete").is_file():
            for kept in entry.iterdir():
                if kept.name not in ("complete", "log"):
                    shutil.copyfile(kept, folder / kept.name)
            output = (entry / "log").read_text()
            log.write_text(output)
            print(f"spice: {name} reused from a run of the same deck ({key[:12]})",
                  file=sys.stderr, flush=True)
        else:
            output = simulate(path, log, folder)
            staging = SHARED / f"{key}.{os.getpid()}"
            shutil.rmtree(staging, ignore_errors=True)
            staging.mkdir()
            for table in written(text, folder):
                shutil.copyfile(folder / table, staging / table)
            (staging / "log").write_text(output)
            (staging / "complete").write_text(f"{name}\n")
            shutil.rmtree(entry, ignore_errors=True)
            staging.rename(entry)
    return parse(output, wanted)


def simulate(path, log, folder):
    """ngspice on one deck; its log and console, checked for failures."""
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(path)],
                            cwd=folder, capture_output=True, text=True)
    output = log.read_text() if log.exists() else ""
    output += result.stdout + result.stderr
    if result.returncode != 0:
        raise SimulationError(f"{log}: ngspice exited with {result.returncode}")
    check(output, log)
    return output


# =============================================================================
# Shared runs
# =============================================================================
INCLUDE = re.compile(r'(?im)^(\s*(?:\.include|\.inc|\.lib|pre_osdi)\s+)"?([^"\s]+)"?(.*)$')
WRDATA = re.compile(r"(?im)^\s*wrdata\s+(\S+)")
_digests = {}


def file_digest(path):
    """Digest of a file and of every file it includes, comment lines left out."""
    path = pathlib.Path(os.path.expandvars(str(path)))
    if not path.is_file():
        raise SimulationError(f"{path} does not exist")
    stat = path.stat()
    known = _digests.get(path)
    if known and known[0] == (stat.st_mtime_ns, stat.st_size):
        return known[1]
    data = path.read_bytes()
    if path.suffix == ".osdi":
        digest = hashlib.sha256(data).hexdigest()
    else:
        digest = text_digest(data.decode(errors="replace"), path.parent)
    _digests[path] = ((stat.st_mtime_ns, stat.st_size), digest)
    return digest


def text_digest(text, base, folder=None):
    """Digest of deck text with each included file replaced by its digest, and
    the run folder, where given, by a placeholder."""
    lines = []
    for line in text.splitlines():
        if line.lstrip().startswith("*"):
            continue
        match = INCLUDE.match(line)
        if match:
            target = pathlib.Path(os.path.expandvars(match.group(2)))
            target = target if target.is_absolute() else base / target
            line = match.group(1) + file_digest(target) + match.group(3)
        elif folder is not None:
            for name in {str(pathlib.Path(folder).resolve()), str(folder)}:
                line = line.replace(name, "<run>")
        lines.append(line)
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


def deck_key(text, folder):
    """Key of a deck: its text less the title, with the run folder and every
    file read replaced by their digests, and the simulator's own identity."""
    body = text.split("\n", 1)[1] if "\n" in text else ""
    simulator = shutil.which("ngspice")
    if not simulator:
        raise SimulationError("ngspice is not on PATH")
    stat = pathlib.Path(simulator).stat()
    digest = text_digest(body, pathlib.Path(folder), folder)
    return hashlib.sha256(f"{simulator} {stat.st_size} {stat.st_mtime_ns}\n{digest}".encode()).hexdigest()


def written(text, folder):
    """Tables a deck writes, relative to its run folder."""
    tables = []
    root = pathlib.Path(folder).resolve()
    for target in WRDATA.findall(text):
        path = pathlib.Path(target)
        path = (path if path.is_absolute() else root / path).resolve()
        if path.parent != root:
            raise SimulationError(f"a shared deck writes {target} outside its run folder")
        if not path.is_file():
            raise SimulationError(f"{path} was not written")
        tables.append(path.name)
    return tables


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
