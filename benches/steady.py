# =============================================================================
# steady.py  Oscillating values of the core's slow nodes
# =============================================================================
import pathlib
import re

import numpy as np

import measure
import spice
import vco

# Nodes of vco_core that hang on a filter or a high-value bias resistor
SLOW_NODES = ("pg", "vga", "vgb", "gpa", "gna", "gpb", "gnb",
              "xp0", "xn0", "xp1", "xn1", "xp2", "xn2", "xp3", "xn3")
# Filter resistors by their nets, because Magic's extraction renames them
BYPASSED = (("pg", "ibias"), ("gpa", "vga"), ("gna", "vga"), ("gpb", "vgb"), ("gnb", "vgb"),
            *((f"{plate}{bit}", f"nb{bit}") for bit in range(4) for plate in ("xp", "xn")))
BYPASS_SIEMENS = 1e-3       # about 0.6 ns on the gates and plates
SENSE_FARAD = 0.5e-12       # 0.5 ns with 1 k, so the bypass carries no tank current
FIRST_BYPASS = 60e-9        # first bypassed run, from the operating point
BYPASS_END = 40e-9          # second bypassed run, from the first one's values, to its release
BYPASS_RAMP = 0.5e-9
RELEASED = 16e-9            # reference span after the release
AVERAGE = 3e-9              # cycle average of a slow node
SHOOT = (1.5e-9, 3.5e-9)    # window of the plain run that measures the start's own offset
SHOOTS = 3                  # plain runs, each correcting the start values by its offset
# The reference diodes pull vga and vgb back within a few ns, so the kick
# leaves no offset on them to correct, and correcting them runs away.
KICKED = tuple(node for node in SLOW_NODES if node not in ("vga", "vgb"))
RATIO_MAX = 0.75            # largest settling ratio that is extrapolated in full
DRIFT_FROM = 3e-9           # the tank's own start-up left out, as the held frequency leaves it
DRIFT_LENGTH = 75e-9        # length of the transistor run
DRIFT_WINDOW = 2e-9         # cycle-averaged frequency of the drift figure
STEP = 4e-12
KICK = 0.05


# =============================================================================
# Deck pieces
# =============================================================================

def bypassed_netlist(netlist, folder, end, name="netlist_bypassed"):
    """The leaves with a conductance across each slow filter resistor of
    vco_core, ramped off after end.

    The conductance acts on the resistor's voltage through a 0.5 ns low-pass,
    because a plain one across the gate resistors carries the tank's current
    into the reference diodes and moves vga by 30 mV.
    """
    text = pathlib.Path(netlist).read_text()
    found = re.search(r"(?ims)^\s*\.subckt\s+vco_core\b.*?^(\s*\.ends\b)", text)
    if not found:
        raise spice.SimulationError(f"{netlist}: no subcircuit vco_core")
    body = text[found.start():found.start(1)]
    resistors = [line.split() for line in body.splitlines()
                 if len(line.split()) > 3 and "res_high_po" in line.lower()]
    lines = []
    for pair in BYPASSED:
        matched = [words for words in resistors if {words[1].lower(), words[2].lower()} == set(pair)]
        if not matched:
            raise spice.SimulationError(f"{netlist}: vco_core has no resistor between {pair[0]} and {pair[1]}")
        for words in matched:
            a, b, tag = words[1], words[2], words[0].lower()
            lines += [f"bsense_{tag} sense_{tag} 0 i = -v({a},{b}) * 1m",
                      f"rsense_{tag} sense_{tag} 0 1k",
                      f"csense_{tag} sense_{tag} 0 {SENSE_FARAD:g}",
                      f"bbypass_{tag} {a} {b} i = v(sense_{tag}) * {BYPASS_SIEMENS:g} * "
                      f"max(0, min(1, ({end:.6g} - time) / {BYPASS_RAMP:g}))"]
    path = pathlib.Path(folder) / f"{name}.spice"
    path.write_text(text[:found.start(1)] + "\n".join(lines) + "\n" + text[found.start(1):])
    return path


def initial_conditions(values, prefix):
    """.ic entries of the slow nodes under the core's instance path."""
    return " ".join(f"v({prefix}{node})={values[node]:.5f}" for node in SLOW_NODES)


