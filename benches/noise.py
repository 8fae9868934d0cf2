# =============================================================================
# noise.py  Device noise decks and the jitter estimate of the loop
# =============================================================================
import os
import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

BENCHES = pathlib.Path(__file__).resolve().parent
sys.path[:0] = [str(BENCHES), str(BENCHES.parent)]

import divider                      # noqa: E402
import loads                        # noqa: E402
import measure                      # noqa: E402
import spice                        # noqa: E402
import vco                          # noqa: E402
from model import jitter, loop_model  # noqa: E402

FREF = 156.25e6
N = 32
BAND = (10e3, 20e6)                 # integration limits (Hz)
GRID = np.logspace(4, 8, 161)       # loop grid, inside the filter's measured span
SWEEP = "dec 10 1e3 1e10"           # every .noise sweep
COIL = spice.ROOT / "circuits" / "coil_pi.spice"
WORKERS = 2

# Oscillator impulse sensitivity
KICKS = 16
KICK_CHARGE = 5e-15
KICK_WIDTH = 4e-12
KICK_EDGE = 1e-12
KICK_SPACING = 7                    # cycles between kicks
KICK_START = 2.4e-9                 # first kick, after the start-up
QUIET = 3                           # cycles before each kick that the fit reads
ISF_STEP = 1e-12                    # 200 steps a cycle
HARMONICS = 6
PHASES = 12                         # frozen bias points of the cycle
PUSH_AMPS = 4e-6                    # reference pushed either way, 4 % of 100 uA
PUSH_STEP = 2e-12                   # 100 steps a cycle, for a difference of two frequencies
PUSH_STOP = 5e-9
PUSH_SETTLED = 2.5e-9

# PFD and divider edges
EDGE_CHARGE = 1e-15
EDGE_STEP = 10e-12                  # edges within 10 % of a 2 ps run
EDGE_NODES = ("d2p", "d4", "d8", "fb", "up", "dn")

OSC_GROUPS = (("pair", r"\.xcore\.xm[pn][12](_\d+)?\."),
              ("tail", r"\.xcore\.(xmpt|xmpd|xrf|xcf|xmpen)(_\d+)?\."),
              ("bias", r"\.xbias\."),
              ("tank", r"."))
TAIL_FED = ("tail", "bias")
PUMP_GROUPS = (("bias", r"\.xbias\."), ("cp", r"\.xcp\."))
FILTER_GROUPS = (("filter", r"\.xlpf\."),)
SOURCES = dict(osc=("osc_pair", "osc_tail", "osc_tank"), cp=("cp_cp",), filter=("filter",),
               bias=("osc_bias", "cp_bias"), div=("div",))
LABELS = dict(osc="oscillator", cp="pump", filter="filter resistors", bias="bias references",
              div="PFD and dividers")

CONTROL = """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{commands}
.endc
"""


# =============================================================================
# Noise tables
# =============================================================================
def noise_commands(output, source, name):
    """One .noise sweep on the default solver, its spectra written to name.dat."""
    return f"noise {output} {source} {SWEEP} 1\nsetplot noise1\nwrdata {name}.dat all"


def device_spectra(table):
    """Per device: total and flicker amplitude spectra of a noise1 table.

    ngspice writes one vector for each device and one for each of its noise
    sources, whose names extend the device's name by '.' or '_'.
    """
    names = [name for name in table if name.startswith("onoise") and name != "onoise_spectrum"]
    if not names:
        raise spice.SimulationError("the noise table holds no device spectra")
    known = set(names)
    devices = {}
    for name in names:
        parent = any(name[:cut] in known and name[cut] in "._" for cut in range(7, len(name)))
        if parent:
            continue
        flicker = next((table[name + tag] for tag in (".1overf", "_1overf") if name + tag in known),
                       np.zeros_like(table[name]))
        devices[name] = (np.abs(table[name]), np.abs(flicker))
    return devices


