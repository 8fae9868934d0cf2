#!/usr/bin/env python3
# =============================================================================
# datasheet.py  Datasheet of koupresetpll from a sign-off run
# =============================================================================
import argparse
import csv
import fnmatch
import math
import os
import pathlib
import re
import sys
import tempfile
import textwrap
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.control_rules import CLOSING_CYCLES, F_REF, F_TARGET  # noqa: E402

CONFIGS = ("koupresetpll", "vco_core")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

# Figure source of each bench
SOURCES = {
    "model":   "model",
    "vco":     "extracted layout",
    "core":    "extracted layout",
    "startup": "extracted layout",
    "pfdcp":   "schematic, ref through a kit clkbuf_1, fb from div4",
    "dac":     "schematic",
    "bias":    "schematic",
    "buf":     "schematic",
    "divider": "schematic",
    "loop":    "extracted core and schematic transistors",
    "logic":   "RTL",
    "flow":    "RTL",
}

# Mode, sequencer states, pwr_en, preset, rst_fb, cp_en, behaviour
MODES = [
    ("Standby", "Idle", "0", "0", "1", "0",
     "Bias, pump, oscillator, CML divider and buffer are off and the DAC draws no current. "
     "clk keeps running from ref, and the code table is kept."),
    ("Open loop", "Power-up to preset", "1", "1", "0", "0",
     "The DAC holds the C1 plate at the preset code and the pump is off. "
     "The feedback chain runs, and pll_ctrl counts the oscillator on cnt_clk."),
    ("Closing", "Closing", "1", "1", "1", "0",
     f"The PFD and the feedback dividers are held in reset for {CLOSING_CYCLES} clk cycles "
     "while the plate settles. "
     "The release is retimed to the next ref edge."),
    ("Closed loop", "Locking, locked", "1", "0", "0", "1",
     "The PFD and pump drive vctrl, and the lock detector counts short windows from the release."),
]

# File, caption, the sentence that introduces it
PLOTS = [
    ("vco_tuning_tt_-40C.png", "Oscillator bands at tt and -40 C",
     "The oscillator bands at tt and -40 C below come from the vco bench on the extracted core "
     "(``make plots CORNER=tt``)."),
    ("vco_tuning_tt_105C.png", "Oscillator bands at tt and 105 C",
     "The same bands at 105 C are shown below."),
    ("lock_transient_tt.png", "Lock transient at tt",
     "The lock transient at tt below shows the transistor run and the settling run of the loop bench "
     "on one time axis (``make loop CORNER=tt``)."),
    ("phase_noise_ss.png", "Phase noise by source at ss",
     "The phase noise at ss below is split by source. It is an estimate from simulated sensitivities "
     "and device noise, because ngspice has no periodic noise analysis (``make model CORNER=ss``)."),
    ("vco_core_layout.png", "Oscillator core layout",
     "The oscillator core layout below is drawn from its GDS (``make layout``)."),
]


LOOP_TITLE = "Loop gain, bandwidth and phase margin"


class DatasheetError(Exception):
    pass


# =============================================================================
# Inputs
# =============================================================================
def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot be read ({error.strerror})") from None


def load_config(path, found=None):
    """Spec rows and corners of a configuration and every file it includes."""
    found = found if found is not None else {"rows": {}, "corners": []}
    try:
        data = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        load_config(ROOT / name, found)
    for row in data.get("spec", []):
        found["rows"][row["name"]] = row
    found["corners"] += data.get("corner", [])
    return found


def read_values(path):
    """values.csv rows as {row: [(where, value, unit)]}, in file order."""
    rows = {}
    with open_or_fail(path) as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}: line {number} has {len(fields)} fields, not {len(VALUES_HEADER)}")
        row, where, text, unit, _ = fields
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}: line {number}: {text!r} is not a number") from None
        if not math.isfinite(value) or not row or not where:
            raise DatasheetError(f"{path}: line {number} is incomplete or not finite")
        rows.setdefault(row, []).append((where, value, unit))
    if not rows:
        raise DatasheetError(f"{path}: no figures")
    return rows


def open_or_fail(path):
    try:
        return open(path, newline="")
    except OSError as error:
        raise DatasheetError(f"{path}: cannot be read ({error.strerror})") from None


def markdown_table(lines, path):
    """The first table in lines as a header and a list of rows."""
    table = [line for line in lines if line.startswith("|")]
    if len(table) < 2 or not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", table[1].strip()):
        raise DatasheetError(f"{path}: no table found")
    cells = [[cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip()[1:-1])]
             for line in table]
    for number, row in enumerate(cells[2:], start=3):
        if len(row) != len(cells[0]):
            raise DatasheetError(f"{path}: table row {number} has {len(row)} cells, not {len(cells[0])}")
    return cells[0], cells[2:]


