# =============================================================================
# pfdcp.py  PFD, charge pump and loop filter, open loop
# =============================================================================
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import loads  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402

FREF = 156.25e6
PERIOD = 1.0 / FREF
EDGE = 100e-12
WINDOW_ENDS = (0.35, 1.35)
MAX_STEP = 20e-12

# ref comes through the kit buffer that the datasheet names for its drive,
# loaded as in pll_top. The same held runs are made once at ss with a kit
# buf_2, whose faster edge shows what a strong reference buffer does to the
# static phase; no row judges that figure.
REF_DRIVER = "sky130_fd_sc_hd__clkbuf_1"
FAST_REF_DRIVER = "sky130_fd_sc_hd__buf_2"
FAST_REF_CORNER = "ss"

# fb comes from div4, clocked at 625 MHz through the chain's inverter as in
# pll_top. The clock source sits high, as the second TSPC stage does in
# reset, and its first edge falls at FB_CLOCK_START. With both sources
# unshifted fb then comes before ref at the pins by 0.50 ns at tt, 0.34 ns at
# ss and 0.60 ns at ff (phase runs of signoff sim of pfdcp), so taking that
# advance off stretches the div4 clock at every corner. Its half period may not fall below what
# div4's input stage toggles at (0.8 GHz).
FB_CLOCK = PERIOD / 4
FB_CLOCK_START = 2.67e-9
SHORTEST_HALF = 0.625e-9

# Each cycle's fb shift holds on the div4 clock from FLAT_BEFORE before its ref
# edge to FLAT_AFTER after it, which covers the clock edge that makes fb rise
# and the one before it, and the edges between are spread evenly.
FLAT_BEFORE = 1.8e-9
FLAT_AFTER = 0.2e-9

# Cycle k's ref edge comes at START + k periods. The clear falls at 1 ns and
# div4, as in pll_top, gives its first fb edge about a reference period
# later, so ref starts in cycle FIRST_REF. The PFD's first cycle then has both
# edges together, and no up pulse a period long upsets the pump: with ref
# from cycle 0 the charge at zero offset read -56 fC at tt in place of -1.8.
START = 2e-9
FIRST_REF = 1

# fb offset after ref at the PFD pins for each reference cycle, as (offset,
# cycles). The first cycle has no ref edge, and the second, with fb's first
# edge, settles the bias nodes: its charge lay 0.5 fC off the line through
# the later cycles at tt and at ss and -40 C. The null cycles either side of
# zero give that line. The reference divider on ref toggles every cycle, and
# ref's edge at the pins moves by about 13 ps from one of its states to the
# other (held and free runs at tt), so the two null cycles take one state
# each, and their line nulls at the mean that the locked loop balances. A
# late fb is made by stretching the div4 clock and an early one by delaying
# ref. The early offset comes before the late one, because the other order
# would leave ref low for only 0.1 ns between them.
NULL_OFFSETS = (-40e-12, 40e-12)
SOLO = 1.5e-9
SCHEDULE = ((0.0, 2), (NULL_OFFSETS[0], 1), (NULL_OFFSETS[1], 1), (-SOLO, 1), (SOLO, 1))

# A mismatch sample and the run with the fast reference serve the static
# phase alone, so they run the null cycles without the solo ones.
NULL_SCHEDULE = tuple((offset, count) for offset, count in SCHEDULE if abs(offset) < SOLO)

# A cycle's charge window opens this long before its ref edge, so that an fb
# edge SOLO early still falls in the same window.
LEAD = 2.2e-9

# A held run ends this long after its last fb edge. The late solo pulse's dn
# rose 0.35 ns after that edge in the 48 ss mismatch runs of signoff sim.
TAIL = 1e-9

# The free run settles for SPUR_SKIP cycles and ends with the charge window of
# its last measured cycle.
SPUR_SKIP = 3
SPUR_CYCLES = 3

# The phase run measures fb's advance on ref at the pins in its last cycle,
# the first with both edges. The null cycles then sit 6.0, 7.6 and 9.8 ps
# later than asked at tt, ss and ff (aligned_ps), as their pin offsets are
# measured and not assumed.
PHASE_CYCLES = 2
OPEN = 1e12
RIPPLE_FLOOR = 1e-9                 # V, below this the ripple is numerical noise

# Only what load() reads is kept, in its order.
VECTORS = ("i(vhold)", "v(up)", "v(dn)", "v(upb)", "v(dnb)", "v(vctrl)", "v(cp)", "v(ref)", "v(fb)")