def channel_gaps(path):
    """Noise table in which a device's channel-noise column may be NaN.

    At ff and -40 C the kit model returns NaN channel noise for the pump's
    fully-on enable switches, and ngspice leaves it out of their device totals.
    Those devices are named on stderr. Any other non-finite column fails.
    """
    with open(path) as handle:
        header = handle.readline().split()
    channels = {name for name in header if name.startswith("onoise.") and name.endswith(".id")}
    table = spice.read_table(path, unset=channels)
    table["time"] = next(iter(table.values()))
    gaps = sorted(name[:-3] for name in channels if not np.all(np.isfinite(table[name])))
    if gaps:
        print(f"noise: channel noise of {', '.join(gaps)} is NaN in the kit model here and is left "
              "out of their totals, so the pump noise is low by their channel share", file=sys.stderr)
    return table


def group_of(name, groups):
    for group, pattern in groups:
        if re.search(pattern, name + "."):
            return group
    return None


def group_psd(devices, groups, f_table, f_out, part=0):
    """Summed PSD (unit^2/Hz) of each group, moved onto f_out in log-log.
    part 0 takes each device's whole noise, part 1 its flicker alone."""
    totals = {}
    for name, spectra in devices.items():
        group = group_of(name, groups)
        if group is None:
            continue
        totals[group] = totals.get(group, 0) + spectra[part] ** 2
    return {group: np.exp(np.interp(np.log(f_out), np.log(f_table), np.log(psd + 1e-60)))
            for group, psd in totals.items()}


# =============================================================================
# Oscillator: impulse sensitivity
# =============================================================================
def coil_inductance(path=COIL):
    """Series inductance ls of the coil's pi model (H)."""
    scale = dict(f=1e-15, p=1e-12, n=1e-9, u=1e-6, m=1e-3)
    match = re.search(r"(?im)^\s*ls\s+\S+\s+\S+\s+([0-9.]+(?:e-?\d+)?)([fpnum]?)", path.read_text())
    if not match:
        raise spice.SimulationError(f"{path}: no series inductance ls")
    return float(match.group(1)) * scale.get(match.group(2).lower(), 1.0)


def circuit(band, vlock, vdd, folder, tag):
    """The oscillator with its loads as the vco bench builds it, no analyses.
    vctrl is held ideally here, since the filter's own noise is taken in the
    closed loop."""
    text = vco._body(band, [vlock], vdd, folder, tag, filtered=False)
    return text.split(".control")[0]


def kick_times(period):
    return [KICK_START + k * KICK_SPACING * period + k * period / KICKS for k in range(KICKS)]


def isf_run(bench, start):
    period = 1 / vco.TARGET
    kicks = kick_times(period)
    amplitude = KICK_CHARGE / (KICK_WIDTH + KICK_EDGE)
    points = ["0 0"]
    for t in kicks:
        begin = t - 0.5 * (KICK_WIDTH + 2 * KICK_EDGE)
        points += [f"{begin:.6e} 0", f"{begin + KICK_EDGE:.6e} {amplitude:.6g}",
                   f"{begin + KICK_EDGE + KICK_WIDTH:.6e} {amplitude:.6g}",
                   f"{begin + 2 * KICK_EDGE + KICK_WIDTH:.6e} 0"]
    stop = kicks[-1] + (KICK_SPACING + 1) * period
    body = circuit(start["band"], start["vlock"], bench.vdd, bench.folder, "isf")
    body += f"* charge kicks into tankp, out of tankn\nikick tankn tankp pwl({' '.join(points)})\n"
    body += CONTROL.format(commands=f"tran {ISF_STEP:g} {stop:.6g} 0 {ISF_STEP:g}\n"
                                    "wrdata isf.dat v(tankp) v(tankn)")
    bench.run("isf", body, tops=True)
    table = bench.waves("isf")
    return isf_figures(table["time"], table["v(tankp)"], table["v(tankn)"], kicks, period)


def isf_shifts(rises, falls, kicks, ends, period):
    """Phase steps of the kicks from the crossings in the QUIET cycles before each end."""
    def quiet(times):
        times = np.asarray(times, dtype=float)
        keep = np.zeros(times.size, bool)
        for end in ends:
            keep |= (times > end - QUIET * period - 0.5 * KICK_WIDTH) & (times < end - KICK_WIDTH)
        return times[keep & (times > vco.SETTLED)]

    return jitter.phase_shifts(quiet(rises), quiet(falls), kicks, period)


