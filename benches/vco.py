#!/usr/bin/env python3
# =============================================================================
# vco.py  Oscillator band sweep with its real loads
# =============================================================================
import os
import pathlib
import sys

import numpy as np

BENCHES = pathlib.Path(__file__).resolve().parent
sys.path[:0] = [str(BENCHES)]

import loads                        # noqa: E402
import measure                      # noqa: E402
import spice                        # noqa: E402

BANDS = 16
WINDOW = (0.35, 1.35)
MID = (0.75, 0.95)                  # gain at mid-window from these two points
POINTS = (WINDOW[0], MID[0], MID[1], WINDOW[1])
TARGET = 5.0e9

STEP = 4e-12                        # about 50 points a cycle
STOP = 3.6e-9
SETTLED = 1.6e-9                    # start of the measuring window, ten cycles
SWEEP = (1.2e-9, 2.0e-9)            # window of the band sweep, four cycles
RERUN = 2                           # sweep points of largest device voltage run again
KICK = 0.05                         # tank imbalance at the start, each side
DRIFT = 2e-3                        # halves of the window agreeing in frequency
SWING_DEAD = 0.1                    # differential peak below this is no oscillation
PUSH_STEP = 0.05                    # supply step either side for pushing
RATED = ("nfet_01v8", "pfet_01v8", "cap_var")   # 1.8 V devices
CORE = "vco_core"
GATE_LEVELS = dict(vga=0.81, vgb=1.53, gpa=0.81, gna=0.81, gpb=1.53, gnb=1.53)   # varactor gates, oscillating
PORTS = dict(outp="tankp", outn="tankn", vctrl="vctrl", b3="b3", b2="b2", b1="b1", b0="b0",
             ibias="ibias", en="en", vdd="vddc", vss="0")


# =============================================================================
# Deck
# =============================================================================
def _bits(band):
    return [(band >> k) & 1 for k in range(4)]


def core_nets(netlist):
    """Nets of the rated devices in the core's subcircuit, as the deck names them."""
    path = pathlib.Path(netlist)
    if not path.is_file():
        raise spice.SimulationError(f"{path} does not exist")
    lines, inside, ports = [], False, []
    for raw in path.read_text().splitlines():
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == CORE:
            inside, ports = True, [word.lower() for word in words[2:]]
            continue
        if inside and words[0].lower() == ".ends":
            break
        if inside and words[0] == "+" and lines:
            lines[-1] += words[1:]
        elif inside:
            lines.append(words)
    if not inside or ports != list(PORTS):
        raise spice.SimulationError(f"{netlist}: no subcircuit {CORE} with ports {' '.join(PORTS)}")

    devices = []
    for words in lines:
        models = [k for k, word in enumerate(words) if word.lower().startswith("sky130_fd_pr__")]
        if not models or not any(kind in words[models[0]].lower() for kind in RATED):
            continue
        nets = [PORTS.get(net.lower(), f"xvco.xcore.{net.lower()}") for net in words[1:models[0]]]
        if "cap_var" in words[models[0]].lower():
            pairs = ((0, 1), (1, 2))            # gate to well, well to substrate
        else:
            pairs = tuple((a, b) for a in range(len(nets)) for b in range(a + 1, len(nets)))
        devices.append((words[0].lower(), nets, pairs))
    if not devices:
        raise spice.SimulationError(f"{netlist}: no rated device in {CORE}")
    return devices