# =============================================================================
# Stimulus
# =============================================================================
def clock(name, rises):
    """PWL square wave from an ideal source, high for half a period."""
    gaps = np.diff(rises)
    if len(gaps) and gaps.min() < PERIOD / 2 + 1e-9:
        raise spice.SimulationError(f"{name}: edges too close for a half-period pulse")
    points = [(0.0, "0")]
    for rise in rises:
        fall = rise + PERIOD / 2
        points += [(rise, "0"), (rise + EDGE, "{vdd}"), (fall, "{vdd}"), (fall + EDGE, "0")]
    text = " ".join(f"{t:.6e} {v}" for t, v in points)
    return f"v{name} {name}_src 0 pwl({text})"


def shifts(offsets, advance):
    """Source shifts (ref, fb) of each cycle that give the pin offsets.

    advance is how early fb comes before ref at the pins with both sources
    unshifted. It is taken off fb from the second cycle on, so the first cycle's clock is that
    of the phase run that measured it.
    """
    ref = [max(-offset, 0.0) for offset in offsets]
    fb = [max(offset, 0.0) - (advance if cycle else 0.0) for cycle, offset in enumerate(offsets)]
    return ref, fb


def divider_clock(fb_shifts, stop):
    """625 MHz PWL square wave from an ideal source, into the div4 clock chain.

    Each cycle's shift holds on the edges near its ref edge, and the clock
    is stretched or squeezed evenly between them.
    """
    knots, values = [], []
    for cycle, shift in enumerate(fb_shifts):
        ref = START + cycle * PERIOD
        knots += [ref - FLAT_BEFORE, ref + FLAT_AFTER]
        values += [shift, shift]
    tau = FB_CLOCK_START + FB_CLOCK / 2 * np.arange(int((stop - FB_CLOCK_START) / (FB_CLOCK / 2)) + 2)
    edges = tau + np.interp(tau, knots, values)
    if np.diff(edges).min() < SHORTEST_HALF:
        raise spice.SimulationError(f"fb clock: a half period of {np.diff(edges).min() * 1e9:.3f} ns, "
                                    f"{SHORTEST_HALF * 1e9:g} ns or more needed")
    points = [(0.0, "{vdd}")]
    for index, edge in enumerate(edges[edges < stop]):
        before, after = ("{vdd}", "0") if index % 2 == 0 else ("0", "{vdd}")
        points += [(edge, before), (edge + EDGE, after)]
    text = " ".join(f"{t:.6e} {v}" for t, v in points)
    return f"vfbck fbck_src 0 pwl({text})"


def expand(schedule):
    """Offsets cycle by cycle, and the last cycle of each offset."""
    offsets, last = [], {}
    for offset, count in schedule:
        offsets += [offset] * count
        last[offset] = len(offsets) - 1
    return offsets, last


def window(cycle):
    start = START + cycle * PERIOD - LEAD
    return start, start + PERIOD


def held_stop(offsets, last):
    """End of a held run: TAIL after the last input edge, or one step past the
    last charge window read, so that the window lies inside the run."""
    edges = START + (len(offsets) - 1) * PERIOD + max(offsets[-1], 0.0) + TAIL
    return max([edges] + [window(cycle)[1] + MAX_STEP for offset, cycle in last.items() if abs(offset) < SOLO])


def phase_stop():
    """End of the phase run: fb's first edge, with its advance on ref unknown."""
    return START + (PHASE_CYCLES - 1) * PERIOD + 2 * TAIL


def free_stop():
    """End of the free run: TAIL after the last measured cycle's window."""
    return window(SPUR_SKIP + SPUR_CYCLES - 1)[1] + TAIL