def isf_figures(t, vp, vn, kicks, period):
    """Phase steps of the kicks, and one unkicked cycle of both tank nodes."""
    kicks = np.asarray(kicks)
    vd = vp - vn
    rises = measure.crossings(t, vd, 0.0, "rise")
    falls = measure.crossings(t, vd, 0.0, "fall")
    phases, shifts, fitted = isf_shifts(rises, falls, kicks, np.append(kicks, t[-1] + period), period)

    # one cycle before the first kick, from a rising crossing
    before = rises[(rises < kicks[0] - period) & (rises > vco.SETTLED)]
    if before.size < 2:
        raise spice.SimulationError("no whole cycle before the first kick")
    t0 = before[-1]
    x = 2 * np.pi * np.arange(PHASES) / PHASES
    cycle = t0 + x / (2 * np.pi) * fitted
    window = (t > before[0]) & (t < kicks[0] - KICK_WIDTH)
    return dict(phases=phases, shifts=shifts, period=fitted, x=x,
                vp=np.interp(cycle, t, vp), vn=np.interp(cycle, t, vn),
                amplitude=0.5 * float(np.ptp(vd[window])))


# =============================================================================
# Oscillator: device noise at frozen bias points
# =============================================================================
def frozen_body(start, vdd, folder, vp, vn, names):
    """The tank held by sources at each phase in turn, one .noise sweep each;
    (i(vfp) - i(vfn)) / 2 is read on node sense.

    The phases share one deck because loading the models costs as much as
    several sweeps. Each sweep starts from its own operating point.
    """
    body = circuit(start["band"], start["vlock"], vdd, folder, names[0])
    body = "\n".join(line for line in body.splitlines() if not line.lower().startswith(".ic"))
    sweeps = []
    for p, n, name in zip(vp, vn, names):
        sweeps += [f"alter vfp dc = {p:.6f}", f"alter vfn dc = {n:.6f}",
                   noise_commands("v(sense)", "vdum", name), "destroy all"]
    return body + f"""
* tank frozen at one phase of the cycle
vfp   tankp 0 {vp[0]:.6f}
vfn   tankn 0 {vn[0]:.6f}
hsp   sense mid vfp 0.5
hsn   mid   0   vfn -0.5
vdum  dum   0 dc 0 ac 1
rdum  dum   0 1k
""" + CONTROL.format(commands="\n".join(sweeps))


def oscillator_noise(bench, start, isf):
    names = [f"osc_noise_{k:02d}" for k in range(PHASES)]
    bench.run("osc_noise", frozen_body(start, bench.vdd, bench.folder, isf["vp"], isf["vn"], names), tops=True)
    spectra = [device_spectra(bench.waves(name)) for name in names]
    f_table = np.real(bench.waves(names[0])["time"])
    return f_table, spectra


def oscillator_sources(f_table, spectra, f0, grid=GRID):
    """White PSD at f0 of each oscillator group at every frozen phase, and the
    flicker PSD on grid of each of its devices, shape (devices, phases, grid).

    Flicker is taken here only for devices on a tank node, whose sign into the
    tank holds over the cycle. Slow noise of the tail current is left to
    pushing_psd.
    """
    log_f = np.log(f_table)
    white_at = np.log(f0)
    sources = {}
    for group, _ in OSC_GROUPS:
        white = np.zeros(len(spectra))
        flicker = []
        for name in spectra[0]:
            if group_of(name, OSC_GROUPS) != group:
                continue
            total = np.array([phase[name][0] for phase in spectra])
            slow = np.array([phase[name][1] for phase in spectra])
            thermal = np.clip(total ** 2 - slow ** 2, 0, None)
            white += np.exp(np.array([np.interp(white_at, log_f, np.log(row + 1e-60)) for row in thermal]))
            if group not in TAIL_FED and np.any(slow > 0):
                flicker.append(np.exp([np.interp(np.log(grid), log_f, np.log(row ** 2 + 1e-60))
                                       for row in slow]))
        sources[group] = (white, np.array(flicker) if flicker else None)
    return sources


def oscillator_psd(isf, f_table, spectra, f0):
    """Free-running S_phi of each oscillator group on GRID from the ISF, and
    the sensitivity."""
    sensitivity = jitter.periodic_fit(isf["phases"], isf["shifts"] / KICK_CHARGE, HARMONICS, isf["x"])
    psd = {group: jitter.oscillator_psd(GRID, sensitivity, white, flicker)
           for group, (white, flicker) in oscillator_sources(f_table, spectra, f0).items()}
    return psd, sensitivity


