#!/usr/bin/env python3
# =============================================================================
# loop.py  Loop model figures and the closed loop on transistors
# =============================================================================
import contextlib
import hashlib
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy import interpolate

BENCHES = pathlib.Path(__file__).resolve().parent
sys.path[:0] = [str(BENCHES), str(BENCHES.parent)]

import loads                        # noqa: E402
import measure                      # noqa: E402
import spice                        # noqa: E402
import steady                       # noqa: E402
from model import loop_model        # noqa: E402
from model import release           # noqa: E402
from model.control_rules import CODES  # noqa: E402
from divider import HEAD_START      # noqa: E402
from noise import jitter_stage      # noqa: E402
from vco import kvco_at_lock        # noqa: E402

BEHAVIOURAL = BENCHES / "behavioural" / "osc_divider.spice"
LOGIC_TOP = BENCHES / "loop_logic.sv"
LOGIC_SOURCES = [BENCHES.parent / "rtl" / name for name in (
    "pll_ctrl_pkg.sv", "pll_sync.sv", "pll_reset_sync.sv", "pll_counter.sv", "pll_lock.sv",
    "pll_sequencer.sv", "pll_regs.sv", "pll_ctrl.sv")] + [LOGIC_TOP]
STEP_BOUND = BENCHES / "behavioural" / "fb_step.va"
STANDINS = BENCHES / "behavioural"

FREF = 156.25e6
N = 32
F_TARGET = FREF * N
T_REF = 1 / FREF

T_REQUEST = 4e-9            # half a reference period before the releasing edge
EDGE = 100e-12              # reference and control edges
TANK_KICK = 0.05            # initial tank offset each side of its common mode (V)
REF_STEP = 200e-12          # reference phase step after the releasing edge, with the release error's sign
PROBE_STOP = T_REQUEST + 1.75 * T_REF   # first compared reference edge and a quarter period
HELD_FROM = 3e-9            # held frequency read from here to the release
HELD_STEADY_PPM = 500       # largest difference between the two halves of that reading
SETTLE_TIME = 4.0e-6        # longest settling run after the release
QUIET_FROM = 0.4e-6         # first check for a quiet loop after the release
QUIET_EVERY = 8             # reference cycles between checks
QUIET_PPM = 20              # every 10-cycle window over the quiet span within this
QUIET_PHASE = 0.3           # checks this far into a reference cycle, clear of every edge
# Between edges the step may grow to 1 ns, because the fb edge's step bound
# holds the step over the pulses that move charge (fb_step.va)
SETTLE_STEP = 1e-9          # largest step of the settling run
HELD_SWING = 0.3            # held tank input of the load divider, each side of its common mode (V)
PPM_LIMIT = 50
FREQUENCY_CYCLES = 10       # feedback cycles a frequency reading averages
STEADY_PS = 5.0             # phase error spread allowed once settled
STEADY_CYCLES = 20
AGREE_PS = 50.0             # largest phase error difference between the two runs, cycle by cycle
FIT_BAND = (1e4, 1e8)       # filter fit range (Hz)
CURVE_STEP = 0.01           # step of the settling run's oscillator table (V)

# Control logic under d_cosim
SETUP_PERIOD = 10e-12       # pclk while pll_ctrl is brought to its last preset cycle
SETUP_CYCLES = 80
PCLK_START = 2e-9           # 50 MHz bench pclk from here on
PCLK_PERIOD = 20e-9
BRIDGE_DELAY = 1e-12        # adc_bridge on clk, cnt_clk and pclk
COSIM_DELAY = 2e-12         # d_cosim outputs
LOGIC_DELAY = 1e-9          # longest clk edge to control switch, bridges and buffer included
LOGIC_OUTPUTS = ("pwr_en", "preset", "rst_fb", "cp_en", "b3", "b2", "b1", "b0",
                 "code5", "code4", "code3", "code2", "code1", "code0", "icp1", "icp0")
SWITCHED = ("preset", "rst_fb", "cp_en")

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


def reference_edges(step, t_stop):
    """Rising edges of the reference source up to t_stop.

    The logic requests the release on the clk edge that follows the first
    reference edge, and the edge at T_REQUEST plus half a period releases
    the loop. Every later edge comes step early, which is the phase step the
    loop then removes.
    """
    first = (T_REQUEST + T_REF / 2) % T_REF
    edges = first + T_REF * np.arange(int(np.ceil((t_stop - first) / T_REF)) + 1)
    edges[edges > T_REQUEST + T_REF / 2 + EDGE] -= step
    return edges


def reference(vdd, step, t_stop):
    """156.25 MHz from 50 ohm with 100 ps edges through a kit buffer."""
    points = [(0.0, 0.0)]
    for edge in reference_edges(step, t_stop):
        points += [(edge, 0.0), (edge + EDGE, vdd), (edge + T_REF / 2, vdd), (edge + T_REF / 2 + EDGE, 0.0)]
    wave = " ".join(f"{t:.6g} {level:.4g}" for t, level in points)
    return (f"vref_src ref_src 0 pwl({wave})\n"
            f"rref_src ref_src ref_in 50\n"
            f"xref_buf ref_in 0 0 vbench vbench ref sky130_fd_sc_hd__buf_4\n")


def controls(start, t_request, vdd):
    """Closing mode until t_request, then closed loop, for the settling run.

    Static inputs share one buffer for each level, tied on by 0 V sources.
    """
    band_bits = dict(zip(("b3", "b2", "b1", "b0"), bits(start["band"], 4)))
    code_bits = dict(zip(("code5", "code4", "code3", "code2", "code1", "code0"),
                         bits(start["code"], 6)))
    trim_bits = dict(zip(("icp1", "icp0"), start["trim"]))
    text = "vbench vbench 0 {vdd}\n"
    text += static_input("tie_hi", 1, vdd) + static_input("tie_lo", 0, vdd)
    for node, level in {**band_bits, **code_bits, **trim_bits, "pwr_en": 1}.items():
        text += f"vtie_{node} {node} {'tie_hi' if level else 'tie_lo'} 0\n"
    text += switched_input("preset", 1, 0, t_request, vdd)
    text += switched_input("rst_fb", 1, 0, t_request, vdd)
    text += switched_input("cp_en", 0, 1, t_request, vdd)
    return text