# =============================================================================
# Deck
# =============================================================================
def inputs(offsets, stop, advance, driver):
    """ref, the clear and fb, with the loads that pll_top puts on ref and fb.

    offsets are fb's offsets after ref at the PFD pins, for a fb that comes
    advance before ref there with both sources unshifted.
    """
    ref_shift, fb_shift = shifts(offsets, advance)
    ref = clock("ref", [START + k * PERIOD + shift for k, shift in enumerate(ref_shift) if k >= FIRST_REF])
    fb_clock = divider_clock(fb_shift, stop)
    return f"""
* -----------------------------------------------------------------------------
* Supply
* -----------------------------------------------------------------------------
vvdd vdd 0 {{vdd}}

* -----------------------------------------------------------------------------
* Reference and clear: 50 ohm sources through kit buffers
* -----------------------------------------------------------------------------
* ref is loaded as in pll_top by the PFD, the three retiming flip-flops (loop
* running: rst_fb and preset low, cp_en high) and the reference divider.
{ref}
vrst rst_src 0 pwl(0 {{vdd}} 1n {{vdd}} {1e-9 + EDGE:.6e} 0)
rref ref_src ref_in 50
rrst rst_src rst_in 50
xbref ref_in 0 0 vdd vdd ref {driver}
xbrst rst_in 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xret  ref 0 0 vdd ret_rst_fb_r ret_preset_r ret_pfd_rst vdd 0 retime
xclk  ref 0 ref_div vdd 0 tspc_div2

* -----------------------------------------------------------------------------
* Feedback: div4 as at the end of divchain
* -----------------------------------------------------------------------------
* A 50 ohm source through a kit buffer stands for the second TSPC stage. The
* chain's inverter clocks div4, whose fb is loaded as in pll_top by the PFD,
* the count divider and the fb wire. Both dividers leave reset with the PFD.
{fb_clock}
rfbck fbck_src fbck_in 50
xbfbck fbck_in 0 0 vdd vdd d8 sky130_fd_sc_hd__buf_2
xinv8  d8 0 0 vdd vdd d8b sky130_fd_sc_hd__inv_1
cw_d8b d8b 0 {loads.DIVIDER_INVERTER}
xdiv32 d8b rst fb vdd 0 div4
xcount fb rst cnt_clk vdd 0 div4
cw_fb  fb 0 {loads.FEEDBACK}
"""


def phase_body(stop, driver, name):
    """ref and fb into the PFD alone, both sources unshifted, for fb's advance.

    The pump, filter and bias do not load the PFD's inputs, so they are left
    out, and the held runs' null cycles show what taking the advance off leaves.
    """
    return f"""
.options method=trap klu
{inputs([0.0] * PHASE_CYCLES, stop, 0.0, driver)}
xpfd ref fb rst up upb dn dnb vdd 0 pfd

.control
set num_threads=1
save v(ref) v(fb)
tran 2p {stop:.6e} 0 {MAX_STEP:.3e}
wrdata {name}.txt v(ref) v(fb)
.endc
"""


def body(offsets, holds, stop, band=None, advance=0.0, driver=REF_DRIVER):
    """pfd, cp and lpf from the real bias block, one transient a hold.

    offsets and advance are as inputs() takes them. holds holds (voltage, file)
    pairs. Without band the pump output is held at each voltage through
    1 ohm. With band the oscillator core loads vctrl, held off, and the filter
    runs free from the one voltage given.
    """
    if band is None:
        load = ("xvco_in ld_vco ld_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=2"
                " ad=6.96 as=13.92 pd=48.58 ps=97.16")
        resistance = 1
        start = ""
        solver = " klu"
    else:
        if len(holds) != 1:
            raise spice.SimulationError(f"{len(holds)} free runs asked for, one allowed")
        bits = " ".join("vdd" if (band >> bit) & 1 else "0" for bit in (3, 2, 1, 0))
        load = (f"xvco tankp tankn vctrl {bits} ld_vco 0 vdd 0 vco\n"
                f"cw_tankp tankp 0 {loads.TANK}\n"
                f"cw_tankn tankn 0 {loads.TANK}")
        resistance = OPEN

        # Gmin stepping overflowed the varactor model's log(cosh) in the free
        # run at ff once ref and fb came through their dividers and loads
        # (signoff sim of pfdcp at ff), so the gates get their levels as a
        # hint, as in the vco bench.
        start = (".ic v(cp)={vh} v(int)={vh} v(vctrl)={vh}\n"
                 f".nodeset {vco.gate_levels('xvco.xcore.')}")

        # The varactor model lost its cosh range under KLU in the loop bench,
        # so a deck with the oscillator core keeps the default sparse solver.
        solver = ""

    # A held filter needs no initial condition, because the operating point
    # through 1 ohm puts every filter node at the hold voltage. The next end
    # then only alters the source, which saves reloading the deck.
    control = ["save " + " ".join(VECTORS)]
    for index, (voltage, name) in enumerate(holds):
        if index:
            control.append(f"alter vhold dc={voltage}")
        control += [f"tran 2p {stop:.6e} 0 {MAX_STEP:.3e}",
                    f"wrdata {name} " + " ".join(VECTORS)]
    control = "\n".join(control)
    voltage = holds[0][0]

    return f"""
* Plain Newton from zero can overflow the varactor model's log(cosh) at the
* oscillator's current-fed gate bias, so the operating point starts with gmin
* stepping.
.options method=trap noopiter{solver}
.param vh={voltage} rh={resistance}
{inputs(offsets, stop, advance, driver)}
* -----------------------------------------------------------------------------
* Bias block and the inputs of its other consumers
* -----------------------------------------------------------------------------
xbias vdd ib_cp ib_dac ld_vco ib_buf vdd 0 bias
xdac_in ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 m=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf_in ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
{load}

* -----------------------------------------------------------------------------
* PFD, pump (enabled, trim x1) and filter
* -----------------------------------------------------------------------------
xpfd ref fb rst up upb dn dnb vdd 0 pfd
xcp  up upb dn dnb cp vdd 0 vdd ib_cp vdd 0 cp
xlpf cp int vctrl 0 lpf
cw_cp    cp    0 {loads.PUMP_OUTPUT}
cw_int   int   0 {loads.FILTER_INT}
cw_vctrl vctrl 0 {loads.CONTROL}

* The pump output is held at a window end through 1 ohm, or left to the
* filter when the resistor is opened.
vhold hold 0 {{vh}}
rhold hold cp {{rh}}
{start}

.control
set num_threads=1
{control}
.endc
"""