# =============================================================================
# Oscillator: pushing by the tail current
# =============================================================================
def pushing_run(bench, start):
    """Frequency against core supply current, the reference pushed either way."""
    names = ("push_low", "push_high")

    def one(index):
        body = circuit(start["band"], start["vlock"], bench.vdd, bench.folder, names[index])
        body += f"ipush ibias 0 dc {(2 * index - 1) * PUSH_AMPS:g}\n"
        body += CONTROL.format(commands=f"tran {PUSH_STEP:g} {PUSH_STOP:g} 0 {PUSH_STEP:g}\n"
                                        f"wrdata {names[index]}.dat v(tankp) v(tankn) i(vcore)")
        bench.run(names[index], body, tops=True)
        return push_point(bench.waves(names[index]))

    with ThreadPoolExecutor(WORKERS) as pool:
        (f_low, i_low), (f_high, i_high) = pool.map(one, range(2))
    return jitter.pushing_gain(f_low, f_high, i_low, i_high)


def push_point(table):
    """Frequency and core supply current of one pushed run after its start-up."""
    settled = table["time"] > PUSH_SETTLED
    vd = (table["v(tankp)"] - table["v(tankn)"])[settled]
    return (measure.frequency(table["time"][settled], vd, 0.0),
            -float(np.mean(table["i(vcore)"][settled])))


def core_current_noise(bench, start):
    """Slow noise of the core supply current of each tail-fed group, balanced tank,
    whole and its flicker part."""
    body = circuit(start["band"], start["vlock"], bench.vdd, bench.folder, "core_noise")
    body = "\n".join(line for line in body.splitlines() if not line.lower().startswith(".ic"))
    body += """
hcore sense 0 vcore 1
vdum  dum   0 dc 0 ac 1
rdum  dum   0 1k
""" + CONTROL.format(commands=noise_commands("v(sense)", "vdum", "core_noise"))
    bench.run("core_noise", body, tops=True)
    table = bench.waves("core_noise")
    devices, f_table = device_spectra(table), np.real(table["time"])
    psd = group_psd(devices, OSC_GROUPS, f_table, GRID)
    slow = group_psd(devices, OSC_GROUPS, f_table, GRID, part=1)
    return {group: (psd[group], slow[group]) for group in TAIL_FED}


# =============================================================================
# Pump, filter and bias
# =============================================================================
def pump_noise(bench, start):
    """White and flicker PSD of the pump's output current with both sources on,
    out at lock, for each group."""
    trim = start["trim"]
    body = f"""
vpll vdd 0 {{vdd}}
ven  en  0 {{vdd}}
vup  up  0 {{vdd}}
vupb upb 0 0
vdn  dn  0 {{vdd}}
vdnb dnb 0 0
vi1  i1  0 {trim[0] * bench.vdd}
vi0  i0  0 {trim[1] * bench.vdd}
vout out 0 {start["vlock"]:.5f}
hsense sense 0 vout 1
vdum dum 0 dc 0 ac 1
rdum dum 0 1k
xbias en ib_cp ib_dac ib_vco ib_buf vdd 0 bias
xcp   up upb dn dnb out en i1 i0 ib_cp vdd 0 cp
rdac  vdd ib_dac 40k
rvco  vdd ib_vco 10k
rbuf  ib_buf 0 10k
""" + CONTROL.format(commands=noise_commands("v(sense)", "vdum", "pump_noise"))
    bench.run("pump_noise", body, tops=False)
    table = channel_gaps(bench.folder / "pump_noise.dat")
    devices, f_table = device_spectra(table), np.real(table["time"])
    total = group_psd(devices, PUMP_GROUPS, f_table, GRID)
    slow = group_psd(devices, PUMP_GROUPS, f_table, GRID, part=1)
    return {group: (np.clip(total[group] - slow[group], 0, None), slow[group]) for group in total}


