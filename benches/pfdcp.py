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

# The first ref edge comes 0.9 ns after the clear falls. A held run of ss
# mismatch sample 5 at -40 C with only 0.4 ns between them moved the static
# phase from 27.090 to 27.126 ps, and 0.9 ns left it at 27.090 ps.
START = 2e-9

# fb offset after ref for each reference cycle, as (offset, cycles). The
# first cycle after the PFD leaves reset settles the bias nodes. The early
# offset comes before the late one, because the other order leaves fb low
# for only 0.1 ns between them.
NULL_OFFSETS = (-40e-12, 40e-12)
SOLO = 1.5e-9
SCHEDULE = ((0.0, 2), (NULL_OFFSETS[0], 1), (NULL_OFFSETS[1], 1), (-SOLO, 1), (SOLO, 1))

# A cycle's charge window opens this long before its ref edge, so that an fb
# edge SOLO early still falls in the same window.
LEAD = 2.2e-9

# A held run ends this long after its last fb edge. The late solo pulse's dn
# rose 0.35 ns after that edge in the 48 ss mismatch runs of signoff sim.
TAIL = 1e-9

# The free run settles for SPUR_SKIP cycles and ends with the charge window of
# its last measured cycle.
SPUR_SKIP = 2
SPUR_CYCLES = 3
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
    """End of a held run: TAIL after the last input edge, or the last charge window read."""
    edges = START + (len(offsets) - 1) * PERIOD + max(offsets[-1], 0.0) + TAIL
    return max([edges] + [window(cycle)[1] for offset, cycle in last.items() if abs(offset) < SOLO])


def free_stop():
    """End of the free run: TAIL after the last measured cycle's window."""
    return window(SPUR_SKIP + SPUR_CYCLES - 1)[1] + TAIL


# =============================================================================
# Deck
# =============================================================================
def body(offsets, holds, stop, band=None):
    """pfd, cp and lpf from the real bias block, one transient a hold.

    holds holds (voltage, file) pairs. Without band the pump output is held
    at each voltage through 1 ohm. With band the oscillator core loads vctrl,
    held off, and the filter runs free from the one voltage given.
    """
    ref = clock("ref", [START + k * PERIOD for k in range(len(offsets))])
    fb = clock("fb", [START + k * PERIOD + offset for k, offset in enumerate(offsets)])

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
        start = ".ic v(cp)={vh} v(int)={vh} v(vctrl)={vh}"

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

* -----------------------------------------------------------------------------
* Supply
* -----------------------------------------------------------------------------
vvdd vdd 0 {{vdd}}

* -----------------------------------------------------------------------------
* Reference, feedback and clear: 50 ohm sources through kit buffers
* -----------------------------------------------------------------------------
{ref}
{fb}
vrst rst_src 0 pwl(0 {{vdd}} 1n {{vdd}} {1e-9 + EDGE:.6e} 0)
rref ref_src ref_in 50
rfb  fb_src  fb_in  50
rrst rst_src rst_in 50
xbref ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xbfb  fb_in  0 0 vdd vdd fb  sky130_fd_sc_hd__buf_2
xbrst rst_in 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2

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


def held_end(t, wave, last, level):
    """Null offset, charges, currents and pulse timing at one window end."""
    charge = {offset: measure.net_charge(t, wave["i"], *window(cycle)) for offset, cycle in last.items()
              if abs(offset) < SOLO}
    null = measure.static_phase_s([charge[o] for o in charge], list(charge))
    up = solo_current(t, wave, last[SOLO], "up", "dn", level)
    dn = -solo_current(t, wave, last[-SOLO], "dn", "up", level)

    cycle = last[0.0]
    times = {(name, d): edge(t, wave[name], level, d, cycle, name)
             for name in ("up", "dn") for d in ("rise", "fall")}
    inputs = {name: edge(t, wave[name], level, "rise", cycle, name) for name in ("ref", "fb")}
    width = 0.5 * (times["up", "fall"] - times["up", "rise"] + times["dn", "fall"] - times["dn", "rise"])

    # Rising skew is taken from the PFD's own inputs, so the random delay of
    # the bench's input buffers stays in the static phase and out of the skew.
    rise = (times["up", "rise"] - inputs["ref"]) - (times["dn", "rise"] - inputs["fb"])
    fall = times["up", "fall"] - times["dn", "fall"]
    skew = max(abs(rise), abs(fall))
    return dict(null=null, zero=charge[0.0], up=up, dn=dn, width=width, skew=skew)


