#!/usr/bin/env python3
# =============================================================================
# loop.py  Loop model figures and the closed loop on transistors
# =============================================================================
import os
import pathlib
import re
import sys

import numpy as np

BENCHES = pathlib.Path(__file__).resolve().parent
sys.path[:0] = [str(BENCHES), str(BENCHES.parent)]

import measure                      # noqa: E402
import spice                        # noqa: E402
from model import loop_model        # noqa: E402
from noise import jitter_stage      # noqa: E402
from vco import kvco_at_lock        # noqa: E402

BEHAVIOURAL = BENCHES / "behavioural" / "osc_divider.spice"
STANDINS = BENCHES / "behavioural"

FREF = 156.25e6
N = 32
F_TARGET = FREF * N
T_REF = 1 / FREF

T_RELEASE = 5e-9            # oscillator start-up before the loop closes
REF_EARLY = 200e-12         # reference lead on the first fb edge
RELEASE_LAG = 50e-12        # release after the reference edge, at least
EDGE = 100e-12              # reference and control edges
SETTLE_TIME = 1.6e-6        # settling run length after the release, doubled if short
SETTLE_STEP = 50e-12        # largest step of the settling run
PPM_LIMIT = 50
FREQUENCY_CYCLES = 10       # feedback cycles a frequency reading averages
STEADY_PS = 5.0             # phase error spread allowed once settled
STEADY_CYCLES = 20

TRIMS = {0.7: (0, 0), 1.0: (0, 1), 1.4: (1, 0), 2.0: (1, 1)}
KVCO_NOMINAL = 150e6


def standin_netlist(netlist, cells, folder):
    """The leaves with the named cells swapped for their behavioural stand-ins."""
    text = netlist.read_text()
    for cell in cells:
        standin = STANDINS / f"{cell}.spice"
        if not standin.is_file():
            raise spice.SimulationError(f"LOOP_STANDINS: {cell} has no stand-in in {STANDINS}")
        start = re.search(rf"(?im)^\s*\.subckt\s+{cell}\s", text)
        end = re.compile(r"(?im)^\s*\.ends\b.*$").search(text, start.end()) if start else None
        if not end:
            raise spice.SimulationError(f"LOOP_STANDINS: {cell} is not a leaf of this netlist")
        text = text[:start.start()] + f".include {standin}\n" + text[end.end():]
    swapped = folder / "netlist_standins.spice"
    swapped.write_text(text)
    print(f"loop: behavioural stand-ins for {', '.join(cells)}", file=sys.stderr)
    return swapped


class Bench:
    def __init__(self):
        self.header, self.netlist, self.folder = spice.signoff_paths()
        self.corner, self.vdd, self.temp = spice.corner()
        cells = os.environ.get("LOOP_STANDINS", "")
        self.standins = [cell.strip() for cell in cells.split(",") if cell.strip()]
        if self.standins:
            self.netlist = standin_netlist(self.netlist, self.standins, self.folder)

    def run(self, name, body, wanted=(), tops=True):
        text = spice.deck(f"loop {name} {self.corner}", body, self.header, self.netlist, tops)
        return spice.run(text, self.folder, name, wanted)

    def waves(self, name):
        table = spice.read_table(self.folder / f"{name}.dat")
        table["time"] = next(iter(table.values()))
        return table


# =============================================================================
# Deck pieces
# =============================================================================
def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


def logic_input(node, levels, vdd):
    """A control input from a PWL source through a kit buffer on the bench supply."""
    points = " ".join(f"{t:.6g} {level * vdd:.4g}" for t, level in levels)
    return (f"v{node}_src {node}_src 0 pwl({points})\n"
            f"x{node}_buf {node}_src 0 0 vbench vbench {node} sky130_fd_sc_hd__buf_4\n")


def static_input(node, level, vdd):
    return logic_input(node, [(0, level)], vdd)