def read_status(path, rows):
    """Limit, worst figure and status of each row in signoff's table.md."""
    header, body = markdown_table(read_text(path).splitlines(), path)
    if header != TABLE_HEADER:
        raise DatasheetError(f"{path}: the header is not {' | '.join(TABLE_HEADER)}")
    names = {}
    for name, row in rows.items():
        about = row.get("about", name)
        if names.get(about, name) != name:
            raise DatasheetError(f"rows {names[about]} and {name} share a description, "
                                 "so table.md cannot tell them apart")
        names[about] = name
        names[name] = name
    status = {}
    for cells in body:
        if cells[0] not in names:
            raise DatasheetError(f"{path}: row {cells[0]!r} is not a row of the configuration")
        status[names[cells[0]]] = dict(zip(TABLE_HEADER, cells))
    return status


def read_pending(path):
    pending = {}
    for line in read_text(path).splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            pending[key] = reason.strip()
    return pending


def pending_reason(pending, entry):
    for key, reason in pending.items():
        if fnmatch.fnmatchcase(f"{entry['config']}:spec:{entry['name']}", key):
            return reason
    if entry["status"].endswith("(stretch)"):
        return "stretch goal, which gates nothing"
    return "no reason on signoff/pending"


def readme_parts(path):
    """Design text, block diagram, pin table and the note after it, from README section 1."""
    text = read_text(path)
    match = re.search(r"^# .*?\n(.*?)^## 1\. [^\n]*\n(.*?)^## 2\. ", text, re.S | re.M)
    if not match:
        raise DatasheetError(f"{path}: no section 1 followed by section 2")
    intro, section = match.groups()
    fence = re.search(r"^```\n(.*?)^```\n", section, re.S | re.M)
    if not fence:
        raise DatasheetError(f"{path}: section 1 has no block diagram")
    lines = section[fence.end():].splitlines()
    first = next((k for k, line in enumerate(lines) if line.startswith("|")), None)
    if first is None:
        raise DatasheetError(f"{path}: section 1 has no pin table")
    last = first
    while last < len(lines) and lines[last].startswith("|"):
        last += 1
    pins = markdown_table(lines[first:last], path)
    return dict(design=paragraphs(intro) + paragraphs(section[:fence.start()]),
                diagram=fence.group(1).rstrip("\n"),
                pins=pins,
                note=paragraphs("\n".join(lines[last:])))


def paragraphs(text):
    """Markdown paragraphs as RST text, with file references to documents dropped."""
    found = []
    for block in re.split(r"\n\s*\n", text.strip()):
        block = " ".join(block.split())
        block = re.sub(r"\s*\(doc/[\w./-]+\)", "", block)
        block = re.sub(r"(?<!`)`([^`]+)`(?!`)", r"``\1``", block)
        if block:
            found.append(block)
    return found


def register_table(path):
    """The list-table of the register map's section 2, as written there."""
    lines = read_text(path).splitlines()
    start = next((k for k, line in enumerate(lines) if re.fullmatch(r"2\. Register map", line)), None)
    if start is None:
        raise DatasheetError(f"{path}: no section '2. Register map'")
    table = next((k for k in range(start, len(lines)) if lines[k].startswith(".. list-table::")), None)
    if table is None:
        raise DatasheetError(f"{path}: section 2 has no list-table")
    end = table + 1
    while end < len(lines) and (not lines[end].strip() or lines[end].startswith(" ")):
        end += 1
    while not lines[end - 1].strip():
        end -= 1
    return lines[table:end]


def loop_section(path):
    """Body of the loop gain section of the jitter document, as written there."""
    lines = read_text(path).splitlines()
    start = next((k for k, line in enumerate(lines[:-1])
                  if re.fullmatch(rf"\d+\. {re.escape(LOOP_TITLE)}", line) and lines[k + 1].startswith("===")),
                 None)
    if start is None:
        raise DatasheetError(f"{path}: no section '{LOOP_TITLE}'")
    end = next((k for k in range(start + 2, len(lines) - 1)
                if re.fullmatch(r"\d+\. .+", lines[k]) and lines[k + 1].startswith("===")), len(lines))
    body = lines[start + 2:end]
    while body and not body[0].strip():
        body.pop(0)
    while body and not body[-1].strip():
        body.pop()
    if not any(line.startswith(".. list-table::") for line in body):
        raise DatasheetError(f"{path}: section '{LOOP_TITLE}' has no table")
    return body