def held_figures(ends):
    """Figures over both window ends, each taken at the worse end or as their mean."""
    if len(ends) != len(WINDOW_ENDS):
        raise spice.SimulationError(f"{len(ends)} held runs, {len(WINDOW_ENDS)} needed")
    # A dead or reversed side is a measured failure (a large mismatch), but a
    # pump with no current at all leaves the mismatch undefined.
    for voltage, end in zip(WINDOW_ENDS, ends):
        if not np.isfinite(end["up"]) or not np.isfinite(end["dn"]) or not end["up"] + end["dn"] > 0:
            raise spice.SimulationError(f"no pump current to compare at {voltage} V: "
                                        f"up {end['up']:g} A, down {end['dn']:g} A")
    worst = max(ends, key=lambda end: abs(end["zero"]))
    mismatch = [200 * (end["up"] - end["dn"]) / (end["up"] + end["dn"]) for end in ends]
    return dict(static_phase=max(abs(end["null"]) for end in ends), charge=worst["zero"],
                reset=float(np.mean([end["width"] for end in ends])),
                skew=max(end["skew"] for end in ends),
                up=float(np.mean([end["up"] for end in ends])),
                dn=float(np.mean([end["dn"] for end in ends])),
                mismatch=max(abs(m) for m in mismatch))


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
# Bench
# =============================================================================
def main():
    header, netlist, folder = spice.signoff_paths()
    _, vdd, _ = spice.corner()

    # Pump output held at each window end
    offsets, last = expand(SCHEDULE)
    holds = [(voltage, f"held_{k}.txt") for k, voltage in enumerate(WINDOW_ENDS)]
    spice.run(spice.deck("pfdcp held", body(offsets, holds, held_stop(offsets, last)), header, netlist),
              folder, "held")
    ends = [held_end(*load(folder / name), last, vdd / 2) for _, name in holds]

    result = held_figures(ends)
    print(f"static_phase_ps = {result['static_phase'] * 1e12:.3f}")
    print(f"charge_fc = {result['charge'] * 1e15:.4f}")
    print(f"reset_ps = {result['reset'] * 1e12:.2f}")
    print(f"skew_ps = {result['skew'] * 1e12:.3f}")
    print(f"icp_up_ua = {result['up'] * 1e6:.2f}")
    print(f"icp_dn_ua = {result['dn'] * 1e6:.2f}")
    print(f"mismatch_pct = {result['mismatch']:.3f}")
    for voltage, end in zip(WINDOW_ENDS, ends):
        tag = f"{voltage * 100:03.0f}"
        print(f"static_phase_{tag}_ps = {end['null'] * 1e12:.3f}")
        print(f"charge_{tag}_fc = {end['zero'] * 1e15:.4f}")

    # A mismatch sample serves the static-phase row only, so the oscillator
    # gain and the free-running filter are left to the nominal runs.
    if os.environ.get("SIGNOFF_SEED"):
        return

    # oscillator gain and lock point at this corner
    lock = vco.kvco_at_lock(header, netlist, folder / "vco")
    vlock, kvco, band, null = lock_point(lock, ends)

    # filter free from the lock voltage, fb at the null offset there
    offsets = [null] * (SPUR_SKIP + SPUR_CYCLES)
    deck = spice.deck("pfdcp free", body(offsets, [(vlock, "free.txt")], free_stop(), band), header, netlist)
    spice.run(deck, folder, "free")
    ripple, spur = spur_figures(*load(folder / "free.txt"), kvco)

    print(f"spur_dbc = {spur:.2f}")
    print(f"ripple_uv = {ripple * 1e6:.3f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"vctrl_lock_v = {vlock:.4f}")


if __name__ == "__main__":
    spice.bench_main("pfdcp", main)