def switched_input(node, before, after, t_switch, vdd):
    return logic_input(node, [(0, before), (t_switch, before), (t_switch + EDGE, after)], vdd)


def reference(first_edge, vdd, single=False):
    """156.25 MHz from 50 ohm with 100 ps edges through a kit buffer."""
    if single:
        wave = f"pwl(0 0 {first_edge:.6g} 0 {first_edge + EDGE:.6g} {vdd})"
    else:
        wave = f"pulse(0 {vdd} {first_edge:.6g} {EDGE} {EDGE} {T_REF / 2 - EDGE:.6g} {T_REF:.6g})"
    return (f"vref_src ref_src 0 {wave}\n"
            f"rref_src ref_src ref_in 50\n"
            f"xref_buf ref_in 0 0 vbench vbench ref sky130_fd_sc_hd__buf_4\n")


def controls(start, t_release, vdd):
    """Closing mode until t_release, then closed loop.

    Static inputs share one buffer for each level, tied on by 0 V sources,
    because thirteen more buffers would double the run time.
    """
    band_bits = dict(zip(("b3", "b2", "b1", "b0"), bits(start["band"], 4)))
    code_bits = dict(zip(("code5", "code4", "code3", "code2", "code1", "code0"),
                         bits(start["code"], 6)))
    trim_bits = dict(zip(("icp1", "icp0"), start["trim"]))
    text = "vbench vbench 0 {vdd}\n"
    text += static_input("tie_hi", 1, vdd) + static_input("tie_lo", 0, vdd)
    for node, level in {**band_bits, **code_bits, **trim_bits, "pwr_en": 1}.items():
        text += f"vtie_{node} {node} {'tie_hi' if level else 'tie_lo'} 0\n"
    text += switched_input("preset", 1, 0, t_release, vdd)
    text += switched_input("rst_fb", 1, 0, t_release, vdd)
    text += switched_input("cp_en", 0, 1, t_release, vdd)
    return text


def preset_conditions(volts, prefix):
    """Filter nodes at the preset voltage; vctrl is a port of pll_top."""
    return " ".join(f"v({prefix}{node})={volts:.5f}" for node in ("cp", "int")) + f" v(vctrl)={volts:.5f}"


# Plain Newton from zero can drive the varactor model's log(cosh) out of
# range, and gmin stepping fails on the whole deck at ff, so the operating
# point goes straight to source stepping.
CONTROL = """
.options method=trap noopiter gminsteps=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{commands}
.endc
"""


# =============================================================================
# Block measurements
# =============================================================================
def dac_levels(bench):
    """DAC output voltage for every code, preset on, into the real filter."""
    commands = []
    for code in range(64):
        for name, level in zip(("c5", "c4", "c3", "c2", "c1", "c0"), bits(code, 6)):
            commands.append(f"alter v{name} = {level * bench.vdd}")
        commands += ["op", f"let dac_{code:02d} = v(int)", f"print dac_{code:02d}"]
    body = f"""
vpll vdd 0 {{vdd}}
ven  en  0 {{vdd}}
vpre pre 0 {{vdd}}
vc5 c5 0 0
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
xbias en ib_cp ib_dac ib_vco ib_buf vdd 0 bias
xdac  c5 c4 c3 c2 c1 c0 pre int ib_dac vdd 0 dac
xlpf  cp int vctrl 0 lpf
xcp   0 vdd 0 vdd cp 0 0 0 ib_cp vdd 0 cp
rvco  vdd ib_vco 10k
rbuf  ib_buf 0 10k
""" + CONTROL.format(commands="\n".join(commands))
    values = bench.run("dac_levels", body, [f"dac_{code:02d}" for code in range(64)], tops=False)
    return np.array([values[f"dac_{code:02d}"] for code in range(64)])


def pump_trim(kvco):
    """Trim that brings Icp*Kvco nearest its nominal product."""
    if not 0 < kvco < np.inf:
        raise ValueError(f"oscillator gain {kvco:g} Hz/V cannot set the pump trim")
    ratio = KVCO_NOMINAL / kvco
    factor = min(TRIMS, key=lambda f: abs(np.log(f / ratio)))
    return factor, TRIMS[factor]