# =============================================================================
# Control logic
# =============================================================================
def logic_parameters(start):
    band, code, trim = start["band"], start["code"], tuple(start["trim"])
    if band not in range(16) or code not in range(CODES) or trim not in TRIMS.values():
        raise ValueError(f"band {band}, code {code} and trim {trim} are no start point of pll_ctrl")
    return {"START_BAND": int(band), "START_CODE": int(code), "START_ICP": 2 * trim[0] + trim[1]}


def logic_model(folder, start):
    """pll_ctrl under the bench top, compiled by Icarus for d_cosim.

    The file name carries a digest of the sources and the start point, so the
    probe and closed runs compile it once.
    """
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise spice.SimulationError(f"{tool} is not on PATH, so the loop's control logic cannot run")
    parameters = logic_parameters(start)
    digest = hashlib.sha256()
    for source in LOGIC_SOURCES:
        digest.update(source.read_bytes())
    digest.update(repr(sorted(parameters.items())).encode())
    target = pathlib.Path(folder).resolve() / f"loop_logic_{digest.hexdigest()[:16]}.vvp"
    if target.is_file():
        return target
    command = ["iverilog", "-g2012", "-s", "loop_logic", "-o", str(target)]
    command += [f"-Ploop_logic.{name}={value}" for name, value in parameters.items()]
    result = subprocess.run(command + [str(source) for source in LOGIC_SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise spice.SimulationError("iverilog could not compile the loop's control logic: "
                                    f"{(result.stderr or result.stdout).strip()[-300:]}")
    return target


def preset_state(start):
    """Level of every logic output in the preset state that the run starts from."""
    logic_parameters(start)
    levels = dict(pwr_en=1, preset=1, rst_fb=1, cp_en=0)
    levels.update(zip(("b3", "b2", "b1", "b0"), bits(start["band"], 4)))
    levels.update(zip(("code5", "code4", "code3", "code2", "code1", "code0"), bits(start["code"], 6)))
    levels.update(zip(("icp1", "icp0"), start["trim"]))
    return levels


def pclk_wave(vdd):
    """The set-up burst as a triangle wave, which puts two breakpoints a cycle
    instead of four."""
    points = [(0.0, 0.0)]
    for cycle in range(SETUP_CYCLES):
        points += [((cycle + 0.5) * SETUP_PERIOD, vdd), ((cycle + 1) * SETUP_PERIOD, 0.0)]
    return points


def logic_controls(start, vvp, vdd, t_stop):
    """pll_ctrl drives every control of pll_top through kit buffers on the bench supply.

    clk and cnt_clk come from pll_top itself and pclk from a bench source.
    The three controls that switch keep a buf_4 each. The thirteen static
    lines take buf_1, the smallest kit buffer. On a 12 ns copy of the probe
    deck at tt they ran as fast as a 2 kohm resistor from the bridge in place
    of each buffer, where buf_4 took a third longer.
    """
    points = pclk_wave(vdd)
    for rise in np.arange(PCLK_START, t_stop, PCLK_PERIOD):
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + PCLK_PERIOD / 2, vdd),
                   (rise + PCLK_PERIOD / 2 + EDGE, 0.0)]
    wave = " ".join(f"{t:.6g} {level:.4g}" for t, level in points)
    high = preset_state(start)
    outputs = " ".join(f"~{node}_d" if high[node] else f"{node}_d" for node in LOGIC_OUTPUTS)
    digital = " ".join(f"{node}_d" for node in LOGIC_OUTPUTS)
    driven = " ".join(f"{node}_src" for node in LOGIC_OUTPUTS)
    text = f"""vbench vbench 0 {{vdd}}
vpclk pclk 0 pwl({wave})
alogic_in [clk cnt_clk pclk] [clk_d cnt_clk_d pclk_d] logic_in
alogic [clk_d cnt_clk_d pclk_d] [{outputs}] logic
alogic_out [{digital}] [{driven}] logic_out
.model logic_in adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay={BRIDGE_DELAY:.3g} fall_delay={BRIDGE_DELAY:.3g}
.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={COSIM_DELAY:.3g}
.model logic_out dac_bridge out_low=0 out_high={vdd:.4g} out_undef={vdd / 2:.4g} t_rise={EDGE:.3g} t_fall={EDGE:.3g}
"""
    for node in LOGIC_OUTPUTS:
        cell = "buf_4" if node in SWITCHED else "buf_1"
        text += f"x{node}_buf {node}_src 0 0 vbench vbench {node} sky130_fd_sc_hd__{cell}\n"
    return text


def logic_loaded(log):
    """Fail where ngspice could not load the logic; it goes on without it."""
    text = pathlib.Path(log).read_text(errors="replace") if pathlib.Path(log).is_file() else ""
    for line in text.splitlines():
        if re.search(r"(?i)d_cosim failed|cannot open shared library|unable to open input file", line):
            raise spice.SimulationError(f"{log}: the control logic did not load ({line.strip()})")


def logic_release(table, level):
    """The logic's closing edge on clk, its switch of rst_fb, preset and cp_en,
    and the reference edge that releases the loop.

    Each control switches exactly once, all three within LOGIC_DELAY after one
    clk rising edge, and rst_fb_r falls on the first reference edge after.
    """
    t = table["time"]
    switches = {}
    for node, way in (("rst_fb", "fall"), ("preset", "fall"), ("cp_en", "rise")):
        wave = table[f"v({node})"]
        wanted = measure.crossings(t, wave, level, way)
        other = measure.crossings(t, wave, level, "rise" if way == "fall" else "fall")
        if wanted.size != 1 or other.size != 0:
            raise spice.SimulationError(f"{node} from the logic crosses mid-supply {wanted.size} times "
                                        f"as it should ({way}) and {other.size} times the other way")
        switches[node] = float(wanted[0])
    clk_edges = measure.crossings(t, table["v(clk)"], level, "rise")
    before = clk_edges[clk_edges < min(switches.values())]
    if before.size == 0:
        raise spice.SimulationError("the logic switched its controls with no clk edge before")
    t_clk = float(before[-1])
    late = {node: at - t_clk for node, at in switches.items() if at - t_clk > LOGIC_DELAY}
    if late:
        raise spice.SimulationError("the logic's controls do not follow one clk edge: " + ", ".join(
            f"{node} {1e9 * delay:.2f} ns after it" for node, delay in late.items()))
    t_switch = max(switches.values())
    ref_edges = measure.crossings(t, table["v(ref)"], level, "rise")
    after = ref_edges[ref_edges > t_switch]
    t_release = release_time(table, level, RELEASE)
    if after.size == 0 or not after[0] < t_release < after[0] + LOGIC_DELAY:
        raise spice.SimulationError(f"rst_fb_r falls at {1e9 * t_release:.3f} ns, not on the first "
                                    f"reference edge after the logic's switch at {1e9 * t_switch:.3f} ns")
    return dict(t_clk=t_clk, t_switch=t_switch, t_ref=float(after[0]), t_release=t_release)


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