def _circuit(band, vctrl, vdd, filtered=True, slow=None):
    """The oscillator with its loads, the band and control held, no analyses,
    with the core's slow nodes started at slow (node: V) where given."""
    b0, b1, b2, b3 = (vdd * bit for bit in _bits(band))
    hint = "" if slow else f".nodeset {gate_levels('xvco.xcore.')}\n"
    if filtered:
        hold = """* The control voltage is held on C1 and reaches the core through the rest of
* the loop filter, so the wells' harmonic current sees the loop's impedance.
vctl   int   0 {vctrl:.6g}
xlpf   cp    int   vctrl 0 lpf""".format(vctrl=vctrl)
    else:
        hold = f"vctl   vctrl 0 {vctrl:.6g}"
    return f"""
* supplies and controls
vsup   vdd   0 {vdd:.6g}
vcore  vddc  0 {vdd:.6g}
ven    en    0 {vdd:.6g}
vb3    b3    0 {b3:.6g}
vb2    b2    0 {b2:.6g}
vb1    b1    0 {b1:.6g}
vb0    b0    0 {b0:.6g}

{hold}

* bias block, oscillator and the two stages on the tank
xbias  en ib_cp ib_dac ib_vco ib_buf vdd 0 bias
vref   ib_vco ibias 0                      $ ammeter for the mirror reference
xvco   tankp tankn vctrl b3 b2 b1 b0 ibias en vddc 0 vco
xdiv   tankp tankn d2p d2n en vdd 0 cml_div2
xbuf   tankp tankn ckp ckn ib_buf en vdd 0 cml_buf
cw_tankp tankp 0 {loads.TANK}
cw_tankn tankn 0 {loads.TANK}

* next stages: TSPC clock pins, serializer clock input, pump and DAC diodes
cl_d2p d2p 0 {loads.DIVIDER_CLOCK}
cl_d2n d2n 0 {loads.DIVIDER_CLOCK}
cl_ckp ckp 0 {loads.SERIALIZER}
cl_ckn ckn 0 {loads.SERIALIZER}
xlcp   ib_cp  ib_cp  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xldac  ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The tank starts from an imbalance whose coil current is near its final
* amplitude, so the oscillation settles within a few cycles.
.ic v(tankp)={0.7 + KICK:.3f} v(tankn)={0.7 - KICK:.3f} {slow_conditions(slow)}

* The varactor gates hang on a current reference through 20.9 k, and plain
* Newton from zero overflows the varactor model's log(cosh), so the operating
* point starts with gmin stepping. Where no start values are given, the gates
* get their levels as a hint, or gmin stepping overflowed too (band 12 at ff
* and -40 C with the flat reference).
.options method=trap noopiter
{hint}"""


def gate_levels(prefix):
    """The varactor gates at GATE_LEVELS, as node=volts entries under prefix."""
    return " ".join(f"v({prefix}{node})={volts:g}" for node, volts in GATE_LEVELS.items())


def slow_conditions(slow):
    return " ".join(f"v(xvco.xcore.{node})={volts:.5f}" for node, volts in (slow or {}).items())


def _control(runs):
    return f"""
.control
set num_threads=1
{runs}
.endc
"""


def _run(stop, path, probes):
    return (f"tran {STEP:g} {stop:g} 0 {STEP:g}\n"
            f"wrdata {path} v(tankp) v(tankn) i(vcore) i(vref) {probes}\n"
            "destroy all")


def _body(band, vctrls, vdd, folder, tag, nets=(), filtered=True):
    """One deck: the band held, one transient per control voltage."""
    probes = " ".join(f"v({net})" for net in nets)
    runs = "\n".join(f"alter vctl dc = {vctrl:.6g}\n" + _run(STOP, f"{folder}/{tag}_{index}.dat", probes)
                     for index, vctrl in enumerate(vctrls))
    return _circuit(band, vctrls[0], vdd, filtered) + _control(runs)


def _points_body(points, folder, tag, nets, stop, slow=None):
    """One deck for many held runs, each (band, vctrl, vdd): the sources are
    altered between runs, so the kit's models are read once."""
    probes = " ".join(f"v({net})" for net in nets)
    runs = []
    for index, (band, vctrl, vdd) in enumerate(points):
        levels = dict(vsup=vdd, vcore=vdd, ven=vdd, vctl=vctrl,
                      **{f"vb{bit}": vdd * on for bit, on in enumerate(_bits(band))})
        runs.append("".join(f"alter {name} dc = {value:.6g}\n" for name, value in levels.items())
                    + _run(stop, f"{folder}/{tag}_{index}.dat", probes))
    band, vctrl, vdd = points[0]
    # A larger gmin factor takes 40 % fewer iterations to each operating point
    # and lands on the same solution; source stepping took fewer still but met
    # a singular matrix on its way.
    return (_circuit(band, vctrl, vdd, slow=slow) + ".options gminfactor=30\n"
            + _control("\n".join(runs)))


def _load(path, probes=0):
    time, traces = spice.read_pairs(path, 4 + probes)
    return (time, *traces)


def terminal_peak(window, nets, devices):
    """Largest voltage between two terminals of one device, and that device."""
    worst, name = -1.0, ""
    for device, terminals, pairs in devices:
        traces = [window[nets.index(net)] if net != "0" else np.zeros(window[0].size)
                  for net in terminals]
        peak = max(float(np.max(np.abs(traces[a] - traces[b]))) for a, b in pairs)
        if peak > worst:
            worst, name = peak, device
    return worst, name