# =============================================================================
# Figures
# =============================================================================
def span(values):
    """Least, typical (tt) and greatest figure, to the five digits of signoff's table."""
    numbers = [value for _, value, _ in values]
    typical = [value for where, value, _ in values if where.split()[0] == "tt"]
    if not typical:
        middle = ""
    elif f"{min(typical):.5g}" == f"{max(typical):.5g}":
        middle = f"{typical[0]:.5g}"
    else:
        middle = f"{min(typical):.5g} to {max(typical):.5g}"
    return f"{min(numbers):.5g}", middle, f"{max(numbers):.5g}"


def source_of(row, path):
    bench = row.get("figure", "").partition(".")[0]
    if bench not in SOURCES:
        raise DatasheetError(f"{path}: row {row['name']} comes from bench {bench!r}, which has no source")
    return SOURCES[bench]


def characteristics(run):
    """One entry a row of the run, sign-off order, PLL rows first."""
    entries = []
    for config in CONFIGS:
        rows = load_config(ROOT / "signoff" / f"{config}.toml")["rows"]
        spec = pathlib.Path(run) / config / "spec"
        values = read_values(spec / "values.csv")
        status = read_status(spec / "table.md", rows)
        for name in values:
            if name not in rows:
                raise DatasheetError(f"{spec / 'values.csv'}: row {name!r} is not a row of the configuration")
            if name not in status:
                raise DatasheetError(f"{spec / 'table.md'}: row {name!r} of values.csv is missing")
        for name, judged in status.items():
            row = rows[name]
            figures = values.get(name)
            least, typical, greatest = span(figures) if figures else ("", "", "")
            unit = figures[0][2] if figures else row.get("unit", "")
            entries.append(dict(config=config, name=name, least=least, typical=typical, greatest=greatest,
                                limit=judged["Limit"], unit=unit, status=verdict(judged["Status"]),
                                worst=judged["Worst"], where=judged["Where"],
                                source=source_of(row, spec / "table.md")))
    return entries


def verdict(status):
    """signoff's status without its netlist note, which the source column gives."""
    return status.replace(" on the schematic", "")


def met(entry):
    return entry["status"].startswith(("met", "measured"))


def worst_figure(entry):
    if not entry["worst"]:
        return "not measured"
    figure = f"{entry['worst']} {entry['unit']}".strip()
    return f"{figure} at {entry['where']}" if entry["where"] else figure


# =============================================================================
# Writing
# =============================================================================
def wrap(text):
    return textwrap.wrap(text, width=79, break_long_words=False, break_on_hyphens=False) + [""]


def heading(text, mark="="):
    return [text, mark * len(text), ""]


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for cells in [header, *rows]:
        for index, cell in enumerate(cells):
            bullet = "   * -" if index == 0 else "     -"
            text = str(cell).strip()

            # A cell of punctuation alone (%) would read as a section underline
            if re.fullmatch(r"[^\w\s]+", text):
                text = "\\" + text
            lines.append(f"{bullet} {text}" if text else bullet)
    return lines + [""]


def conditions_table(corners):
    by_name = {corner["name"]: corner for corner in corners}
    if "tt" not in by_name:
        raise DatasheetError("the configuration has no tt corner")
    supplies = [corner["vdd"] for corner in corners]
    temperatures = [corner["temp"] for corner in corners]
    return [
        ("Supply (vdd)", f"{min(supplies):.2f}", f"{by_name['tt']['vdd']:.2f}", f"{max(supplies):.2f}", "V"),
        ("Temperature", f"{min(temperatures):g}", f"{by_name['tt']['temp']:g}", f"{max(temperatures):g}", "C"),
        ("Reference frequency (ref)", "", f"{F_REF / 1e6:g}", "", "MHz"),
        ("Output frequency (ck_p, ck_n)", "", f"{F_TARGET / 1e9:.1f}", "", "GHz"),
    ]


def corner_rows(corners):
    rows = []
    for corner in corners:
        passives = corner.get("res", "nominal")
        rows.append((corner["name"], corner["process"], f"{corner['vdd']:.2f}", f"{corner['temp']:g}", passives))
    return rows