def pump_current(bench, vctrl, trim):
    """Up and down currents of the pump at the lock voltage (A)."""
    cases = {"up": (1, 0), "dn": (0, 1), "off": (0, 0)}
    commands = []
    for name, (up, dn) in cases.items():
        commands += [f"alter vup = {up * bench.vdd}", f"alter vupb = {(1 - up) * bench.vdd}",
                     f"alter vdn = {dn * bench.vdd}", f"alter vdnb = {(1 - dn) * bench.vdd}",
                     "op", f"let i_{name} = i(vout)", f"print i_{name}"]
    body = f"""
vpll vdd 0 {{vdd}}
ven  en  0 {{vdd}}
vup  up  0 0
vupb upb 0 {{vdd}}
vdn  dn  0 0
vdnb dnb 0 {{vdd}}
vi1  i1  0 {trim[0] * bench.vdd}
vi0  i0  0 {trim[1] * bench.vdd}
vout out 0 {vctrl:.5f}
xbias en ib_cp ib_dac ib_vco ib_buf vdd 0 bias
xcp   up upb dn dnb out en i1 i0 ib_cp vdd 0 cp
rdac  vdd ib_dac 40k
rvco  vdd ib_vco 10k
rbuf  ib_buf 0 10k
""" + CONTROL.format(commands="\n".join(commands))
    values = bench.run("pump", body, ["i_up", "i_dn", "i_off"], tops=False)
    up = values["i_up"] - values["i_off"]
    down = values["i_off"] - values["i_dn"]
    if up <= 0 or down <= 0:
        raise spice.SimulationError(f"pump currents of the wrong sign: up {up:g} A, down {down:g} A")
    return up, down


def filter_response(bench, start, vctrl):
    """Transimpedance from pump current to vctrl, varactor load included."""
    band_bits = bits(start["band"], 4)
    code_bits = bits(start["code"], 6)
    sources = "".join(f"v{name} {name} 0 {level * bench.vdd}\n" for name, level in
                      zip(("b3", "b2", "b1", "b0", "c5", "c4", "c3", "c2", "c1", "c0"),
                          band_bits + code_bits))
    body = sources + f"""
vpll vdd 0 {{vdd}}
ven  en  0 {{vdd}}
vi1  i1  0 {start["trim"][0] * bench.vdd}
vi0  i0  0 {start["trim"][1] * bench.vdd}
xbias en ib_cp ib_dac ib_vco ib_buf vdd 0 bias
xcp   0 vdd 0 vdd cp en i1 i0 ib_cp vdd 0 cp
xlpf  cp int vctrl 0 lpf
xdac  c5 c4 c3 c2 c1 c0 0 int ib_dac vdd 0 dac
xvco  tankp tankn vctrl b3 b2 b1 b0 ib_vco en vdd 0 vco
xdiv  tankp tankn d2p d2n en vdd 0 cml_div2
xbuf  tankp tankn ck_p ck_n ib_buf en vdd 0 cml_buf
cckp  ck_p 0 60f
cckn  ck_n 0 60f
cw_cp    cp    0 4f
cw_int   int   0 6f
cw_vctrl vctrl 0 5f
vhold hold 0 {vctrl:.5f}
lhold hold cp 1e9
iac   0 cp dc 0 ac 1

* The oscillator alone, driven on vctrl, for its varactor load
xbias2 en ib_cp2 ib_dac2 ib_vco2 ib_buf2 vdd 0 bias
xvco2  tank2p tank2n vctrl2 b3 b2 b1 b0 ib_vco2 en vdd 0 vco
xdiv2  tank2p tank2n e2p e2n en vdd 0 cml_div2
xbuf2  tank2p tank2n ck2p ck2n ib_buf2 en vdd 0 cml_buf
cck2p  ck2p 0 60f
cck2n  ck2n 0 60f
rcp2   vdd ib_cp2 40k
rdac2  vdd ib_dac2 40k
vvar   vctrl2 0 dc {vctrl:.5f} ac 1
""" + CONTROL.format(commands="""op
let tank_cm = 0.5*(v(tankp) + v(tankn))
print tank_cm
ac dec 40 10k 1g
let z_re = real(v(vctrl))
let z_im = imag(v(vctrl))
let c_var = real(imag(i(vvar))/(-2*pi*frequency))
wrdata filter.dat z_re z_im c_var""")
    tank_cm = bench.run("filter", body, ["tank_cm"])["tank_cm"]
    table = bench.waves("filter")
    f = np.real(table["time"])
    band = (f > 1e6) & (f < 100e6)
    cvar = float(np.median(np.real(table["c_var"][band])))
    if not 0 < cvar < 5e-12:
        raise spice.SimulationError(f"varactor load {cvar:g} F is not plausible")
    return f, table["z_re"] + 1j * table["z_im"], cvar, tank_cm