def core_body(band, vctrl, vdd, tank_cm, values, stop, name, step=STEP):
    """The vco bench's deck, vctrl held through the loop filter, started with
    the tank kicked and the slow nodes at values (or at the operating point)."""
    body = vco._circuit(band, vctrl, vdd, filtered=True)
    body = "\n".join(line for line in body.splitlines() if not line.lower().startswith(".ic"))
    slow = initial_conditions(values, "xvco.xcore.") if values else ""

    # With no start values gmin stepping overflowed the varactor model's
    # log(cosh) at ff and -40 C, so the gates start at their levels and the
    # operating point takes source stepping.
    if not values:
        slow = vco.gate_levels("xvco.xcore.")
        body += "\n.options gminsteps=0"
    probes = "v(tankp) v(tankn) v(vctrl) " + " ".join(f"v(xvco.xcore.{node})" for node in SLOW_NODES)
    return body + f"""
.ic v(tankp)={tank_cm + KICK:.4f} v(tankn)={tank_cm - KICK:.4f} {slow}
.control
set num_threads=1
tran {step:g} {stop:.6g} 0 {step:g}
wrdata {name}.dat {probes}
.endc
"""


def read_core(path):
    names = ["tankp", "tankn", "vctrl", *SLOW_NODES]
    t, traces = spice.read_pairs(path, len(names))
    return dict(zip(names, traces), time=t)


# =============================================================================
# Measurements
# =============================================================================
def cycle_averages(t, vdiff, traces, t_from, t_to):
    """Each trace averaged over the whole tank cycles inside [t_from, t_to]."""
    t, vdiff = np.asarray(t, float), np.asarray(vdiff, float)
    edges = measure.crossings(t, vdiff, 0.0, "rise")
    edges = edges[(edges >= t_from) & (edges <= t_to)]
    if edges.size < 2:
        raise ValueError(f"cycle_averages: {edges.size} tank cycles between "
                         f"{t_from:g} and {t_to:g} s, at least one whole cycle needed")
    inside = (t >= edges[0]) & (t <= edges[-1])
    if np.count_nonzero(inside) < 4:
        raise ValueError("cycle_averages: fewer than four samples inside the cycles")
    span = t[inside][-1] - t[inside][0]
    return {name: float(np.trapezoid(np.asarray(trace, float)[inside], t[inside]) / span)
            for name, trace in traces.items()}


def windowed_frequency(t, vdiff, vctrl, window):
    """Frequency and mean vctrl over consecutive windows of whole cycles."""
    t, vdiff, vctrl = (np.asarray(a, float) for a in (t, vdiff, vctrl))
    edges = measure.crossings(t, vdiff, 0.0, "rise")
    if edges.size < 3:
        raise ValueError(f"windowed_frequency: {edges.size} tank cycles, at least 3 needed")
    freqs, volts, start = [], [], edges[0]
    while True:
        inside = edges[(edges >= start) & (edges <= start + window)]
        if inside.size < 3 or inside[-1] < start + 0.5 * window:
            break
        freqs.append((inside.size - 1) / (inside[-1] - inside[0]))
        grid = np.concatenate(([inside[0]], t[(t > inside[0]) & (t < inside[-1])], [inside[-1]]))
        volts.append(float(np.trapezoid(np.interp(grid, t, vctrl), grid) / (inside[-1] - inside[0])))
        start = inside[-1]
    if len(freqs) < 2:
        raise ValueError(f"windowed_frequency: {len(freqs)} windows of {window:g} s, at least 2 needed")
    return np.array(freqs), np.array(volts)


def held_drift(test, reference, gain):
    """Largest difference (ppm) of the test run's windowed frequencies from the
    reference's mean, each corrected to the reference's mean vctrl by gain.

    test and reference are (frequencies, vctrl means) of windowed_frequency.
    """
    freqs, volts = (np.asarray(a, float) for a in test)
    ref_freqs, ref_volts = (np.asarray(a, float) for a in reference)
    if not np.isfinite(gain) or gain <= 0:
        raise ValueError(f"held_drift: gain {gain!r} is not a positive number")
    if freqs.size < 2 or ref_freqs.size < 1 or freqs.size != volts.size or ref_freqs.size != ref_volts.size:
        raise ValueError("held_drift: windows and vctrl means must pair up, two test windows at least")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(ref_freqs)) and np.all(freqs > 0)
            and np.all(ref_freqs > 0) and np.all(np.isfinite(volts)) and np.all(np.isfinite(ref_volts))):
        raise ValueError("held_drift: non-finite or non-positive sample")
    v_ref = float(np.mean(ref_volts))
    f_ref = float(np.mean(ref_freqs - gain * (ref_volts - v_ref)))
    corrected = freqs - gain * (volts - v_ref)
    return float(np.max(np.abs(corrected / f_ref - 1)) * 1e6)