# The closed-loop decks start with gmin stepping instead. Source stepping
# alone meets a singular matrix at the varactor's well node at ss and -40 C,
# and ngspice then falls back on a transient operating point that drops the
# tank's initial condition, so the oscillation builds only after 2 ns.
# KLU gives the same waveforms as the sparse solver in about 15 % less time.
# With the tail mirror ratio of 38.6 it lost the varactor model (cosh out of
# range) at 58 ns at tt, and the core of ratio 44 runs the whole 40 cycles.
TOP_CONTROL = CONTROL.replace("noopiter gminsteps=0", "noopiter klu")
SETTLE_CONTROL = TOP_CONTROL


# =============================================================================
# Block measurements
# =============================================================================
def dac_levels(bench, codes=range(CODES), name="dac_levels"):
    """DAC output voltage for each code, preset on, into the real filter."""
    codes = list(codes)
    commands = []
    for code in codes:
        for node, level in zip(("c5", "c4", "c3", "c2", "c1", "c0"), bits(code, 6)):
            commands.append(f"alter v{node} = {level * bench.vdd}")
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
    values = bench.run(name, body, [f"dac_{code:02d}" for code in codes], tops=False)
    return np.array([values[f"dac_{code:02d}"] for code in codes])


def start_code(bench, curve, codes=CODES):
    """Code whose DAC level on the band curve comes nearest the target, and
    the levels run to find it (V by code).

    The DAC rises with the code, so a few codes a deck bracket the target
    instead of a sweep of every code. Where the levels run do not rise, or the
    target lies above the last code, the whole sweep is run as before.
    """
    levels = {}

    def run(wanted):
        wanted = sorted(set(wanted) - set(levels))
        if wanted:
            levels.update(zip(wanted, dac_levels(bench, wanted, f"dac_levels_{len(levels)}")))
        known = [levels[code] for code in sorted(levels)]
        return bool(np.all(np.diff(known) > 0))

    def frequency(code):
        return float(np.interp(levels[code], curve[:, 0], curve[:, 1]))

    low, high = 0, codes - 1
    rising = run(np.linspace(low, high, 5).round().astype(int))
    while rising and high - low > 1 and frequency(low) < F_TARGET <= frequency(high):
        probes = [int(code) for code in np.unique(np.linspace(low, high, 5).round())[1:-1]]
        rising = run(probes)
        low = max([low] + [code for code in probes if frequency(code) < F_TARGET])
        high = min([high] + [code for code in probes if frequency(code) >= F_TARGET])
    if not rising or frequency(codes - 1) < F_TARGET:
        run(range(codes))
        f_code = np.array([frequency(code) for code in range(codes)])
        return int(np.argmin(np.abs(f_code - F_TARGET))), levels
    if frequency(low) >= F_TARGET:
        return low, levels
    return (low if abs(frequency(low) - F_TARGET) <= abs(frequency(high) - F_TARGET) else high), levels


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
cckp  ck_p 0 {loads.SERIALIZER}
cckn  ck_n 0 {loads.SERIALIZER}
cw_cp    cp    0 {loads.PUMP_OUTPUT}
cw_int   int   0 {loads.FILTER_INT}
cw_vctrl vctrl 0 {loads.CONTROL}
vhold hold 0 {vctrl:.5f}
lhold hold cp 1e9
iac   0 cp dc 0 ac 1

* The oscillator alone, driven on vctrl, for its varactor load
xbias2 en ib_cp2 ib_dac2 ib_vco2 ib_buf2 vdd 0 bias
xvco2  tank2p tank2n vctrl2 b3 b2 b1 b0 ib_vco2 en vdd 0 vco
xdiv2  tank2p tank2n e2p e2n en vdd 0 cml_div2
xbuf2  tank2p tank2n ck2p ck2n ib_buf2 en vdd 0 cml_buf
cck2p  ck2p 0 {loads.SERIALIZER}
cck2n  ck2n 0 {loads.SERIALIZER}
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

    curve = np.array(sorted(lock["curve"]))
    code, levels = start_code(bench, curve)
    start = dict(band=band, code=code, trim=trim, volts=float(levels[code]),
                 f_start=float(np.interp(levels[code], curve[:, 0], curve[:, 1])), curve=curve,
                 around=lock["around"], kvco=kvco, vlock=vlock)

    up, down = pump_current(bench, vlock, trim)
    icp = 0.5 * (up + down)
    f, z, start["cvar"], start["tank_cm"] = filter_response(bench, start, vlock)
    start.update(icp=icp, icp_up=up, icp_dn=down, f_filter=f, z_filter=z, trim_factor=factor, levels=levels)
    g = loop_model.open_loop(f, icp, kvco, N, z)
    h = loop_model.closed_loop(g, N)
    figures = dict(bw_mhz=loop_model.bandwidth(f, h, N) / 1e6, pm_deg=loop_model.phase_margin(f, g),
                   crossover_mhz=loop_model.crossover(f, g) / 1e6,
                   kvco_mhz_per_v=kvco / 1e6, icp_ua=icp * 1e6,
                   icp_mismatch_pct=100 * (up - down) / icp, pump_trim=factor,
                   band=band, vctrl_lock_v=vlock)
    return figures, start


# =============================================================================
# Transistor run
# =============================================================================
PROBES = ("v(ref) v(fb) v(rst_fb) v(xtop.rst_fb_r) v(xtop.up) v(xtop.dn) v(xtop.tankp) v(xtop.tankn) "
          "v(vctrl) v(xtop.int) i(vpll) v(clk) v(preset) v(cp_en)")
RELEASE = "v(xtop.rst_fb_r)"