def model_stage(bench):
    lock = kvco_at_lock(bench.header, bench.netlist, bench.folder)
    band, vlock, kvco = int(lock["band"]), float(lock["vctrl"]), float(lock["kvco"])
    if kvco <= 0:
        raise spice.SimulationError(f"oscillator gain {kvco:g} Hz/V at lock is not positive")
    factor, trim = pump_trim(kvco)

    levels = dac_levels(bench)
    curve = np.array(sorted(lock["curve"]))
    f_code = np.interp(levels, curve[:, 0], curve[:, 1])
    code = int(np.argmin(np.abs(f_code - F_TARGET)))
    start = dict(band=band, code=code, trim=trim, volts=float(levels[code]),
                 f_start=float(f_code[code]), curve=curve, kvco=kvco, vlock=vlock)

    up, down = pump_current(bench, vlock, trim)
    icp = 0.5 * (up + down)
    f, z, start["cvar"], start["tank_cm"] = filter_response(bench, start, vlock)
    start.update(icp=icp, icp_up=up, icp_dn=down, f_filter=f, z_filter=z, trim_factor=factor, levels=levels)
    g = loop_model.open_loop(f, icp, kvco, N, z)
    h = loop_model.closed_loop(g, N)
    figures = dict(bw_mhz=loop_model.bandwidth(f, h) / 1e6, pm_deg=loop_model.phase_margin(f, g),
                   crossover_mhz=loop_model.crossover(f, g) / 1e6,
                   kvco_mhz_per_v=kvco / 1e6, icp_ua=icp * 1e6,
                   icp_mismatch_pct=100 * (up - down) / icp, pump_trim=factor,
                   band=band, vctrl_lock_v=vlock)
    return figures, start


# =============================================================================
# Transistor run
# =============================================================================
PROBES = "v(ref) v(fb) v(rst_fb) v(xtop.tankp) v(xtop.tankn) v(vctrl) v(xtop.int) i(vpll)"


def top_deck(start, ref_text, t_stop, name, vdd, tank_cm):
    return f"""
vpll vdd 0 {{vdd}}
{controls(start, T_RELEASE, vdd)}
{ref_text}
xtop ref ck_p ck_n fb clk cnt_clk vctrl b3 b2 b1 b0 code5 code4 code3 code2 code1 code0
+ preset rst_fb cp_en pwr_en icp1 icp0 vdd 0 pll_top
cckp ck_p 0 60f
cckn ck_n 0 60f
.ic {preset_conditions(start["volts"], "xtop.")} v(xtop.tankp)={tank_cm + 0.05:.4f} v(xtop.tankn)={tank_cm - 0.05:.4f}
""" + CONTROL.format(commands=f"""tran 4p {t_stop:.6g} 0 4p
wrdata {name}.dat {PROBES}""")