def _half_frequency(t, v):
    """Frequency from every zero crossing, so that a half of a short window
    holding fewer than two rising edges still gives one."""
    edges = measure.crossings(t, v, 0.0, "both")
    if edges.size < 3:
        raise ValueError(f"frequency: {edges.size} zero crossings in a half window, at least 3 needed")
    return (edges.size - 1) / (2 * (edges[-1] - edges[0]))


def _point(path, vctrl, devices=(), settled=SETTLED, stop=STOP):
    """Frequency, differential peak, core currents and device voltage of one held run."""
    nets = sorted({net for _, terminals, _ in devices for net in terminals if net != "0"})
    t, vp, vn, i_core, i_ref, *probes = _load(path, len(nets))
    window = t >= settled
    vdiff = (vp - vn)[window]
    swing = 0.5 * float(np.ptp(vdiff))
    if swing < SWING_DEAD:
        raise spice.SimulationError(f"{path}: no oscillation at vctrl {vctrl} V "
                                    f"(differential peak {swing:.3f} V)")
    try:
        freq = measure.frequency(t[window], vdiff, 0.0)
        halves = [_half_frequency(t[part], (vp - vn)[part])
                  for part in (window & (t < 0.5 * (settled + stop)),
                               window & (t >= 0.5 * (settled + stop)))]
    except ValueError as error:
        raise spice.SimulationError(f"{path}: {error}") from None
    if abs(halves[1] - halves[0]) > DRIFT * freq:
        raise spice.SimulationError(f"{path}: frequency still moving at vctrl {vctrl} V "
                                    f"({halves[0] / 1e9:.4f} then {halves[1] / 1e9:.4f} GHz)")
    # The core's supply less the reference that the bias block sinks through
    # vref. The varactor bias string stays in the tail figure: a quarter of
    # the reference, 23 uA at tt, 27 C and 1.80 V (16 uA at 1.71 V and -40 C,
    # 31 uA at 1.89 V and 105 C) in operating points of this circuit at 138cb71.
    supply = -float(np.mean(i_core[window]))
    reference = -float(np.mean(i_ref[window]))
    point = dict(vctrl=vctrl, f=freq, swing=swing, tail=supply - reference, reference=reference)
    if devices:
        point["vmax"], point["vmax_device"] = terminal_peak(
            [trace[window] for trace in probes], nets, devices)
    return point


def run_band(header, netlist, folder, band, vctrls, vdd=None, devices=()):
    """Held runs of one band: a list of point dicts in the order of vctrls."""
    if not 0 <= band < BANDS:
        raise spice.SimulationError(f"band {band} outside 0 to {BANDS - 1}")
    if vdd is None:
        vdd = spice.corner()[1]
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    tag = f"vco_b{band:02d}_{len(list(folder.glob(f'vco_b{band:02d}_*.sp')))}"
    nets = sorted({net for _, terminals, _ in devices for net in terminals if net != "0"})
    body = _body(band, list(vctrls), vdd, folder, tag, nets)
    spice.run(spice.deck(f"vco band {band}", body, header, netlist), folder, tag)
    return [_point(folder / f"{tag}_{index}.dat", vctrl, devices)
            for index, vctrl in enumerate(vctrls)]


def run_points(header, netlist, folder, name, points, devices=(), timing=(SETTLED, STOP), slow=None):
    """Held runs of (band, vctrl, vdd) points in one deck, as point dicts in order."""
    if not points:
        raise spice.SimulationError(f"{name}: no points to run")
    for band, _, _ in points:
        if not 0 <= band < BANDS:
            raise spice.SimulationError(f"band {band} outside 0 to {BANDS - 1}")
    settled, stop = timing
    folder = pathlib.Path(folder)
    nets = sorted({net for _, terminals, _ in devices for net in terminals if net != "0"})
    body = _points_body(points, folder, name, nets, stop, slow)
    spice.run(spice.deck(f"vco {name}", body, header, netlist), folder, name)
    return [_point(folder / f"{name}_{index}.dat", vctrl, devices, settled, stop)
            for index, (_, vctrl, _) in enumerate(points)]


# Bank plates settle to a level that differs with each bit's state, so one
# deck of many bands leaves them at their operating point.
SWEEP_SLOW = ("pg", "vga", "vgb", "gpa", "gna", "gpb", "gnb")
STEADY_BAND = 8
STEADY_VCTRL = 0.85