def filter_noise(bench, start):
    """Open-loop voltage PSD on vctrl from the filter resistors, varactors as cvar."""
    body = f"""
vhold hold 0 dc {start["vlock"]:.5f} ac 1
lhold hold cp 1e9
xlpf  cp int vctrl 0 lpf
cvar  vctrl 0 {start["cvar"]:.4g}
cw_cp    cp    0 {loads.PUMP_OUTPUT}
cw_int   int   0 {loads.FILTER_INT}
cw_vctrl vctrl 0 {loads.CONTROL}
""" + CONTROL.format(commands=noise_commands("v(vctrl)", "vhold", "filter_noise"))
    bench.run("filter_noise", body, tops=False)
    table = bench.waves("filter_noise")
    return group_psd(device_spectra(table), FILTER_GROUPS, np.real(table["time"]), GRID)


# =============================================================================
# PFD and divider edges
# =============================================================================
def flat_divchain(ports):
    """The divchain subcircuit of pll_top as top-level lines, its ports on the
    given nodes and its inner nodes under their own names."""
    found = spice.subckt(spice.TOPS.read_text(), "divchain")
    if not found:
        raise spice.SimulationError(f"{spice.TOPS} holds no divchain subcircuit")
    names, body = found
    if sorted(names) != sorted(ports):
        raise spice.SimulationError(f"divchain ports {' '.join(names)} are not {' '.join(ports)}")
    lines = []
    for line in body:
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        lines.append(" ".join(ports.get(word, word) for word in words))
    return "\n".join(lines)


def edge_body(start, vdd, kicks, cycles, step, name):
    """Divider chain at 5 GHz into the PFD and pump, with charge kicks."""
    period = 1 / vco.TARGET
    release = divider.SETTLE_CYCLES * period
    stop = release + (N * cycles + 16) * period
    first_ref = release + N * period + 0.3e-9
    amplitude = EDGE_CHARGE / (KICK_WIDTH + KICK_EDGE)
    sources = []
    for node, t in kicks.items():
        begin = t - 0.5 * (KICK_WIDTH + 2 * KICK_EDGE)
        sources.append(f"ik_{node} 0 {node} pwl(0 0 {begin:.6e} 0 {begin + KICK_EDGE:.6e} {amplitude:.6g} "
                       f"{begin + KICK_EDGE + KICK_WIDTH:.6e} {amplitude:.6g} "
                       f"{begin + 2 * KICK_EDGE + KICK_WIDTH:.6e} 0)")
    edge = 100e-12

    # No varactor here, so KLU serves, with the same edges in less time
    return f"""
.options method=trap klu
vdd    vdd   0 {vdd}
vlogic logic 0 {vdd}
ven    en    0 {vdd}

* tank-like drive at the lock frequency
vtp   tankp 0 sin({divider.COMMON_MODE} {divider.AMPLITUDE} {vco.TARGET:.6g} 0 0 0)
vtn   tankn 0 sin({divider.COMMON_MODE} {divider.AMPLITUDE} {vco.TARGET:.6g} 0 0 180)
rtp   tankp inp {divider.SOURCE_OHMS}
rtn   tankn inn {divider.SOURCE_OHMS}
vrst  rst_in 0 pwl(0 {vdd} {release - 100e-12:.6g} {vdd} {release:.6g} 0)
xrst  rst_in 0 0 logic logic rst sky130_fd_sc_hd__buf_2

* reference from 50 ohm through a kit buffer, near the fb edges
vref_src ref_src 0 pulse(0 {vdd} {first_ref:.6g} {edge} {edge} {1 / FREF / 2 - edge:.6g} {1 / FREF:.6g})
rref_src ref_src ref_in 50
xref_buf ref_in 0 0 logic logic ref sky130_fd_sc_hd__buf_4

* divchain of pll_top, laid out flat so that its inner nodes can be kicked
{flat_divchain(dict(inp="inp", inn="inn", fb="fb", rst="rst", en="en", vdd="vdd", vss="0"))}

* loads: count divider, PFD and pump at the lock voltage
xcnt  fb rst cnt_clk vdd 0 div4
cw_fb fb 0 {loads.FEEDBACK}
xpfd  ref fb rst up upb dn dnb vdd 0 pfd
vi1   i1 0 {start["trim"][0] * vdd}
vi0   i0 0 {start["trim"][1] * vdd}
vout  out 0 {start["vlock"]:.5f}
xbias en ib_cp ib_dac ib_vco ib_buf vdd 0 bias
xcp   up upb dn dnb out en i1 i0 ib_cp vdd 0 cp
rdac  vdd ib_dac 40k
rvco  vdd ib_vco 10k
rbuf  ib_buf 0 10k

{chr(10).join(sources)}
""" + CONTROL.format(commands=f"tran {step:g} {stop:.6g} 0 {step:g}\n"
                              f"wrdata {name}.dat " + " ".join(f"v({node})" for node in EDGE_NODES))