def first_edge(table, level, after):
    edges = measure.crossings(table["time"], table["v(fb)"], level, "rise")
    edges = edges[edges > after]
    if edges.size == 0:
        raise spice.SimulationError("no fb edge after the release")
    return float(edges[0])


def release_time(table, level):
    falls = measure.crossings(table["time"], table["v(rst_fb)"], level, "fall")
    if falls.size != 1:
        raise spice.SimulationError(f"rst_fb falls {falls.size} times")
    return float(falls[0])


def transistor_run(bench, start, cycles):
    vdd, level = bench.vdd, bench.vdd / 2
    tank_cm = start["tank_cm"]

    # Short run to find the first fb edge, with one reference edge inside the
    # reset to time the reference buffer
    t_probe = T_RELEASE - 2e-9
    body = top_deck(start, reference(t_probe, vdd, single=True), T_RELEASE + T_REF + 1.5e-9,
                    "first", vdd, tank_cm)
    bench.run("first", body)
    table = bench.waves("first")
    t_release = release_time(table, level)
    t_fb = first_edge(table, level, t_release)
    ref_edges = measure.crossings(table["time"], table["v(ref)"], level, "rise")
    if ref_edges.size != 1:
        raise spice.SimulationError(f"{ref_edges.size} reference edges in the first run")
    ref_delay = ref_edges[0] - (t_probe + EDGE / 2)
    held = (table["time"] > 1e-9) & (table["time"] < t_release)
    f_held = measure.frequency(table["time"][held],
                               (table["v(xtop.tankp)"] - table["v(xtop.tankn)"])[held], 0.0)

    # Reference placed 200 ps ahead of the first fb edge. The edge before it
    # must not come after the release, or the PFD would pair it with the
    # first fb edge and start a cycle off. When the divider latency is longer
    # than that allows, the release follows a reference edge by RELEASE_LAG.
    target = min(t_fb - REF_EARLY, t_release - RELEASE_LAG + T_REF)
    first_source = target - ref_delay - EDGE / 2
    first_source -= np.floor((first_source - 1e-9) / T_REF) * T_REF
    t_stop = target + cycles * T_REF + 0.5e-9
    body = top_deck(start, reference(first_source, vdd), t_stop, "closed", vdd, tank_cm)
    bench.run("closed", body)
    table = bench.waves("closed")
    return dict(closed_figures(table, level, vdd), ref_source=first_source, f_held=f_held, table=table)


def closed_figures(table, level, vdd):
    """Division ratio, phase errors and power of the closed transistor run."""
    t_release = release_time(table, level)
    t = table["time"]
    after = t > t_release
    errors = measure.phase_errors(t[after], table["v(ref)"][after], t[after], table["v(fb)"][after], level)
    t_fb = first_edge(table, level, t_release)
    whole = t >= t_fb - 1e-12
    tank = table["v(xtop.tankp)"] - table["v(xtop.tankn)"]
    ratio = measure.edge_ratio(t[whole], tank[whole], t[whole], table["v(fb)"][whole], 0.0, level)

    # power over the last four reference cycles, or as many as the run holds
    ref_edges = measure.crossings(t, table["v(ref)"], level, "rise")
    ref_edges = ref_edges[ref_edges > t_release]
    if ref_edges.size < 2:
        raise spice.SimulationError(f"{ref_edges.size} reference edges after the release, "
                                    "so no whole cycle for the power")
    last = ref_edges[-min(5, ref_edges.size - 1):]
    power = measure.average_power(t, table["i(vpll)"], vdd, last[0], last[-1])

    return dict(ratio=ratio, errors=np.array(errors), shrinks=measure.correction_shrinks(errors),
                power=power, t_release=t_release, t_fb=t_fb, latency=t_fb - t_release,
                release_after_ref=t_release - (ref_edges[0] - T_REF))