def sweep_start(header, netlist, folder, vdd, band=STEADY_BAND, vctrl=STEADY_VCTRL):
    """Oscillating values of the tail gate, gate reference and varactor gates
    at one band, vctrl and supply, for the held runs of the bench there."""
    import steady
    name = f"steady_b{band:02d}_{vdd * 1e3:.0f}mv"
    values = steady.oscillating_values(header, netlist, folder, band, vctrl, vdd, 0.7, name)
    print(f"# steady start at band {band}, {vctrl:.3f} V and vdd {vdd:.3f} V: "
          + ", ".join(f"{node} {values[node]:.4f}" for node in SWEEP_SLOW))
    return {node: values[node] for node in SWEEP_SLOW}


# =============================================================================
# Gain at lock, for the pump and loop benches
# =============================================================================
def kvco_at_lock(header, netlist, folder, target_hz=TARGET):
    """Band crossing target_hz nearest mid-window, its vctrl and gain there."""
    middle = 0.5 * sum(WINDOW)

    # Tank capacitance is linear in the band code, so 1/f^2 at mid-window
    # through two probe bands predicts the band centred nearest the target.
    probes = (3, 12)
    inverse = [run_band(header, netlist, folder, band, [middle])[0]["f"] ** -2
               for band in probes]
    if not inverse[1] > inverse[0]:
        raise spice.SimulationError(f"band {probes[1]} does not run below band {probes[0]}")
    share = (target_hz ** -2 - inverse[0]) / (inverse[1] - inverse[0])
    band = int(np.clip(round(probes[0] + share * (probes[1] - probes[0])), 0, BANDS - 1))

    tried = set()
    while True:
        tried.add(band)
        points = run_band(header, netlist, folder, band, np.linspace(*WINDOW, 5))
        curve = [(float(p["vctrl"]), float(p["f"])) for p in points]
        volts = np.array([c[0] for c in curve])
        freqs = np.array([c[1] for c in curve])
        if np.any(np.diff(freqs) <= 0):
            raise spice.SimulationError(f"band {band}: frequency does not rise with vctrl")
        if freqs[0] <= target_hz <= freqs[-1]:
            break
        band += 1 if target_hz < freqs[0] else -1
        if band in tried or not 0 <= band < BANDS:
            raise spice.SimulationError(f"no band reaches {target_hz / 1e9:.3f} GHz inside the window")
    vlock = float(np.interp(target_hz, freqs, volts))

    # Gain from two held points 0.1 V either side of the lock voltage
    around = [max(WINDOW[0], vlock - 0.1), min(WINDOW[1], vlock + 0.1)]
    pair = run_band(header, netlist, folder, band, around)
    kvco = measure.tuning_gain([p["vctrl"] for p in pair], [p["f"] for p in pair])
    return dict(band=int(band), vctrl=vlock, kvco=float(kvco), curve=curve,
                around=[(float(p["vctrl"]), float(p["f"])) for p in pair])


# =============================================================================
# Bench
# =============================================================================
def band_figures(bands):
    """Range, overlap, gains, swing and tail from each band's points at POINTS."""
    if len(bands) != BANDS:
        raise spice.SimulationError(f"{len(bands)} bands swept, {BANDS} needed")
    edges, gains, swings, tails = [], [], [], []
    for band, points in enumerate(bands):
        if [p["vctrl"] for p in points] != list(POINTS):
            raise spice.SimulationError(f"band {band}: points not at {POINTS} V")
        freqs = [p["f"] for p in points]
        try:
            edges.append((min(freqs), max(freqs)))
            gains.append(measure.tuning_gain(MID, freqs[1:3]))
        except ValueError as error:
            raise spice.SimulationError(f"band {band}: {error}") from None
        swings.append(min(p["swing"] for p in points))
        tails.append(np.mean([p["tail"] for p in points[1:3]]))

    try:
        overlap = measure.band_overlap_pct(edges)
    except ValueError as error:
        raise spice.SimulationError(f"band edges: {error}") from None
    return dict(fmin=min(e[0] for e in edges), fmax=max(e[1] for e in edges), overlap=overlap,
                gains=gains, swing=min(swings), tail=float(np.mean(tails)))


def lock_point(bands, target_hz=TARGET):
    """Band crossing target_hz nearest mid-window, and its vctrl there."""
    middle = 0.5 * sum(WINDOW)
    best = None
    for band, points in enumerate(bands):
        volts = [p["vctrl"] for p in points]
        freqs = [p["f"] for p in points]
        if np.all(np.diff(freqs) > 0) and freqs[0] <= target_hz <= freqs[-1]:
            vlock = float(np.interp(target_hz, freqs, volts))
            if best is None or abs(vlock - middle) < abs(best[1] - middle):
                best = (band, vlock)
    if best is None:
        raise spice.SimulationError(f"no band reaches {target_hz / 1e9:.3f} GHz inside the window")
    return best