def build(run, run_name, pending_path=ROOT / "signoff" / "pending"):
    readme = readme_parts(ROOT / "README.md")
    corners = load_config(ROOT / "signoff" / "koupresetpll.toml")["corners"]
    entries = characteristics(run)
    pending = read_pending(pending_path)
    registers = register_table(ROOT / "doc" / "registers.rst")
    loop = loop_section(ROOT / "doc" / "jitter.rst")
    for name, _, _ in PLOTS:
        if not (ROOT / "doc" / "plots" / name).is_file():
            raise DatasheetError(f"doc/plots/{name}: no such plot")

    title = "koupresetpll datasheet"
    out = textwrap.wrap(f".. Generated by doc/datasheet.py (make datasheet) from the sign-off run in {run}, "
                        f"{run_name}. Edit the generator or its sources, not this file.",
                        width=79, subsequent_indent="   ", break_long_words=False, break_on_hyphens=False)
    out += ["",
           "=" * len(title), title, "=" * len(title), ""]

    out += heading("1. Design")
    for text in readme["design"]:
        out += wrap(text)
    out += wrap("The block diagram below shows the signal path and the control logic.") + ["::", ""]
    out += ["    " + line if line else "" for line in readme["diagram"].splitlines()] + [""]

    out += heading("2. Pins")
    out += wrap("The pins of pll_top are listed in the table below.")
    header, rows = readme["pins"]
    out += list_table(header, rows, widths=(16, 10, 74))
    for text in readme["note"]:
        out += wrap(text)

    out += heading("3. Operating conditions")
    out += wrap("The IP is specified over the conditions below.")
    out += list_table(("Parameter", "Min", "Typ", "Max", "Unit"), conditions_table(corners))
    out += wrap("The rows are judged at the corners below, some at one corner only. A row run at the "
                "temperature ends takes -40 and 105 C at each of its corners.")
    out += list_table(("Corner", "Process", "vdd (V)", "Temperature (C)", "Resistors and capacitors"),
                      corner_rows(corners))

    out += heading("4. Modes")
    out += wrap("pll_ctrl sets the mode through the pins below. The states of each mode are those that "
                "STATUS.state reads in the register map.")
    out += list_table(("Mode", "States", "pwr_en", "preset", "rst_fb", "cp_en", "Operation"), MODES,
                      widths=(12, 14, 8, 8, 8, 8, 42))

    out += heading("5. Electrical characteristics")
    out += wrap(f"The figures below were made by the {run_name}. Min and max are taken over every "
                "corner, temperature end and mismatch sample of the row, and typ is the figure at tt, or "
                "the range at tt where a row runs at both temperature ends. The limit and the verdict are "
                "those of the sign-off. The source gives what was simulated: the extracted layout of the "
                "oscillator core, the schematics, the loop model fed by block simulations, or the RTL.")
    out += list_table(("Row", "Min", "Typ", "Max", "Limit", "Unit", "Verdict", "Source"),
                      [(entry["name"], entry["least"], entry["typical"], entry["greatest"], entry["limit"],
                        entry["unit"], entry["status"], entry["source"]) for entry in entries],
                      widths=(18, 8, 10, 8, 14, 6, 14, 14))
    out += heading(f"5.1 {LOOP_TITLE}", "-")
    out += loop + [""]
    unmet = [entry for entry in entries if not met(entry)]
    if unmet:
        out += heading("5.2 Unmet rows", "-")
        out += wrap("The rows below are not met in this run. Each is listed with its worst figure and "
                    "the reason recorded for it in the sign-off's list of open items.")
        out += list_table(("Row", "Figure", "Reason"),
                          [(entry["name"], worst_figure(entry), pending_reason(pending, entry))
                           for entry in unmet], widths=(18, 20, 62))

    out += heading("6. Register map")
    out += wrap("The registers of pll_ctrl are listed below, as given in the register map document, "
                "section 2. Access RW is read and write, W acts once and reads as zero, RO is read only "
                "and W1C is cleared by writing 1.")
    out += registers + [""]

    out += heading("7. Plots")
    out += wrap("The plots are not made by the sign-off run. Each is drawn by the command named with it, "
                "and the run that drew the committed plot is given in the README, section 3.")
    for name, caption, sentence in PLOTS:
        out += wrap(sentence) + [f".. figure:: plots/{name}", f"   :alt: {caption}", "", f"   {caption}", ""]
    return "\n".join(out).rstrip("\n") + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet from a sign-off run.")
    parser.add_argument("--run", required=True,
                        help="folder of a signoff run, holding koupresetpll/ and vco_core/")
    parser.add_argument("--name", required=True, help="the run as the datasheet names it")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    if not args.name.strip():
        sys.exit("datasheet.py: the run has no name")
    try:
        text = build(args.run, args.name.strip())
    except DatasheetError as error:
        sys.exit(f"datasheet.py: {error}")

    # Written beside the target and renamed, so a failed build leaves the old datasheet
    target = pathlib.Path(args.out)
    handle, temporary = tempfile.mkstemp(dir=target.parent, prefix=".datasheet")
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    os.chmod(temporary, 0o644)
    os.replace(temporary, target)
    print(f"wrote {target} from {args.run}")


if __name__ == "__main__":
    main()