def rising(table, node, level):
    return measure.crossings(table["time"], table[f"v({node})"], level, "rise")


def nearest(edges, t):
    return float(edges[np.argmin(np.abs(edges - t))])


def edge_run(bench, start):
    """Each node kicked once, on the second fb cycle, at an edge that starts no
    other kicked edge. The drive is strictly periodic, so an edge's unkicked
    time is the same edge one fb cycle earlier plus 32 oscillator periods."""
    vdd, level = bench.vdd, bench.vdd / 2
    release = divider.SETTLE_CYCLES / vco.TARGET
    fb_period = N / vco.TARGET

    # a short plain run places the kicks
    bench.run("edges_plain", edge_body(start, vdd, {}, 2, EDGE_STEP, "edges_plain"), tops=False)
    plain = bench.waves("edges_plain")
    fb = rising(plain, "fb", level)
    fb = fb[fb > release]
    if fb.size < 2:
        raise spice.SimulationError(f"only {fb.size} fb edges after the release")
    marks = dict(d2p=0.25, d4=0.5, d8=0.7)
    first = {node: nearest(rising(plain, node, level), fb[0] + share * fb_period)
             for node, share in marks.items()}
    first["fb"] = fb[1]
    first["up"] = nearest(rising(plain, "up", level), fb[1])
    first["dn"] = nearest(rising(plain, "dn", level), fb[1])

    widths = []
    for node in ("up", "dn"):
        falls = measure.crossings(plain["time"], plain[f"v({node})"], level, "fall")
        widths.append(falls[falls > first[node]][0] - first[node])
    on_time = min(widths)

    kicks = {node: t + fb_period for node, t in first.items()}
    bench.run("edges_kicked", edge_body(start, vdd, kicks, 3, EDGE_STEP, "edges_kicked"), tops=False)
    kicked = bench.waves("edges_kicked")
    figures = edge_figures(kicked, kicks, fb_period, level, bench.temp)
    return dict(figures, on_time=on_time)


def edge_figures(table, kicks, fb_period, level, temp_c):
    """Timing noise of each kicked edge from its shift and slew. The dn edge
    follows the kicked fb edge, so the fb shift is taken off its own."""
    shifts, slews = {}, {}
    for node, target in kicks.items():
        edges = rising(table, node, level)
        earlier = nearest(edges, target - fb_period)
        shifts[node] = nearest(edges, target) - earlier - fb_period
        slope = np.gradient(table[f"v({node})"], table["time"])
        slews[node] = float(np.interp(earlier, table["time"], slope))
    shifts["dn"] -= shifts["fb"]

    sigmas = {}
    for node, shift in shifts.items():
        if not shift < 0 or not slews[node] > 0:
            raise spice.SimulationError(f"{node}: a kick moved its rising edge by {shift:g} s "
                                        f"at a slew of {slews[node]:g} V/s")
        sigmas[node] = jitter.edge_jitter(-shift, EDGE_CHARGE, slews[node], temp_c)
    return dict(sigmas=sigmas, shifts=shifts)