def push_points(band, vlock, vdd):
    """Control pair either side of the lock point, then the lock point at the supply steps."""
    around = [max(WINDOW[0], vlock - 0.1), min(WINDOW[1], vlock + 0.1)]
    return [(band, around[0], vdd), (band, around[1], vdd),
            (band, vlock, vdd - PUSH_STEP), (band, vlock, vdd + PUSH_STEP)]


def push_figures(points):
    """Supply pushing and tuning gain (Hz/V each) from the runs of push_points."""
    pair, (low, high) = points[:2], points[2:4]
    gain = measure.tuning_gain([p["vctrl"] for p in pair], [p["f"] for p in pair])
    return (high["f"] - low["f"]) / (2 * PUSH_STEP), gain


def plot(path, bands, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band, points in enumerate(bands):
        axes.plot([point["vctrl"] for point in points], [point["f"] / 1e9 for point in points],
                  marker=".", color=plt.cm.viridis(band / (BANDS - 1)), label=f"{band}")
    axes.axhspan(4.875, 5.125, color="0.85", zorder=0, label="4.875 to 5.125 GHz")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Oscillator bands at {corner}, extracted core with its loads")
    axes.legend(fontsize=6, ncol=3, title="band", title_fontsize=7, loc="upper left")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, metadata={"Description": "Generated by benches/vco.py (make plots)"})


def main():
    header, netlist, folder = spice.signoff_paths()
    _, vdd, _ = spice.corner()
    devices = core_nets(netlist)
    slow = sweep_start(header, netlist, folder, vdd)

    # Band sweep in one deck, on the short window
    sweep = [(band, vctrl, vdd) for band in range(BANDS) for vctrl in POINTS]
    found = run_points(header, netlist, folder, "vco_sweep", sweep, devices, SWEEP, slow)
    bands = [found[band * len(POINTS):(band + 1) * len(POINTS)] for band in range(BANDS)]
    result = band_figures(bands)
    lock_band, vlock = lock_point(bands)

    # The pushing and the sweep points of largest device voltage run again on
    # the full window. The pushing takes the difference of two held
    # frequencies, and the bank's switch nodes are still charging at 2 ns.
    # The tail gate moves the frequency by about 2.5 MHz a mV, so each supply
    # step of the pushing gets its own steady start, in its own deck.
    worst = sorted(range(len(sweep)), key=lambda k: found[k]["vmax"], reverse=True)[:RERUN]
    pushing = push_points(lock_band, vlock, vdd)
    full = run_points(header, netlist, folder, "vco_full", pushing[:2] + [sweep[k] for k in worst],
                      devices, slow=slow)
    for index, point in enumerate(pushing[2:]):
        stepped = sweep_start(header, netlist, folder, point[2], lock_band, vlock)
        full[2 + index:2 + index] = run_points(header, netlist, folder, f"vco_push{index}", [point],
                                               devices, slow=stepped)
    push, gain = push_figures(full[:4])
    peak = max(found + full[4:], key=lambda p: p["vmax"])

    print(f"fmin_ghz = {result['fmin'] / 1e9:.4f}")
    print(f"fmax_ghz = {result['fmax'] / 1e9:.4f}")
    print(f"overlap_pct = {result['overlap']:.2f}")
    for band, gain_hz in enumerate(result["gains"]):
        print(f"kvco_b{band:02d}_mhz_per_v = {gain_hz / 1e6:.1f}")
    print(f"swing_v = {result['swing']:.3f}")
    print(f"tail_ma = {result['tail'] * 1e3:.3f}")
    print(f"vmax_v = {peak['vmax']:.3f}")
    print(f"# largest terminal voltage on {peak['vmax_device']} at vctrl {peak['vctrl']:g} V")
    print(f"lock_band = {lock_band}")
    print(f"lock_vctrl_v = {vlock:.3f}")
    print(f"push_mhz_per_v = {push / 1e6:.1f}")
    print(f"kvco_lock_mhz_per_v = {gain / 1e6:.1f}")
    print(f"push_ratio = {abs(push) / gain:.3f}")

    if os.environ.get("VCO_PLOT"):
        name, _, temp = spice.corner()
        path = pathlib.Path(os.environ["VCO_PLOT"])
        plot(path.with_name(f"{path.stem}_{temp:g}C{path.suffix}"), bands, f"{name} {temp:g} C")


if __name__ == "__main__":
    spice.bench_main("vco", main)