def load(path):
    names = ("i", "up", "dn", "upb", "dnb", "vctrl", "cp", "ref", "fb")
    time, traces = spice.read_pairs(path, len(names))
    return time, dict(zip(names, traces))


# =============================================================================
# Measurements
# =============================================================================
def edge(t, v, level, direction, cycle, name):
    start, stop = window(cycle)
    found = [x for x in measure.crossings(t, v, level, direction) if start < x < stop]
    if not found:
        raise spice.SimulationError(f"cycle {cycle}: {name} has no {direction} edge")
    return found[0]


def solo_current(t, wave, cycle, first, second, level):
    """Mean pump current while only the first switch is on, middle half."""
    begin = edge(t, wave[first], level, "rise", cycle, first)
    end = edge(t, wave[second], level, "rise", cycle, second)
    if end <= begin:
        raise spice.SimulationError(f"cycle {cycle}: {first} does not lead {second}")
    lo, hi = begin + 0.25 * (end - begin), begin + 0.75 * (end - begin)
    return measure.net_charge(t, wave["i"], lo, hi) / (hi - lo)


def pin_offset(t, wave, cycle, level):
    """fb's rising edge after ref's at the PFD pins in one cycle (s)."""
    return (edge(t, wave["fb"], level, "rise", cycle, "fb")
            - edge(t, wave["ref"], level, "rise", cycle, "ref"))


def rise_time(t, v, vdd, cycle, name):
    """20-80 % rise of one input pin in one cycle (s)."""
    low = edge(t, v, 0.2 * vdd, "rise", cycle, name)
    high = [x for x in measure.crossings(t, v, 0.8 * vdd, "rise") if low < x < window(cycle)[1]]
    if not high:
        raise spice.SimulationError(f"cycle {cycle}: {name} does not reach 80 % of the supply")
    return high[0] - low


def pulse_timing(t, wave, cycle, level):
    """Reset width and input-referred up/dn skew of one cycle's pulses.

    The width runs from the later of the two rises, when the reset starts,
    to the mean of the falls, so it holds at any offset. Rising skew is
    taken from the PFD's own inputs, so the delay of the drivers ahead of the
    pins stays out of it.
    """
    times = {(name, d): edge(t, wave[name], level, d, cycle, name)
             for name in ("up", "dn") for d in ("rise", "fall")}
    pins = {name: edge(t, wave[name], level, "rise", cycle, name) for name in ("ref", "fb")}
    width = 0.5 * (times["up", "fall"] + times["dn", "fall"]) - max(times["up", "rise"], times["dn", "rise"])
    rise = (times["up", "rise"] - pins["ref"]) - (times["dn", "rise"] - pins["fb"])
    fall = times["up", "fall"] - times["dn", "fall"]
    return width, max(abs(rise), abs(fall))