# =============================================================================
# Settling run
# =============================================================================
def settling_run(bench, start, closed, duration):
    vdd, level = bench.vdd, bench.vdd / 2
    curve = start["curve"]
    vmid = 0.85
    coefficients = np.polyfit(curve[:, 0] - vmid, curve[:, 1], min(3, len(curve) - 1))[::-1]
    coefficients = np.concatenate([coefficients, np.zeros(4 - coefficients.size)])

    # The curve comes from the oscillator bench, so its offset is moved to the
    # frequency the whole deck ran at while held at the preset voltage
    offset = closed["f_held"] - np.polyval(coefficients[::-1], start["volts"] - vmid)
    coefficients[0] += offset
    psi0 = 1 - closed["latency"] * closed["f_held"] / N

    t_stop = closed["t_release"] + duration
    parameters = " ".join(f"f{k}={c:.10g}" for k, c in enumerate(coefficients))
    body = f"""
.include {BEHAVIOURAL}
vpll vdd 0 {{vdd}}
{controls(start, T_RELEASE, vdd)}
{reference(closed["ref_source"], vdd)}
xbias  pwr_en ib_cp ib_dac ib_vco ib_buf vdd 0 bias
xpfd   ref fb rst_fb up upb dn dnb vdd 0 pfd
xcp    up upb dn dnb cp cp_en icp1 icp0 ib_cp vdd 0 cp
xlpf   cp int vctrl 0 lpf
xdac   code5 code4 code3 code2 code1 code0 preset int ib_dac vdd 0 dac
xosc   vctrl rst_fb fb vdd 0 osc_divider {parameters} vmid={vmid} cvar={start["cvar"]:.4g}
rvco   vdd ib_vco 10k
rbuf   ib_buf 0 10k
cw_fb    fb    0 3f
cw_cp    cp    0 4f
cw_int   int   0 6f
cw_vctrl vctrl 0 5f
.ic {preset_conditions(start["volts"], "")} v(xosc.phase)={psi0:.6f}
""" + CONTROL.format(commands=f"""tran 10p {t_stop:.6g} 0 {SETTLE_STEP:.3g}
wrdata settle.dat v(ref) v(fb) v(rst_fb) v(vctrl) v(xosc.freq)""")
    bench.run("settle", body)
    table = bench.waves("settle")
    return dict(settle_figures(table, level), offset=offset, psi0=psi0, table=table)


def settle_figures(table, level):
    """Settling decision, time and final errors of the settling run."""
    t = table["time"]
    t_release = release_time(table, level)
    after = t > t_release
    errors = np.array(measure.phase_errors(t[after], table["v(ref)"][after],
                                           t[after], table["v(fb)"][after], level))
    fb_edges = measure.crossings(t[after], table["v(fb)"][after], level, "rise")

    # Oscillator frequency from the model's own frequency node, averaged over
    # FREQUENCY_CYCLES feedback cycles, so that neither the fb load's state
    # nor the pump's cycle-to-cycle correction enters
    freq = table["v(xosc.freq)"] * 1e9
    if not np.all(np.isfinite(freq)):
        raise spice.SimulationError("the oscillator model's frequency node holds non-finite samples")
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (freq[1:] + freq[:-1]) * np.diff(t))])
    cycles = min(errors.size, fb_edges.size)
    errors, fb_edges = errors[:cycles], fb_edges[:cycles]
    if cycles < 3 * STEADY_CYCLES:
        raise spice.SimulationError(f"settling run has only {cycles} feedback cycles")
    counted = np.interp(fb_edges, t, phase)
    span = FREQUENCY_CYCLES
    ppm = ((counted[span:] - counted[:-span]) / (fb_edges[span:] - fb_edges[:-span]) / F_TARGET - 1) * 1e6

    # Settled once every later window is within 50 ppm, and steady when the
    # phase error then spreads by less than STEADY_PS over the last cycles
    final = errors[-STEADY_CYCLES:]
    bad = np.flatnonzero(np.abs(ppm) >= PPM_LIMIT)
    settled_index = bad[-1] + span if bad.size else 0
    steady = np.ptp(final) < STEADY_PS * 1e-12
    settled = bool(steady and settled_index <= cycles - STEADY_CYCLES)
    final_ppm = ((counted[-1] - counted[-STEADY_CYCLES]) / (fb_edges[-1] - fb_edges[-STEADY_CYCLES])
                 / F_TARGET - 1) * 1e6
    return dict(settled=settled, errors=errors, ppm=ppm, edges=fb_edges, t_release=t_release,
                settle_us=(fb_edges[min(settled_index, cycles - 1)] - t_release) * 1e6,
                final_ppm=float(final_ppm), final_error=float(final.mean()))