def save_list(probes):
    """A save line for the probes, so that ngspice keeps no other vector."""
    names = [re.sub(r"^i\((\w+)\)$", r"\1#branch", probe) for probe in probes.split()]
    return "save " + " ".join(names)


def top_deck(start, step, t_stop, name, vdd, tank_cm, vvp):
    return f"""
vpll vdd 0 {{vdd}}
{logic_controls(start, vvp, vdd, t_stop)}
{reference(vdd, step, t_stop)}
xtop ref ck_p ck_n fb clk cnt_clk vctrl b3 b2 b1 b0 code5 code4 code3 code2 code1 code0
+ preset rst_fb cp_en pwr_en icp1 icp0 vdd 0 pll_top
cckp ck_p 0 {loads.SERIALIZER}
cckn ck_n 0 {loads.SERIALIZER}
.ic {preset_conditions(start["volts"], "xtop.")}
+ v(xtop.tankp)={tank_cm + TANK_KICK:.4f} v(xtop.tankn)={tank_cm - TANK_KICK:.4f}
+ {steady.initial_conditions(start["slow"], "xtop.xvco.xcore.")}
""" + TOP_CONTROL.format(commands=f"""set xtrtol=7
{save_list(PROBES)}
tran 4p {t_stop:.6g} 0 4p
wrdata {name}.dat {PROBES}""")


def first_edge(table, level, after):
    edges = measure.crossings(table["time"], table["v(fb)"], level, "rise")
    edges = edges[edges > after]
    if edges.size == 0:
        raise spice.SimulationError("no fb edge after the release")
    return float(edges[0])


def release_time(table, level, node):
    falls = measure.crossings(table["time"], table[node], level, "fall")
    if falls.size != 1:
        raise spice.SimulationError(f"{node} falls {falls.size} times")
    return float(falls[0])


def held_frequency(t, tank, t_from, t_to):
    """Tank frequency over the later half of the window, and its difference
    from the earlier half (ppm).

    Both halves must read nearly the same frequency, or the oscillator was
    still starting up and the reading cannot anchor the settling run. The
    varactor gates settle for a few tens of ns after start-up, so the later
    half is the nearer to what the loop starts from.
    """
    middle = 0.5 * (t_from + t_to)
    halves = []
    for start, stop in ((t_from, middle), (middle, t_to)):
        inside = (t >= start) & (t <= stop)
        halves.append(measure.frequency(t[inside], tank[inside], 0.0))
    return halves[1], 1e6 * (halves[1] / halves[0] - 1)


def slow_start(bench, start):
    """The core's slow nodes at their oscillating values for the band and
    preset voltage of start, found once a run and kept in start."""
    if "slow" not in start:
        start["slow"] = steady.oscillating_values(bench.header, bench.netlist, bench.folder,
                                                  start["band"], start["volts"], bench.vdd,
                                                  start["tank_cm"])
    return start["slow"]


def probe_table(bench, start):
    """The whole deck with no reference step, to a quarter period after the
    first reference edge that the PFD compares."""
    slow_start(bench, start)
    vvp = logic_model(bench.folder, start)
    bench.run("probe", top_deck(start, 0.0, PROBE_STOP, "probe", bench.vdd, start["tank_cm"], vvp))
    logic_loaded(bench.folder / "probe.log")
    table = bench.waves("probe")
    tank = table["v(xtop.tankp)"] - table["v(xtop.tankn)"]
    if abs(tank[0] - 2 * TANK_KICK) > 0.1 * TANK_KICK:
        raise spice.SimulationError(f"the tank starts at {tank[0]:.4f} V, not at its initial "
                                    f"condition of {2 * TANK_KICK:.4f} V")
    return table


def transistor_probe(bench, start):
    """Release, first fb edge, release phase error and held frequency, which
    are all the settling run needs to start."""
    level = bench.vdd / 2
    table = probe_table(bench, start)
    tank = table["v(xtop.tankp)"] - table["v(xtop.tankn)"]
    t = table["time"]
    logic = logic_release(table, level)
    releasing = T_REQUEST + T_REF / 2
    if abs(logic["t_ref"] - releasing) > T_REF / 4:
        raise spice.SimulationError(f"the logic released the loop on the reference edge at "
                                    f"{1e9 * logic['t_ref']:.3f} ns, but the reference steps after "
                                    f"the one at {1e9 * releasing:.3f} ns")
    t_release = logic["t_release"]
    after = t > t_release
    release_error = measure.phase_errors(t[after], table["v(ref)"][after], t[after],
                                         table["v(fb)"][after], level)[0]
    f_held, held_spread = held_frequency(t, tank, HELD_FROM, t_release)

    # The wells move vctrl off the DAC's level on int as the core starts, and
    # it returns over more than 75 ns. The settling run has no wells, so its
    # curve stays anchored at the preset voltage, and the offset is printed.
    held = (t >= 0.5 * (HELD_FROM + t_release)) & (t <= t_release)
    v_held = float(np.trapezoid(table["v(vctrl)"][held], t[held]) / (t[held][-1] - t[held][0]))
    return dict(t_release=t_release, latency=first_edge(table, level, t_release) - t_release,
                release_error=release_error, f_held=f_held, held_spread_ppm=held_spread,
                v_held=v_held, t_request=logic["t_switch"] - EDGE / 2, logic=logic)


def reference_step(release_error):
    """REF_STEP with the sign of the release error, so that the two add."""
    return REF_STEP if release_error >= 0 else -REF_STEP


def transistor_run(bench, start, probe, cycles):
    # The run ends half a period after the reference edge of the last cycle
    t_stop = T_REQUEST + (cycles + 1) * T_REF
    step = reference_step(probe["release_error"])
    slow_start(bench, start)
    vvp = logic_model(bench.folder, start)
    bench.run("closed", top_deck(start, step, t_stop, "closed", bench.vdd, start["tank_cm"], vvp))
    logic_loaded(bench.folder / "closed.log")
    table = bench.waves("closed")
    logic = logic_release(table, bench.vdd / 2)
    if abs(logic["t_release"] - probe["t_release"]) > EDGE:
        raise spice.SimulationError(f"the logic released the loop at {1e9 * logic['t_release']:.3f} ns, "
                                    f"the probe run at {1e9 * probe['t_release']:.3f} ns")
    return dict(closed_figures(table, bench.vdd / 2, bench.vdd), table=table, logic=logic)