def held_end(t, wave, last, level):
    """Null offset, charges, currents and pulse timing at one window end.

    The null is fb's offset after ref at the PFD pins where a cycle's net
    charge is zero, on the line through the null cycles' charges at their
    measured pin offsets, and zero is the line's charge at no offset.
    """
    cycles = {offset: cycle for offset, cycle in last.items() if 0 < abs(offset) < SOLO}
    charge = [measure.net_charge(t, wave["i"], *window(cycle)) for cycle in cycles.values()]
    apart = [pin_offset(t, wave, cycle, level) for cycle in cycles.values()]
    null = measure.static_phase_s(charge, apart)
    zero = np.polyval(np.polyfit(apart, charge, 1), 0.0)
    if SOLO in last or -SOLO in last:
        up = solo_current(t, wave, last[SOLO], "up", "dn", level)
        dn = -solo_current(t, wave, last[-SOLO], "dn", "up", level)
    else:
        up = dn = None
    timing = [pulse_timing(t, wave, cycle, level) for cycle in cycles.values()]
    return dict(null=null, zero=float(zero), up=up, dn=dn,
                width=float(np.mean([width for width, _ in timing])),
                skew=max(skew for _, skew in timing),
                aligned=float(np.mean([pin - offset for pin, offset in zip(apart, cycles)])))


def held_figures(ends):
    """Figures over both window ends, each taken at the worse end or as their mean."""
    if len(ends) != len(WINDOW_ENDS):
        raise spice.SimulationError(f"{len(ends)} held runs, {len(WINDOW_ENDS)} needed")
    # A run without solo cycles has no currents at either end. A dead or
    # reversed side is a measured failure (a large mismatch), but a pump with
    # no current at all leaves the mismatch undefined.
    solo = ends[0]["up"] is not None
    for voltage, end in zip(WINDOW_ENDS, ends):
        if (end["up"] is not None) != solo or (end["dn"] is not None) != solo:
            raise spice.SimulationError(f"solo currents measured at some ends only ({voltage} V)")
        if solo and not (np.isfinite(end["up"]) and np.isfinite(end["dn"]) and end["up"] + end["dn"] > 0):
            raise spice.SimulationError(f"no pump current to compare at {voltage} V: "
                                        f"up {end['up']:g} A, down {end['dn']:g} A")
    worst = max(ends, key=lambda end: abs(end["zero"]))
    result = dict(static_phase=max(abs(end["null"]) for end in ends), charge=worst["zero"],
                  reset=float(np.mean([end["width"] for end in ends])),
                  skew=max(end["skew"] for end in ends))
    if not solo:
        return result
    mismatch = [200 * (end["up"] - end["dn"]) / (end["up"] + end["dn"]) for end in ends]
    return dict(result, up=float(np.mean([end["up"] for end in ends])),
                dn=float(np.mean([end["dn"] for end in ends])), mismatch=max(abs(m) for m in mismatch))


def lock_point(lock, ends):
    """Lock voltage, gain and band, with the null offset interpolated there."""
    vlock, kvco, band = float(lock["vctrl"]), float(lock["kvco"]), int(lock["band"])
    if not WINDOW_ENDS[0] <= vlock <= WINDOW_ENDS[1] or not kvco > 0:
        raise spice.SimulationError(f"lock point outside the window: vctrl {vlock} V, kvco {kvco} Hz/V")
    share = (vlock - WINDOW_ENDS[0]) / (WINDOW_ENDS[1] - WINDOW_ENDS[0])
    null = ends[0]["null"] + share * (ends[1]["null"] - ends[0]["null"])
    return vlock, kvco, band, null


def spur_figures(t, wave, kvco):
    """Ripple at the reference on the free-running vctrl and its sideband (V, dBc)."""
    ripple = measure.fundamental(t, wave["vctrl"], FREF, window(SPUR_SKIP)[0], SPUR_CYCLES)
    if ripple < RIPPLE_FLOOR:
        raise spice.SimulationError(f"vctrl shows no ripple at the reference ({ripple:.3g} V), "
                                    "so the pump is not reaching the filter")
    return ripple, measure.spur_dbc(ripple, kvco, FREF)


# =============================================================================
# Runs
# =============================================================================
def phase_advance(header, netlist, folder, vdd, driver, tag):
    """fb's advance on ref at the pins with both sources unshifted (s)."""
    name = f"phase{tag}"
    spice.run(spice.deck(f"pfdcp {name}", phase_body(phase_stop(), driver, name), header, netlist), folder, name)
    t, traces = spice.read_pairs(folder / f"{name}.txt", 2)
    return pin_offset(t, dict(zip(("ref", "fb"), traces)), PHASE_CYCLES - 1, vdd / 2)