# =============================================================================
# Figures
# =============================================================================
def locked(closed, settle):
    """Lock needs a divide by N, a shrinking phase error on transistors and a settled run."""
    return int(closed["ratio"] == N and closed["shrinks"] and settle["settled"])


def plot(path, closed, settle):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    for run, style, name in ((settle, "-", "settling run"), (closed, "-", "transistor run")):
        table = run["table"]
        t = (table["time"] - run["t_release"]) * 1e6
        top.plot(t, table["v(vctrl)"], style, lw=0.8, label=name)
    top.set_ylabel("vctrl (V)")
    top.legend(fontsize=8)
    top.grid(True, alpha=0.3)
    bottom.plot((settle["edges"] - settle["t_release"]) * 1e6, settle["errors"] * 1e12, ".-",
                ms=2, lw=0.8, label="settling run")
    table = closed["table"]
    edges = measure.crossings(table["time"], table["v(fb)"], 0.5 * np.max(table["v(fb)"]), "rise")
    edges = edges[edges > closed["t_release"]][:closed["errors"].size]
    bottom.plot((edges - closed["t_release"]) * 1e6, closed["errors"] * 1e12, "o", ms=3,
                label="transistor run")
    bottom.set_xlabel("time after release (us)")
    bottom.set_ylabel("phase error (ps)")
    bottom.legend(fontsize=8)
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, metadata={"Description": "Generated by benches/loop.py (make loop)"})


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "loop"):
        raise SystemExit("usage: loop.py model|loop")
    bench = Bench()
    figures, start = model_stage(bench)
    figures.update(code=start["code"], vctrl_start_v=start["volts"])
    if bench.standins:
        figures.update(standins=len(bench.standins))
    if sys.argv[1] == "model":
        from preset import preset_stage
        figures.update(preset_stage(bench, start))
        figures.update(jitter_stage(bench, start))
        report(figures)
        return

    cycles = int(os.environ.get("LOOP_CYCLES", "10"))
    if cycles < 10:
        raise SystemExit("LOOP_CYCLES must be 10 or more")
    closed = transistor_run(bench, start, cycles)
    settle = settling_run(bench, start, closed, SETTLE_TIME)
    if not settle["settled"]:
        settle = settling_run(bench, start, closed, 2 * SETTLE_TIME)

    figures.update(
        locked=locked(closed, settle),
        power_mw=closed["power"] * 1e3,
        ratio=closed["ratio"],
        phase_first_ps=closed["errors"][0] * 1e12,
        phase_last_ps=closed["errors"][-1] * 1e12,
        divider_latency_ps=(closed["latency"] - N / closed["f_held"]) * 1e12,
        release_after_ref_ps=closed["release_after_ref"] * 1e12,
        settle_us=settle["settle_us"],
        final_freq_error_ppm=settle["final_ppm"],
        final_phase_error_ps=settle["final_error"] * 1e12,
        settle_first_ps=settle["errors"][0] * 1e12,
        held_freq_error_ppm=(closed["f_held"] / F_TARGET - 1) * 1e6,
        curve_offset_mhz=settle["offset"] / 1e6)
    report(figures)

    if os.environ.get("LOOP_PLOT"):
        plot(os.environ["LOOP_PLOT"], closed, settle)


if __name__ == "__main__":
    spice.bench_main("loop", main)