# =============================================================================
# Runs
# =============================================================================
def oscillating_values(header, netlist, folder, band, vctrl, vdd, tank_cm, name="steady"):
    """Start values of the slow nodes that hold once the core oscillates.

    A bypassed run brings the nodes near their oscillating averages, and the
    last of it is extrapolated, because the gate reference diodes have no
    resistor to bypass and settle with about 35 ns at ss. The kicked start
    itself moves the floating gates and plates by tens of mV, and not
    linearly, so short plain runs correct the start values in turn until their
    early averages meet the bypassed run's. A second bypassed run from those
    values repeats both steps, and its released span is the drift reference.
    """
    folder = pathlib.Path(folder)
    settled = bypassed_run(header, netlist, folder, band, vctrl, vdd, tank_cm, None,
                           FIRST_BYPASS, f"{name}_first")
    values = shoot(header, netlist, folder, band, vctrl, vdd, tank_cm, settled, settled, f"{name}_first")
    settled = bypassed_run(header, netlist, folder, band, vctrl, vdd, tank_cm, values,
                           BYPASS_END, f"{name}_bypassed", RELEASED)
    return shoot(header, netlist, folder, band, vctrl, vdd, tank_cm, settled, values, name)


def bypassed_run(header, netlist, folder, band, vctrl, vdd, tank_cm, values, end, name, released=0.0):
    """Slow-node averages extrapolated from a run bypassed to end."""
    bypassed = bypassed_netlist(netlist, folder, end, f"netlist_{name}")
    stop = end + (BYPASS_RAMP + released if released else 0.0)
    spice.run(spice.deck(f"{name}", core_body(band, vctrl, vdd, tank_cm, values, stop, name),
                         header, bypassed), folder, name)
    run = read_core(folder / f"{name}.dat")
    spacing = (end - AVERAGE) / 2.5
    marks = [averages(run, end - k * spacing - AVERAGE, end - k * spacing) for k in (2, 1, 0)]
    return {node: settle_limit(*(mark[node] for mark in marks)) for node in SLOW_NODES}


def shoot(header, netlist, folder, band, vctrl, vdd, tank_cm, settled, values, name):
    for attempt in range(SHOOTS):
        run = f"{name}_shoot{attempt}"
        spice.run(spice.deck(run, core_body(band, vctrl, vdd, tank_cm, values, SHOOT[1], run),
                             header, netlist), folder, run)
        early = averages(read_core(folder / f"{run}.dat"), *SHOOT)
        values = {node: values[node] + (settled[node] - early[node] if node in KICKED else 0.0)
                  for node in SLOW_NODES}
    return values


def settle_limit(first, second, third):
    """Final value of an exponential settling from three equally spaced
    samples (Aitken), or the last sample where the three do not settle. A
    slow settling is extrapolated no further than its ratio RATIO_MAX gives."""
    values = np.array([first, second, third], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("settle_limit: non-finite sample")
    step, last = second - first, third - second
    if step == 0 or last == 0 or np.sign(step) != np.sign(last) or abs(last) >= abs(step):
        return float(third)
    ratio = min(last / step, RATIO_MAX)
    return float(third + last * ratio / (1 - ratio))


def averages(run, t_from, t_to):
    try:
        return cycle_averages(run["time"], run["tankp"] - run["tankn"],
                              {node: run[node] for node in SLOW_NODES}, t_from, t_to)
    except ValueError as error:
        raise spice.SimulationError(str(error)) from None


def drift_figure(header, netlist, folder, band, vctrl, vdd, tank_cm, values, gain,
                 reference="steady_bypassed", name="held_drift"):
    """held_drift_ppm of a start from values against the released span of the
    bypassed run of oscillating_values, and the two runs' windowed frequencies."""
    folder = pathlib.Path(folder)
    spice.run(spice.deck(f"{name} test", core_body(band, vctrl, vdd, tank_cm, values, DRIFT_LENGTH,
                                                    f"{name}_test"), header, netlist),
              folder, f"{name}_test")
    test, bypassed = read_core(folder / f"{name}_test.dat"), read_core(folder / f"{reference}.dat")
    try:
        kept = test["time"] >= DRIFT_FROM
        tested = windowed_frequency(test["time"][kept], (test["tankp"] - test["tankn"])[kept],
                                    test["vctrl"][kept], DRIFT_WINDOW)
        later = bypassed["time"] >= BYPASS_END + BYPASS_RAMP + 1e-9
        referenced = windowed_frequency(bypassed["time"][later],
                                        (bypassed["tankp"] - bypassed["tankn"])[later],
                                        bypassed["vctrl"][later], DRIFT_WINDOW)
        return held_drift(tested, referenced, gain), tested, referenced
    except ValueError as error:
        raise spice.SimulationError(str(error)) from None