def held(header, netlist, folder, vdd, schedule, driver=REF_DRIVER, tag=""):
    """Both window ends over schedule, with fb from div4 and ref through driver.

    Returns each end's figures, the advance that the runs took off fb, and the
    20-80 % edges of ref and fb at the pins, the mean of the first end's two
    null cycles.
    """
    advance = phase_advance(header, netlist, folder, vdd, driver, tag)
    offsets, last = expand(schedule)
    holds = [(voltage, f"held{tag}_{k}.txt") for k, voltage in enumerate(WINDOW_ENDS)]
    deck = spice.deck(f"pfdcp held{tag}", body(offsets, holds, held_stop(offsets, last), advance=advance,
                                               driver=driver), header, netlist)
    spice.run(deck, folder, f"held{tag}")
    waves = [load(folder / name) for _, name in holds]
    ends = [held_end(t, wave, last, vdd / 2) for t, wave in waves]
    t, wave = waves[0]
    nulls = [last[offset] for offset in NULL_OFFSETS]
    edges = {name: float(np.mean([rise_time(t, wave[name], vdd, cycle, name) for cycle in nulls]))
             for name in ("ref", "fb")}
    return ends, advance, edges


# =============================================================================
# Bench
# =============================================================================
def main():
    header, netlist, folder = spice.signoff_paths()
    corner, vdd, _ = spice.corner()
    seeded = bool(os.environ.get("SIGNOFF_SEED"))

    # Pump output held at each window end, ref through the datasheet's drive.
    # Signed figures are ref's pin edge after fb's at the null: positive where
    # ref lags fb.
    ends, advance, edges = held(header, netlist, folder, vdd, NULL_SCHEDULE if seeded else SCHEDULE)
    result = held_figures(ends)
    print(f"static_phase_ps = {result['static_phase'] * 1e12:.3f}")
    print(f"charge_fc = {result['charge'] * 1e15:.4f}")
    print(f"reset_ps = {result['reset'] * 1e12:.2f}")
    print(f"skew_ps = {result['skew'] * 1e12:.3f}")
    if not seeded:
        print(f"icp_up_ua = {result['up'] * 1e6:.2f}")
        print(f"icp_dn_ua = {result['dn'] * 1e6:.2f}")
        print(f"mismatch_pct = {result['mismatch']:.3f}")
    for voltage, end in zip(WINDOW_ENDS, ends):
        tag = f"{voltage * 100:03.0f}"
        print(f"static_phase_{tag}_ps = {-end['null'] * 1e12:.3f}")
        print(f"charge_{tag}_fc = {end['zero'] * 1e15:.4f}")
    print(f"fb_advance_ps = {advance * 1e12:.2f}")
    print(f"aligned_ps = {max(abs(end['aligned']) for end in ends) * 1e12:.3f}")
    print(f"ref_edge_ps = {edges['ref'] * 1e12:.1f}")
    print(f"fb_edge_ps = {edges['fb'] * 1e12:.1f}")

    # A mismatch sample serves the static-phase rows only, so the oscillator
    # gain, the free-running filter and the fast reference are left to the
    # nominal runs.
    if seeded:
        return

    # The same held runs with ref through a strong kit buffer, once at ss
    if corner == FAST_REF_CORNER:
        fast, _, fast_edges = held(header, netlist, folder, vdd, NULL_SCHEDULE, FAST_REF_DRIVER, "_fast")
        print(f"static_phase_fast_ref_ps = {held_figures(fast)['static_phase'] * 1e12:.3f}")
        for voltage, end in zip(WINDOW_ENDS, fast):
            print(f"static_phase_fast_ref_{voltage * 100:03.0f}_ps = {-end['null'] * 1e12:.3f}")
        print(f"ref_edge_fast_ps = {fast_edges['ref'] * 1e12:.1f}")

    # oscillator gain and lock point at this corner
    lock = vco.kvco_at_lock(header, netlist, folder / "vco")
    vlock, kvco, band, null = lock_point(lock, ends)

    # filter free from the lock voltage, fb at the null offset there; the
    # advance takes in what the held runs' null cycles left at the pins
    offsets = [null] * (SPUR_SKIP + SPUR_CYCLES)
    settled = advance + float(np.mean([end["aligned"] for end in ends]))
    deck = spice.deck("pfdcp free", body(offsets, [(vlock, "free.txt")], free_stop(), band, advance=settled),
                      header, netlist)
    spice.run(deck, folder, "free")
    ripple, spur = spur_figures(*load(folder / "free.txt"), kvco)

    print(f"spur_dbc = {spur:.2f}")
    print(f"ripple_uv = {ripple * 1e6:.3f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"vctrl_lock_v = {vlock:.4f}")


if __name__ == "__main__":
    spice.bench_main("pfdcp", main)