# =============================================================================
# Stage
# =============================================================================
def jitter_stage(bench, start):
    print("noise: jitter is an estimate from simulated sensitivities and .noise of "
          "frozen bias points; ngspice has no periodic noise analysis and its devices "
          "are silent in transient", file=sys.stderr)
    f0 = vco.TARGET
    isf = isf_run(bench, start)
    f_table, spectra = oscillator_noise(bench, start, isf)
    free, sensitivity = oscillator_psd(isf, f_table, spectra, f0)
    pushing = pushing_run(bench, start)
    flicker = {}
    for group, (psd, slow) in core_current_noise(bench, start).items():
        free[group] = free[group] + jitter.pushing_psd(GRID, pushing, psd)
        flicker[group] = jitter.pushing_psd(GRID, pushing, slow)
    q_max = jitter.tank_charge(1 / isf["period"], coil_inductance(), isf["amplitude"])
    gamma_rms, gamma_dc = jitter.gamma_figures(sensitivity * q_max)

    pump = pump_noise(bench, start)
    vctrl = filter_noise(bench, start)
    edges = edge_run(bench, start)
    duty = edges["on_time"] * FREF
    sigma_edges = float(np.sqrt(sum(s ** 2 for s in edges["sigmas"].values())))

    z = loop_model.resample_impedance(GRID, start["f_filter"], start["z_filter"])
    shaped = {}
    for group, psd in free.items():
        shaped[f"osc_{group}"] = jitter.output_psd(GRID, start["icp"], start["kvco"], N, z,
                                                    oscillator=psd)["oscillator"]
    for group, psd in pump.items():
        shaped[f"cp_{group}"] = jitter.output_psd(GRID, start["icp"], start["kvco"], N, z,
                                                   pump=jitter.gated_psd(*psd, duty))["pump"]
    shaped["filter"] = jitter.output_psd(GRID, start["icp"], start["kvco"], N, z,
                                         vctrl=vctrl["filter"])["vctrl"]
    shaped["div"] = jitter.output_psd(GRID, start["icp"], start["kvco"], N, z,
                                      pfd=jitter.edge_psd(GRID, sigma_edges, FREF))["pfd"]

    parts = {name: jitter.rms_jitter(GRID, psd / 2, f0, *BAND) for name, psd in shaped.items()}
    totals = {key: float(np.sqrt(sum(parts[name] ** 2 for name in names)))
              for key, names in SOURCES.items()}
    total = float(np.sqrt(sum(value ** 2 for value in totals.values())))
    percent = jitter.shares(totals)

    free_total = sum(free.values())
    pn_1mhz = 10 * np.log10(np.interp(np.log(1e6), np.log(GRID), free_total) / 2)
    core = free["pair"] + free["tail"] + free["tank"]
    pn_core = 10 * np.log10(np.interp(np.log(1e6), np.log(GRID), core) / 2)
    figures = dict(jitter_ps=total * 1e12)
    for key, value in totals.items():
        figures[f"jitter_{key}_ps"] = value * 1e12
    for key, value in percent.items():
        figures[f"jitter_{key}_pct"] = value
    for group in ("pair", "tail", "tank", "bias"):
        figures[f"jitter_osc_{group}_ps"] = parts[f"osc_{group}"] * 1e12
    figures["jitter_cp_bias_ps"] = parts["cp_bias"] * 1e12

    # Flicker part of the tail current's noise
    for group, psd in flicker.items():
        shaped_flicker = jitter.output_psd(GRID, start["icp"], start["kvco"], N, z, oscillator=psd)["oscillator"]
        figures[f"jitter_osc_{group}_flicker_ps"] = jitter.rms_jitter(GRID, shaped_flicker / 2, f0, *BAND) * 1e12

    figures.update(pn_osc_1mhz_dbc=pn_1mhz, pn_osc_core_1mhz_dbc=pn_core,
                   pushing_mhz_per_ma=pushing / 1e9, isf_gamma_rms=gamma_rms, isf_gamma_dc=gamma_dc,
                   isf_qmax_fc=q_max * 1e15, isf_kicks=len(isf["shifts"]),
                   tank_swing_v=isf["amplitude"], pfd_on_ps=edges["on_time"] * 1e12,
                   edge_jitter_fs=sigma_edges * 1e15)

    if os.environ.get("JITTER_PLOT"):
        plot(os.environ["JITTER_PLOT"], shaped, free_total, bench.corner)
    return figures


def plot(path, shaped, free, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=90)
    combined = {key: sum(shaped[name] for name in names) for key, names in SOURCES.items()}
    for key, psd in combined.items():
        axes.semilogx(GRID, 10 * np.log10(psd / 2), lw=1, label=LABELS[key])
    axes.semilogx(GRID, 10 * np.log10(sum(combined.values()) / 2), "k", lw=1.5, label="total")
    axes.semilogx(GRID, 10 * np.log10(free / 2), "k:", lw=1, label="oscillator, free running")
    axes.axvspan(*BAND, color="0.93", zorder=0)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Closed-loop phase noise by source at {corner} (estimate)")
    axes.set_ylim(-170, -60)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, metadata={"Description": "Generated by benches/noise.py (make model)"})