def closed_figures(table, level, vdd, node=RELEASE):
    """Division ratio, phase errors and power of the closed transistor run."""
    t_release = release_time(table, level, node)
    t = table["time"]
    after = t > t_release
    errors = measure.phase_errors(t[after], table["v(ref)"][after], t[after], table["v(fb)"][after], level)
    t_fb = first_edge(table, level, t_release)
    whole = t >= t_fb - 1e-12
    tank = table["v(xtop.tankp)"] - table["v(xtop.tankn)"]
    ratio = measure.edge_ratio(t[whole], tank[whole], t[whole], table["v(fb)"][whole], 0.0, level)

    # power over the last four reference cycles, or as many as the run holds
    ref_edges = measure.crossings(t, table["v(ref)"], level, "rise")
    before = ref_edges[ref_edges < t_release]
    ref_edges = ref_edges[ref_edges > t_release]
    if ref_edges.size < 2:
        raise spice.SimulationError(f"{ref_edges.size} reference edges after the release, "
                                    "so no whole cycle for the power")
    if before.size == 0:
        raise spice.SimulationError("no reference edge before the release")
    last = ref_edges[-min(5, ref_edges.size - 1):]
    power = measure.average_power(t, table["i(vpll)"], vdd, last[0], last[-1])

    return dict(ratio=ratio, errors=np.array(errors), shrinks=measure.correction_shrinks(errors),
                power=power, t_release=t_release, t_fb=t_fb, latency=t_fb - t_release,
                release_after_ref=t_release - before[-1])


# =============================================================================
# Settling run
# =============================================================================
SETTLE_PROBES = "v(ref) v(fb) v(rst_fb_r) v(vctrl) v(freq)"


def step_bound(folder):
    """The feedback edge's step bound, compiled for ngspice's OSDI loader."""
    target = pathlib.Path(folder) / "fb_step.osdi"

    # Compiled under a name of its own and moved, because settling runs side
    # by side would otherwise load a half-written file
    staging = target.with_name(f"fb_step_{os.getpid()}_{threading.get_ident()}.osdi")
    result = subprocess.run(["openvaf", str(STEP_BOUND), "-o", str(staging)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not staging.is_file():
        raise spice.SimulationError(f"openvaf could not compile {STEP_BOUND.name}: "
                                    f"{(result.stderr or result.stdout).strip()[-300:]}")
    os.replace(staging, target)
    return target


def settling_run(bench, start, probe, duration, early=True, gain_scale=1.0, name="settle"):
    """The settling deck, ended once quiet or run to its full duration.

    gain_scale scales the oscillator's gain about the held frequency, for the
    known-answer case of a slowly ringing loop.
    """
    vdd, level = bench.vdd, bench.vdd / 2
    bound = step_bound(bench.folder)
    psi0 = 1 - probe["latency"] * probe["f_held"] / N
    t_stop = probe["t_release"] + duration
    volts, freqs, gain = settle_curve(start, probe["f_held"])
    freqs = probe["f_held"] + (freqs - probe["f_held"]) * gain_scale
    gain *= gain_scale
    f_natural = natural_frequency(start["f_filter"],
                                  loop_model.open_loop(start["f_filter"], start["icp"], gain, N,
                                                       start["z_filter"]))
    quiet = quiet_cycles(f_natural)
    edges = reference_edges(reference_step(probe["release_error"]), t_stop)
    t_first = first_check(edges, probe["t_release"], quiet)
    if early:
        analysis = quiet_stop(t_first, t_stop, quiet)
    else:
        analysis = f"tran 10p {t_stop:.6g} 0 {SETTLE_STEP:.3g}"
    body = f"""
.include {BEHAVIOURAL}
vpll vdd 0 {{vdd}}
{controls(start, probe["t_request"], vdd)}
{reference(vdd, reference_step(probe["release_error"]), t_stop)}
xbias  pwr_en ib_cp ib_dac ib_vco ib_buf vdd 0 bias
xret   ref rst_fb preset cp_en rst_fb_r preset_r pfd_rst vdd 0 retime
xpfd   ref fb pfd_rst up upb dn dnb vdd 0 pfd
xcp    up upb dn dnb cp pwr_en icp1 icp0 ib_cp vdd 0 cp
xlpf   cp int vctrl 0 lpf
xdac   code5 code4 code3 code2 code1 code0 preset_r int ib_dac vdd 0 dac

* The band's measured curve, moved through the held frequency at the preset
* voltage, covers all that the loop visits from a preset code (GHz)
bfreq  freq 0 v = pwl(v(vctrl),
{pwl_table(volts, freqs)})
xosc   vctrl freq rst_fb_r fb vdd 0 osc_divider cvar={start["cvar"]:.4g}
rvco   vdd ib_vco 10k
rbuf   ib_buf 0 10k
cw_fb    fb    0 {loads.FEEDBACK}
cw_cp    cp    0 {loads.PUMP_OUTPUT}
cw_int   int   0 {loads.FILTER_INT}
cw_vctrl vctrl 0 {loads.CONTROL}

* The feedback dividers still load rst_fb_r, and the count and reference
* dividers load fb and ref, so that the release and both clock edges come as
* late as in the transistor run. The load divider's tank inputs are held
* apart, so that its latches hold one state instead of balancing.
vtankp tankp 0 {start["tank_cm"] + HELD_SWING:.4f}
vtankn tankn 0 {start["tank_cm"] - HELD_SWING:.4f}
xdivload tankp tankn fb_held rst_fb_r 0 vdd 0 divchain
xcount fb rst_fb_r cnt_clk vdd 0 div4
xclk   ref 0 clk vdd 0 tspc_div2
.ic {preset_conditions(start["volts"], "")} v(xosc.phase)={psi0:.6f}
""" + SETTLE_CONTROL.format(commands=f"""pre_osdi {bound}
{save_list(SETTLE_PROBES)}
{analysis}
wrdata {name}.dat {SETTLE_PROBES}""")
    bench.run(name, body)
    table = bench.waves(name)
    t_end = float(table["time"][-1])
    return dict(settle_figures(table, level, quiet), psi0=psi0, kvco=gain, table=table,
                length=t_end - probe["t_release"], cut=t_end < t_stop - T_REF,
                f_natural=f_natural, quiet=quiet, t_first=t_first, t_stop=t_stop)


# =============================================================================
# Quiet stop
# =============================================================================
def natural_frequency(f, g):
    """Natural frequency of the loop (Hz), where the open loop's low-frequency
    asymptote K / f**2 falls through 1.

    It lies below the crossover in a damped loop, so a span of one natural
    period is the longer of the two.
    """
    try:
        f = np.asarray(f, dtype=float)
        g = np.asarray(g, dtype=complex)
    except (TypeError, ValueError):
        raise spice.SimulationError("the open loop is not a sequence of numbers") from None
    if f.ndim != 1 or f.size < 2 or g.shape != f.shape:
        raise spice.SimulationError("the open loop needs matching grids of two points or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(g)) and f[0] > 0 and np.all(np.diff(f) > 0)):
        raise spice.SimulationError("the open loop's grid or gain is not finite and rising")
    magnitude = float(np.abs(g[0]))
    if not magnitude > 1:
        raise spice.SimulationError(f"the open loop's gain at {f[0]:g} Hz is {magnitude:g}, "
                                    "so no natural frequency lies above the grid's start")
    return float(f[0] * math.sqrt(magnitude))


def quiet_cycles(f_natural):
    """Reference cycles the quiet check covers: one natural period, and never
    fewer than the steady cycles plus one frequency window."""
    if not (np.isfinite(f_natural) and f_natural > 0):
        raise spice.SimulationError(f"natural frequency {f_natural!r} is not positive")
    return max(STEADY_CYCLES + FREQUENCY_CYCLES, math.ceil(FREF / f_natural - 1e-9))


def first_check(edges, t_release, quiet):
    """Time of the first quiet check, QUIET_PHASE into a reference cycle and
    late enough that its windows start after the release."""
    earliest = t_release + max(QUIET_FROM, quiet * T_REF)
    later = edges[edges > earliest]
    if later.size == 0:
        raise spice.SimulationError("no reference edge left for the first quiet check")
    return float(later[0] + QUIET_PHASE * T_REF)


def quiet_stop(t_first, t_stop, quiet):
    """Transient commands that end the settling run once the loop is quiet.

    The run halts every QUIET_EVERY reference cycles from t_first. It ends
    there when the oscillator model's frequency, averaged over every
    FREQUENCY_CYCLES window inside the last quiet cycles, lies within
    QUIET_PPM of the target, which is half the settling limit. Otherwise the
    halt is deleted and the run resumes to the next check. ngspice puts a time
    point at each halt, which restarts the step, so the checks come where no
    edge is near. The save entries come first in ngspice's list of
    breakpoints, so each halt's number follows them.
    """
    first = len(SETTLE_PROBES.split()) + 1
    windows = quiet - FREQUENCY_CYCLES + 1
    return f"""let halt = {first}
let t_check = {t_first:.6g}
stop when time > $&t_check
tran 10p {t_stop:.6g} 0 {SETTLE_STEP:.3g}
let running = 1
while running
  let quiet = 1
  let window = 0
  while window < {windows}
    let window_end = t_check - window * {T_REF:.6g}
    let window_start = window_end - {FREQUENCY_CYCLES * T_REF:.6g}
    meas tran freq_mean avg v(freq) from=$&window_start to=$&window_end
    if abs(freq_mean / {F_TARGET / 1e9:.6g} - 1) >= {QUIET_PPM * 1e-6:.3g}
      let quiet = 0
    end
    let window = window + 1
  end
  delete $&halt
  let halt = halt + 1
  let t_check = t_check + {QUIET_EVERY * T_REF:.6g}
  if quiet
    let running = 0
  else
    if t_check < {t_stop:.6g}
      stop when time > $&t_check
    else
      let running = 0
    end
    resume
  end
end"""


def quiet_stop_time(t, phase, t_first, t_stop, quiet):
    """Where quiet_stop ends a run, replayed from the oscillator model's
    accumulated phase (cycles) at times t."""
    t, phase = np.asarray(t, dtype=float), np.asarray(phase, dtype=float)
    if t.ndim != 1 or t.size < 2 or phase.shape != t.shape or np.any(np.diff(t) <= 0):
        raise spice.SimulationError("the replayed phase needs rising times, one phase for each")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(phase))):
        raise spice.SimulationError("the replayed phase holds non-finite values")
    windows = quiet - FREQUENCY_CYCLES + 1
    t_check = t_first
    while t_check < t_stop:
        ends = t_check - T_REF * np.arange(windows)
        starts = ends - FREQUENCY_CYCLES * T_REF
        if starts[-1] < t[0] or t_check > t[-1]:
            raise spice.SimulationError(f"the check at {t_check * 1e6:.3f} us lies outside the "
                                        "replayed phase")
        mean = (np.interp(ends, t, phase) - np.interp(starts, t, phase)) / (ends - starts)
        if np.all(np.abs(mean / F_TARGET - 1) < QUIET_PPM * 1e-6):
            return float(t_check)
        t_check += QUIET_EVERY * T_REF
    return float(t_stop)


def settle_curve(start, f_held):
    """The behavioural oscillator's table: vctrl (V), frequency (Hz) and the
    gain at the preset voltage (Hz/V).

    The band's held points (the window's five and the two around the lock
    voltage) are joined by a monotone cubic, so the gain follows the curve
    wherever the loop takes vctrl, and the curve is moved to pass through the
    whole deck's held frequency at the preset voltage.
    """
    points = np.array(sorted(set(map(tuple, start["curve"])) | set(start["around"])), dtype=float)
    if points.shape[0] < 3 or np.any(np.diff(points[:, 0]) <= 0) or np.any(np.diff(points[:, 1]) <= 0):
        raise spice.SimulationError("the band's held points do not rise with vctrl, so they cannot "
                                    "give the settling run's oscillator")
    shape = interpolate.PchipInterpolator(points[:, 0], points[:, 1])
    volts = np.arange(points[0, 0], points[-1, 0] + CURVE_STEP / 2, CURVE_STEP)
    freqs = shape(volts) - shape(start["volts"]) + f_held
    return volts, freqs, float(shape.derivative()(start["volts"]))


def pwl_table(volts, freqs):
    """pwl() arguments of a B source, frequency in GHz, four pairs a line."""
    pairs = [f"{v:.4f}, {f / 1e9:.9f}" for v, f in zip(volts, freqs)]
    lines = [", ".join(pairs[i:i + 4]) for i in range(0, len(pairs), 4)]
    return ",\n".join("+ " + line for line in lines)


def settle_figures(table, level, quiet=STEADY_CYCLES + FREQUENCY_CYCLES):
    """Settling decision, time and the errors where the settling run stops."""
    return settle_decision(*settle_cycles(table, level), quiet)


def oscillator_phase(table):
    """Accumulated phase of the oscillator model (cycles) at each time point."""
    freq = table["v(freq)"] * 1e9
    if not np.all(np.isfinite(freq)):
        raise spice.SimulationError("the oscillator model's frequency node holds non-finite samples")
    return np.concatenate([[0.0], np.cumsum(0.5 * (freq[1:] + freq[:-1]) * np.diff(table["time"]))])


def settle_cycles(table, level):
    """Phase errors, fb edges and counted oscillator cycles at those edges,
    cycle by cycle after the release, and the release time."""
    t = table["time"]
    t_release = release_time(table, level, "v(rst_fb_r)")
    after = t > t_release
    errors = np.array(measure.phase_errors(t[after], table["v(ref)"][after],
                                           t[after], table["v(fb)"][after], level))
    fb_edges = measure.crossings(t[after], table["v(fb)"][after], level, "rise")

    # Oscillator frequency from the model's own frequency node, so that
    # neither the fb load's state nor the pump's cycle-to-cycle correction
    # enters
    phase = oscillator_phase(table)
    cycles = min(errors.size, fb_edges.size)
    errors, fb_edges = errors[:cycles], fb_edges[:cycles]
    return errors, fb_edges, np.interp(fb_edges, t, phase), t_release


def settle_decision(errors, fb_edges, counted, t_release, quiet=STEADY_CYCLES + FREQUENCY_CYCLES):
    """Settled once every later FREQUENCY_CYCLES window is within 50 ppm and
    those windows cover at least the last quiet cycles, and steady when the
    phase error spreads by less than STEADY_PS over the last STEADY_CYCLES."""
    cycles = errors.size
    if cycles < 3 * STEADY_CYCLES:
        raise spice.SimulationError(f"settling run has only {cycles} feedback cycles")
    if quiet < STEADY_CYCLES + FREQUENCY_CYCLES:
        raise spice.SimulationError(f"a quiet span of {quiet} cycles is shorter than the steady cycles "
                                    "and one frequency window")
    span = FREQUENCY_CYCLES
    ppm = ((counted[span:] - counted[:-span]) / (fb_edges[span:] - fb_edges[:-span]) / F_TARGET - 1) * 1e6
    final = errors[-STEADY_CYCLES:]
    bad = np.flatnonzero(np.abs(ppm) >= PPM_LIMIT)
    settled_index = bad[-1] + span if bad.size else 0
    steady = np.ptp(final) < STEADY_PS * 1e-12
    settled = bool(steady and settled_index <= cycles - quiet + FREQUENCY_CYCLES)
    stop_ppm = ((counted[-1] - counted[-STEADY_CYCLES]) / (fb_edges[-1] - fb_edges[-STEADY_CYCLES])
                / F_TARGET - 1) * 1e6
    return dict(settled=settled, errors=errors, ppm=ppm, edges=fb_edges, t_release=t_release,
                settle_us=(fb_edges[min(settled_index, cycles - 1)] - t_release) * 1e6,
                stop_ppm=float(stop_ppm), stop_error=float(final.mean()))


# =============================================================================
# Model comparison
# =============================================================================
def drift_rate(f_held):
    """Phase error the held oscillator adds each second (s/s), fb late positive."""
    return (N / f_held - T_REF) / T_REF


def model_comparison(start, closed):
    """The linear loop's phase error per reference cycle from the transistor
    run's own first error and held frequency, and its agreement in percent."""
    band = (start["f_filter"] >= FIT_BAND[0]) & (start["f_filter"] <= FIT_BAND[1])
    parts, fit_error = release.fit_filter(start["f_filter"][band], start["z_filter"][band])
    errors = closed["errors"]
    model = release.release_errors(errors.size, T_REF, float(errors[0]), drift_rate(closed["f_held"]),
                                   start["icp"], start["kvco"], N, **parts)
    return dict(errors=model, error_pct=release.agreement_pct(model, errors), fit_error=fit_error)


# =============================================================================
# Figures
# =============================================================================
def runs_apart(closed, settle):
    """Largest phase error difference of the two runs over their common cycles (s)."""
    common = min(closed["errors"].size, settle["errors"].size)
    if common < 3:
        raise spice.SimulationError(f"the runs share only {common} reference cycles")
    return float(np.max(np.abs(closed["errors"][:common] - settle["errors"][:common])))


def cycle_means(t, fb, vctrl, level, t_release):
    """Oscillator frequency (N over each fb period) and mean vctrl of every
    whole fb cycle after the release."""
    t, fb, vctrl = (np.asarray(a, dtype=float) for a in (t, fb, vctrl))
    if not (t.size == fb.size == vctrl.size) or t.size < 4:
        raise ValueError("cycle_means: time, fb and vctrl must hold the same four or more samples")
    if not (np.all(np.isfinite(fb)) and np.all(np.isfinite(vctrl))):
        raise ValueError("cycle_means: non-finite sample")
    edges = measure.crossings(t, fb, level, "rise")
    edges = edges[edges > t_release]
    if edges.size < 3:
        raise ValueError(f"cycle_means: {edges.size} fb edges after the release, at least 3 needed")
    freqs, volts = [], []
    for first, last in zip(edges[:-1], edges[1:]):
        inside = (t >= first) & (t <= last)
        grid = np.concatenate(([first], t[inside], [last]))
        trace = np.interp(grid, t, vctrl)
        freqs.append(N / (last - first))
        volts.append(float(np.trapezoid(trace, grid) / (last - first)))
    return np.array(freqs), np.array(volts)


def runs_apart_means(closed_means, settle_means):
    """Largest difference of the two runs' cycle-averaged frequency (ppm of
    the target) and vctrl (mV) over their common cycles."""
    (f_closed, v_closed), (f_settle, v_settle) = closed_means, settle_means
    common = min(len(f_closed), len(f_settle))
    if common < 3 or len(v_closed) != len(f_closed) or len(v_settle) != len(f_settle):
        raise ValueError(f"runs_apart_means: {common} common cycles, at least 3 needed, "
                         "each with a frequency and a vctrl")
    ppm = np.abs(np.asarray(f_closed[:common]) - np.asarray(f_settle[:common])) / F_TARGET * 1e6
    volts = np.abs(np.asarray(v_closed[:common]) - np.asarray(v_settle[:common]))
    if not (np.all(np.isfinite(ppm)) and np.all(np.isfinite(volts))):
        raise ValueError("runs_apart_means: non-finite sample")
    return float(np.max(ppm)), float(np.max(volts) * 1e3)


def run_means(run, level):
    table = run["table"]
    try:
        return cycle_means(table["time"], table["v(fb)"], table["v(vctrl)"], level, run["t_release"])
    except ValueError as error:
        raise spice.SimulationError(str(error)) from None


def locked(closed, settle):
    """Lock needs a divide by N and a shrinking error on transistors, a steady
    held frequency, a settled run, and both runs agreeing cycle by cycle."""
    return int(closed["ratio"] == N and closed["shrinks"]
               and abs(closed["held_spread_ppm"]) <= HELD_STEADY_PPM
               and settle["settled"] and runs_apart(closed, settle) <= AGREE_PS * 1e-12)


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


def note(text):
    print(f"loop: {text}", file=sys.stderr, flush=True)


@contextlib.contextmanager
def stage(name):
    started = time.monotonic()
    note(f"{name} started")
    yield
    note(f"{name} done in {time.monotonic() - started:.0f} s")


def report(figures, source=None):
    if source:
        note(f"figures below come from {source}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def sequence(name, errors):
    note(f"{name} phase errors (ps): " + " ".join(f"{error * 1e12:.1f}" for error in errors))


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "loop"):
        raise SystemExit("usage: loop.py model|loop")
    bench = Bench()
    with stage("model stage (block runs on transistors, linear model)"):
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
    report(figures, "the block runs on transistors and the linear model")

    cycles = int(os.environ.get("LOOP_CYCLES", "10"))
    if cycles < 10:
        raise SystemExit("LOOP_CYCLES must be 10 or more")
    with stage("probe run (every block on transistors)"):
        probe = transistor_probe(bench, start)

    # The settling run needs only the probe, so it runs beside the transistor run
    def transistor_stage():
        with stage(f"transistor run ({cycles} reference cycles, every block on transistors)"):
            return dict(transistor_run(bench, start, probe, cycles), f_held=probe["f_held"],
                        held_spread_ppm=probe["held_spread_ppm"])

    def settling_stage():
        with stage("settling run (oscillator and dividers behavioural, the rest on transistors)"):
            settle = settling_run(bench, start, probe, SETTLE_TIME)
            note(f"quiet span {settle['quiet']} reference cycles, one natural period at "
                 f"{settle['f_natural'] / 1e6:.3g} MHz")
            note(f"settling run ended {settle['length'] * 1e6:.3f} us after the release")
            if settle["cut"] and not settle["settled"]:
                note("ended as quiet but not settled, so the run is repeated at full length")
                settle = settling_run(bench, start, probe, SETTLE_TIME, early=False)
            return settle

    def drift_stage():
        with stage("held drift (core and bias from the transistor run's start, against a bypassed copy)"):
            gain = settle_curve(start, probe["f_held"])[2]
            return steady.drift_figure(bench.header, bench.netlist, bench.folder, start["band"],
                                       start["volts"], bench.vdd, start["tank_cm"], start["slow"], gain)

    with ThreadPoolExecutor(3) as pool:
        jobs = pool.submit(transistor_stage), pool.submit(settling_stage), pool.submit(drift_stage)
        closed, settle, (held_drift, tested, referenced) = (job.result() for job in jobs)

    sequence("transistor run", closed["errors"])
    report(dict(
        power_mw=closed["power"] * 1e3,
        ratio=closed["ratio"],
        release_error_ps=probe["release_error"] * 1e12,
        reference_step_ps=reference_step(probe["release_error"]) * 1e12,
        phase_first_ps=closed["errors"][0] * 1e12,
        phase_last_ps=closed["errors"][-1] * 1e12,
        divider_latency_ps=(closed["latency"] - (N - HEAD_START) / closed["f_held"]) * 1e12,
        release_after_ref_ps=closed["release_after_ref"] * 1e12,
        held_freq_error_ppm=(closed["f_held"] / F_TARGET - 1) * 1e6,
        held_spread_ppm=closed["held_spread_ppm"],
        held_vctrl_offset_mv=(probe["v_held"] - start["volts"]) * 1e3), "the transistor run")

    sequence("settling run", settle["errors"][:closed["errors"].size])
    report(dict(
        settle_us=settle["settle_us"],
        stop_freq_error_ppm=settle["stop_ppm"],
        stop_phase_error_ps=settle["stop_error"] * 1e12,
        settle_stop_us=settle["length"] * 1e6,
        quiet_span_cycles=settle["quiet"],
        settle_first_ps=settle["errors"][0] * 1e12,
        settle_kvco_mhz_per_v=settle["kvco"] / 1e6,
        runs_apart_ps=runs_apart(closed, settle) * 1e12), "the settling run")

    apart_ppm, apart_mv = runs_apart_means(run_means(closed, bench.vdd / 2), run_means(settle, bench.vdd / 2))
    report(dict(runs_apart_ppm=apart_ppm, runs_apart_mv=apart_mv),
            "the transistor and settling runs, cycle-averaged over their common cycles")
    note("held drift windows (MHz from the reference): " + " ".join(
        f"{(f - np.mean(referenced[0])) / 1e6:.3f}" for f in tested[0]))
    report(dict(held_drift_ppm=held_drift), "the core and bias deck against its bypassed copy")

    with stage("model comparison"):
        model = model_comparison(start, closed)
    sequence("model", model["errors"])
    note(f"filter fit of the model within {100 * model['fit_error']:.2g} % of the measured impedance")
    report(dict(model_error_pct=model["error_pct"]), "the model against the transistor run")

    report(dict(locked=locked(closed, settle)), "the transistor and settling runs together")

    if os.environ.get("LOOP_PLOT"):
        plot(os.environ["LOOP_PLOT"], closed, settle)


if __name__ == "__main__":
    spice.bench_main("loop", main)
