# =============================================================================
# preset.py  Preset error, relock and cold start of the model bench
# =============================================================================
import concurrent.futures
import math
import re
import sys
import threading

import numpy as np

import bias as bias_bench
import dac as dac_bench
import hold
import ends
import loads
import loop
import measure
import spice
import vco
from model import calibration, drift, settling
from model.control_rules import (CAL_CODES, CODES, F_CLK, F_TARGET, LOCK_WINDOWS, MID_CODE, N, RELOCK_GROUPS,
                                 SHORT_WINDOW)

CROSS = {"cold": ends.COLD, "hot": ends.HOT}

# Each supply end at both temperature ends, for the hold ramp
RAMP_ENDS = {
    "low_cold":  CROSS["cold"],
    "low_hot":   (CROSS["cold"][0], CROSS["hot"][1]),
    "high_cold": (CROSS["hot"][0], CROSS["cold"][1]),
    "high_hot":  CROSS["hot"],
}

STEP = 4e-12
KICK = 0.05                         # tank imbalance at the start, each side
TANK_START = 0.7
COUNTED_STOP = 40e-9
COUNTED_FROM = 25e-9
T_REF = 1 / loop.FREF


SHEET_OHMS = 325.0                  # res_high_po per square
MIM_FARADS = 2e-15                  # cap_mim_m3_1 per um2
FILTER_GROUPS = {"r1": "xr1", "r3": "xr3", "c1": "xc1", "c2": "xc2", "c3": "xc3"}

PHASES = 16
TRACK_SHARE = 0.01                  # largest tracking error for a quasi-static ramp, of the lock slip
SETTLE_CYCLES_MODEL = 400           # reference cycles of the settling model, 2.56 us
LOCK_GROUP = LOCK_WINDOWS * SHORT_WINDOW / F_CLK
WORKERS = 2


# =============================================================================
# Conditions
# =============================================================================
class Condition:
    """One supply and temperature at this corner's process, in its own run folder."""

    def __init__(self, bench, name, vdd, temp):
        self.name, self.vdd, self.temp = name, float(vdd), float(temp)
        self.corner = f"{bench.corner} {name}"
        self.netlist = bench.netlist
        self.folder = bench.folder / f"preset_{name}"
        self.folder.mkdir(parents=True, exist_ok=True)

        # The header sets the corner's own temperature and supply, so both are
        # set again after it
        self.header = self.folder / "header.spice"
        self.header.write_text(f".include {bench.header}\n.temp {self.temp:g}\n.param vdd={self.vdd:g}\n")

    def run(self, name, body, wanted=(), tops=True):
        text = spice.deck(f"preset {name} {self.corner}", body, self.header, self.netlist, tops)
        return spice.run(text, self.folder, name, wanted)


def check_condition(condition):
    """Fail unless the simulator runs the condition's decks at its temperature and supply."""
    body = """
btemp tcheck 0 v=temper
bvdd  vcheck 0 v=vdd
rtemp tcheck 0 1k
rvdd  vcheck 0 1k
.control
set num_threads=1
op
let temp_seen = v(tcheck)
let vdd_seen = v(vcheck)
print temp_seen vdd_seen
.endc
"""
    values = condition.run("condition", body, ["temp_seen", "vdd_seen"], tops=False)
    if abs(values["temp_seen"] - condition.temp) > 1e-6 or abs(values["vdd_seen"] - condition.vdd) > 1e-9:
        raise spice.SimulationError(f"{condition.name} decks run at {values['temp_seen']:g} C and "
                                    f"{values['vdd_seen']:g} V, not {condition.temp:g} C and {condition.vdd:g} V")


class DacLevels:
    """DAC levels of one condition, run for the codes that the calibration asks for.

    The search and the calibration visit a handful of the 64 codes, so a full
    code sweep at each end condition would cost ten times the codes it uses.
    """

    def __init__(self, condition, known=None):
        self.condition, self.values = condition, dict(known or {})

    def fetch(self, codes):
        wanted = sorted(set(codes) - set(self.values))
        if wanted:
            name = f"dac_levels_{len(list(self.condition.folder.glob('dac_levels_*.sp')))}"
            self.values.update(zip(wanted, loop.dac_levels(self.condition, wanted, name)))

    def __getitem__(self, code):
        self.fetch([code])
        return self.values[code]


class CountedCurves:
    """Frequency that the counter sees at one condition, measured point by point on demand."""

    def __init__(self, condition, levels, offset=0.0):
        self.condition, self.levels, self.offset = condition, levels, offset
        self.bench_points = {}

    def bench_frequency(self, band, code):
        if (band, code) not in self.bench_points:
            # The calibration counts a band at both its codes, so they share a deck
            codes = [c for c in (CAL_CODES if code in CAL_CODES else (code,))
                     if (band, c) not in self.bench_points]
            points = vco.run_band(self.condition.header, self.condition.netlist, self.condition.folder,
                                  band, [float(self.levels[c]) for c in codes], self.condition.vdd)
            self.bench_points.update({(band, c): point["f"] for c, point in zip(codes, points)})
        return self.bench_points[(band, code)]

    def __call__(self, band, code):
        return self.bench_frequency(band, code) * (1 + self.offset)


# =============================================================================
# Counted frequency
# =============================================================================
def counted_deck(condition, band, code, volts):
    """Oscillator in preset: DAC on int, vctrl through the filter, pump off, bias shared."""
    vdd = condition.vdd
    sources = "".join(f"v{name} {name} 0 {bit * vdd:g}\n" for name, bit in
                      zip(("b3", "b2", "b1", "b0", "c5", "c4", "c3", "c2", "c1", "c0"),
                          loop.bits(band, 4) + loop.bits(code, 6)))
    return sources + f"""
vpll  vdd  0 {vdd:g}
ven   en   0 {vdd:g}
vpre  pre  0 {vdd:g}
xbias en ib_cp ib_dac ib_vco ib_buf vdd 0 bias
xcp   0 vdd 0 vdd cp 0 0 0 ib_cp vdd 0 cp
xlpf  cp int vctrl 0 lpf
xdac  c5 c4 c3 c2 c1 c0 pre int ib_dac vdd 0 dac
xvco  tankp tankn vctrl b3 b2 b1 b0 ib_vco en vdd 0 vco
xdiv  tankp tankn d2p d2n en vdd 0 cml_div2
xbuf  tankp tankn ck_p ck_n ib_buf en vdd 0 cml_buf

* loads: TSPC clock pins, serializer inputs, wires
cl_d2p   d2p   0 {loads.DIVIDER_CLOCK}
cl_d2n   d2n   0 {loads.DIVIDER_CLOCK}
cckp     ck_p  0 {loads.SERIALIZER}
cckn     ck_n  0 {loads.SERIALIZER}
cw_tankp tankp 0 {loads.TANK}
cw_tankn tankn 0 {loads.TANK}
cw_cp    cp    0 {loads.PUMP_OUTPUT}
cw_int   int   0 {loads.FILTER_INT}
cw_vctrl vctrl 0 {loads.CONTROL}

* temperature and supply as the simulator sees them
btemp tcheck 0 v=temper
bvdd  vcheck 0 v=vdd
rtemp tcheck 0 1k
rvdd  vcheck 0 1k

* The varactor gates start at their levels, because source stepping from zero
* overflowed the varactor model's log(cosh) at tt on a core with a flat tail.
.ic v(cp)={volts:.5f} v(int)={volts:.5f} v(vctrl)={volts:.5f}
+ v(tankp)={TANK_START + KICK:.3f} v(tankn)={TANK_START - KICK:.3f}
+ {vco.gate_levels("xvco.xcore.")}
""" + loop.CONTROL.format(commands=f"""tran {STEP:g} {COUNTED_STOP:g} 0 {STEP:g}
wrdata counted.dat v(tankp) v(tankn) v(int) v(vctrl) v(tcheck) v(vcheck)""")


def counted_figures(table, condition, kvco, start=COUNTED_FROM):
    """Frequency, mean int and vctrl, and vctrl ripple late in the run.

    Charge that the varactor wells push onto vctrl at start-up drains into C1
    over tens of ns, so the mean of vctrl still stands a little above int.
    The frequency is moved back by that excess times the gain.
    """
    spice.require(table, ("time", "v(tankp)", "v(tankn)", "v(int)", "v(vctrl)", "v(tcheck)", "v(vcheck)"),
                  "counted table")
    temp, vdd = float(table["v(tcheck)"][0]), float(table["v(vcheck)"][0])
    if abs(temp - condition.temp) > 1e-6 or abs(vdd - condition.vdd) > 1e-9:
        raise spice.SimulationError(f"deck ran at {temp:g} C and {vdd:g} V, "
                                    f"not {condition.temp:g} C and {condition.vdd:g} V")
    t = table["time"]
    late = t >= start
    if late.sum() < 100:
        raise spice.SimulationError(f"counted run holds {late.sum()} samples after {start:g} s")
    vdiff = (table["v(tankp)"] - table["v(tankn)"])[late]
    level = float(np.mean(table["v(int)"][late]))
    excess = float(np.mean(table["v(vctrl)"][late])) - level
    return dict(f=measure.frequency(t[late], vdiff, 0.0) - kvco * excess, int=level, excess=excess,
                ripple=float(np.ptp(table["v(vctrl)"][late])))


def counted_offset(condition, curves, band, code, kvco):
    """Ratio of the counted frequency to the short bench point at the same DAC code, less one."""
    volts = float(curves.levels[code])
    condition.run("counted", counted_deck(condition, band, code, volts))
    result = counted_figures(spice.read_table(condition.folder / "counted.dat", 1000), condition, kvco)
    result["offset"] = result["f"] / curves.bench_frequency(band, code) - 1
    return result


# =============================================================================
# Release phase
# =============================================================================
def release_phase(t, ref, fb, release, up, down, tank, level):
    """First fb edge after the release against the reference edge the PFD pairs it with.

    Returns the phase error (positive when fb is late), the release time, the
    first fb edge and the mean oscillator frequency between them.
    """
    t_release = measure.single_crossing(t, release, level, "fall", "released reset")
    after = t > t_release
    fb_edges = measure.crossings(t[after], fb[after], level, "rise")
    ref_edges = measure.crossings(t, ref, level, "rise")
    up_edges = measure.crossings(t[after], up[after], level, "rise")
    down_edges = measure.crossings(t[after], down[after], level, "rise")
    if fb_edges.size == 0:
        raise ValueError("no fb edge after the release")
    if up_edges.size == 0 and down_edges.size == 0:
        raise ValueError("the PFD raises neither up nor dn after the release")
    t_fb = float(fb_edges[0])

    # Up first: the reference edge that raised it leads the fb edge. Dn first:
    # the fb edge leads the next reference edge
    up_first = down_edges.size == 0 or (up_edges.size and up_edges[0] < down_edges[0])
    if up_first:
        earlier = ref_edges[(ref_edges > t_release) & (ref_edges <= up_edges[0])]
        if earlier.size == 0:
            raise ValueError("up rises with no reference edge after the release")
        t_ref = float(earlier[-1])
    else:
        later = ref_edges[ref_edges >= t_fb]
        if later.size == 0:
            raise ValueError("dn rises first but no reference edge follows the fb edge")
        t_ref = float(later[0])

    span = (t >= t_release) & (t <= t_fb)
    return dict(error=t_fb - t_ref, t_release=t_release, t_fb=t_fb, t_ref=t_ref,
                f_run=measure.frequency(t[span], tank[span], 0.0))


def release_run(bench, start):
    """Phase error at the release, moved to the target frequency."""
    table = loop.probe_table(bench, start)
    result = release_phase(table["time"], table["v(ref)"], table["v(fb)"], table["v(xtop.rst_fb_r)"],
                           table["v(xtop.up)"], table["v(xtop.dn)"],
                           table["v(xtop.tankp)"] - table["v(xtop.tankn)"], bench.vdd / 2)

    # The oscillator still runs fast from start-up charge on vctrl, so the
    # first fb edge is moved to where N target cycles would put it
    result["error_at_target"] = result["error"] + N / result["f_run"] - N / F_TARGET
    return result


# =============================================================================
# Bias start and DAC settling
# =============================================================================
def bias_start(bench):
    folder = bench.folder / "preset_bias"
    load_lines = bias_bench.loads(bench.netlist.read_text())
    text = spice.deck("preset bias start", bias_bench.bench(load_lines, bias_bench.BENCH_STOP), bench.header,
                      bench.netlist, tops=False)
    spice.run(text, folder, "bias")
    table = spice.read_table(folder / "bias.dat")
    return bias_bench.figures(table, bench.vdd, bias_bench.BENCH_STOP)["bias_start_us"] * 1e-6


def dac_settle(bench, levels):
    """C1 plate from 0 V to 1 LSB of the last code after preset rises, judged
    against the stage's own DAC levels.

    The DAC draws no current outside preset, so a relock from standby wakes it
    with the code already set. A plate discharged to 0 V is the longest case.
    """
    folder = bench.folder / "preset_dac"
    text = spice.deck("preset DAC wake", dac_bench.wake_deck(bench.vdd, dac_bench.STOP), bench.header,
                      bench.netlist, tops=False)
    spice.run(text, folder, "wake")
    last = CODES - 1
    levels.fetch((0, last))
    lsb = (levels[last] - levels[0]) / last
    return dac_bench.settling(spice.read_table(folder / "wake.dat"), bench.vdd, 0.0, levels[last], lsb, "preset")


# =============================================================================
# Loop filter as drawn
# =============================================================================
def drawn_filter(netlist_text):
    """R1, C1, C2, R3 and C3 of the lpf cell from its kit devices at nominal sheet values;
    C3 is zero where the filter leaves it to the oscillator core."""
    found = spice.subckt(netlist_text, "lpf")
    if not found:
        raise spice.SimulationError("lpf is not a leaf of this netlist")
    values = {name: 0.0 for name in FILTER_GROUPS}
    for line in found[1]:
        words = line.split("$")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        group = next((name for name, prefix in FILTER_GROUPS.items() if words[0].lower().startswith(prefix)), None)
        if group is None:
            continue
        parameters = dict(re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", line.split("$")[0]))
        try:
            w, l, m = float(parameters["w"]), float(parameters["l"]), float(parameters.get("m", 1))
        except (KeyError, ValueError):
            raise spice.SimulationError(f"lpf: cannot read w and l of {words[0]}") from None
        if group.startswith("r"):
            values[group] += SHEET_OHMS * l / w / m
        else:
            values[group] += MIM_FARADS * w * l * m
    # C3 may lie wholly in the oscillator core, in the varactor load
    empty = [name for name, value in values.items() if value <= 0 and name != "c3"]
    if empty:
        raise spice.SimulationError(f"lpf: no devices for {', '.join(empty)}")
    return values


# =============================================================================
# Stage
# =============================================================================
def parallel(jobs):
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


def settle_run(curve, start, parts, v_start, error, phase_error):
    """Settling from the stored code's voltage with the band curve moved to the preset error.

    A preset error from a change of temperature or supply moves the whole band,
    so the curve is scaled until the stored code's voltage gives it.
    """
    shifted = np.array(curve, dtype=float)
    shifted[:, 1] *= F_TARGET * (1 + error) / settling.Oscillator(curve)(v_start)

    # A band that cannot reach the target inside the window never settles
    oscillator = settling.Oscillator(shifted)
    if not oscillator(settling.WINDOW[0]) <= F_TARGET <= oscillator(settling.WINDOW[1]):
        return dict(settled=False, settle_time=math.inf)
    return settling.settle(shifted, start["icp_up"], start["icp_dn"], parts, v_start, phase_error,
                           SETTLE_CYCLES_MODEL)


def declared_after(run, psi, groups=None):
    """Lock time after the release of a settled run, or None."""
    if not run["settled"]:
        return None
    # Lock windows go in fixed groups from the release, so the trace must hold a whole group after settling
    length = max(run["settle_time"] + 3 * LOCK_GROUP, (groups or 0) * LOCK_GROUP + LOCK_GROUP)
    time, cycles = settling.locked_trace(run, length)
    return calibration.lock_declared(time, cycles, psi, groups)


def relock_path(run, phases, frequency, settle_from):
    """Path and times after the release of a relock from stored codes, worst over window phases.

    run is the settling from the stored codes. At a phase where lock is not
    declared within RELOCK_GROUPS groups the relock falls back to a cold
    start on frequency, whose settling settle_from(band, code) gives. Times
    are the 50 ppm point (settled) and lock (declared), each inf when never
    reached.
    """
    worst = None
    for phase in phases:
        declared = declared_after(run, phase, RELOCK_GROUPS)
        path = calibration.relock(frequency, declared, phase)
        if path["path"] == "direct":
            found = dict(path="direct", settled=run["settle_time"], declared=declared)
        elif path["cal_fail"]:
            found = dict(path="fall-back", settled=math.inf, declared=math.inf, reason=path["reason"])
        else:
            after = settle_from(path["band"], path["code"])
            declared = declared_after(after, path["psi"])
            found = dict(path="fall-back", band=path["band"], code=path["code"],
                         settled=path["time"] + T_REF + after["settle_time"] if after["settled"] else math.inf,
                         declared=path["time"] + T_REF + max(declared, after["settle_time"])
                         if declared is not None else math.inf)
        if worst is None or (found["declared"], found["settled"]) > (worst["declared"], worst["settled"]):
            worst = dict(found, phase=float(phase))
    return worst


def preset_stage(bench, start):
    band = start["band"]
    own = Condition(bench, "own", bench.vdd, bench.temp)
    far = {name: Condition(bench, name, *values) for name, values in CROSS.items()}
    levels = dict(own=DacLevels(own, start["levels"]),
                  **{name: DacLevels(condition) for name, condition in far.items()})

    def prepare(name):
        check_condition(far[name])
        levels[name].fetch((*CAL_CODES, MID_CODE))

    parallel([lambda name=name: prepare(name) for name in far]
             + [lambda: levels["own"].fetch((0, CODES - 1, *CAL_CODES, MID_CODE))])
    curves = {name: CountedCurves(condition, levels[name])
              for name, condition in dict(own=own, **far).items()}

    # Counted offset from one long run at mid-code, taken for both ends too
    # because a run at each end would double the stage's time
    jobs = [lambda: counted_offset(own, curves["own"], band, MID_CODE, start["kvco"]),
            lambda: release_run(bench, start), lambda: bias_start(bench), lambda: dac_settle(bench, levels["own"])]
    counted, release, bias_time, dac_time = parallel(jobs)
    for name in curves:
        curves[name].offset = counted["offset"]
    phases = calibration.window_phases(PHASES)

    # Hold ramp ends, in folders of their own so that they run beside the
    # rest of the stage. The ends shared with CROSS take its MID_CODE level
    # and, once the preset cases below have run there, its bench points.
    ramp_ends = {name: Condition(bench, f"ramp_{name}", *values) for name, values in RAMP_ENDS.items()}
    shared = {name: cross for name, values in RAMP_ENDS.items() for cross in CROSS if CROSS[cross] == values}
    ramp_levels = {name: DacLevels(condition, {MID_CODE: levels[shared[name]][MID_CODE]} if name in shared else {})
                   for name, condition in ramp_ends.items()}
    crossed = threading.Event()

    def ramp_job():
        for condition in ramp_ends.values():
            check_condition(condition)
        counted_ends = {name: CountedCurves(condition, ramp_levels[name], counted["offset"])
                        for name, condition in ramp_ends.items()}
        # Search at the ramp's own ends while the preset cases run
        for name in counted_ends.keys() - shared.keys():
            drift.searched_bands(counted_ends[name], phases)
        crossed.wait()
        for name, cross in shared.items():
            counted_ends[name].bench_points.update(dict(curves[cross].bench_points))
        return hold.hold_stage(counted_ends, phases)

    ramp_pool = concurrent.futures.ThreadPoolExecutor(1)
    ramp_future = ramp_pool.submit(ramp_job)

    # Preset error, own condition and across the ends. The event is set on
    # failure too, or the ramp's thread would hold the bench open.
    cases = {"own": ("own", "own"), "cold_hot": ("cold", "hot"), "hot_cold": ("hot", "cold")}
    try:
        worst = {case: calibration.worst_preset(curves[calibrate], curves[preset], phases)
                 for case, (calibrate, preset) in cases.items()}
    finally:
        crossed.set()
    worst_case = max(worst, key=lambda case: abs(worst[case]["error"]))

    # Drift from cold to hot at every band and code that calibration stores
    # here over the window phases, each end with its own DAC level
    stored = sorted({(result["band"], result["code"]) for result in
                     (calibration.cold_start(curves["own"], phase) for phase in phases) if not result["cal_fail"]})
    osc_drift = drift.worst_drift([(band, code, curves["cold"].bench_frequency(band, code),
                                    curves["hot"].bench_frequency(band, code)) for band, code in stored])
    print(f"preset: drift from cold to hot {osc_drift['pct']:+.3f} % at stored band {osc_drift['band']} "
          f"code {osc_drift['code']}, worst of {len(stored)} stored points", file=sys.stderr)

    # Relock from standby, from the worst stored code of each case, either sign
    curve = np.array(start["curve"], dtype=float)
    curve[:, 1] *= 1 + curves["own"].offset
    parts = settling.filter_parts(start["f_filter"], start["z_filter"],
                                  drawn_filter(bench.netlist.read_text()), start["cvar"])
    phase_error = release["error_at_target"]
    relock = {}
    for case, result in worst.items():
        v_start = float(levels[cases[case][1]][result["code"]])
        signs = [settle_run(curve, start, parts, v_start, sign * abs(result["error"]), phase_error)
                 for sign in (1, -1)]
        relock[case] = max(signs, key=lambda run: run["settle_time"])
    settle = relock[max(relock, key=lambda case: relock[case]["settle_time"])]

    # Wake from standby, then one reference cycle to the release
    wake_time = bias_time + dac_time
    fixed = wake_time + T_REF

    # Path of each relock case, the fall-back calibrating at the preset condition
    for case, run in relock.items():
        condition = cases[case][1]
        fall_back_runs = {}

        def settle_from(band, code, condition=condition, fall_back_runs=fall_back_runs):
            if (band, code) not in fall_back_runs:
                error = calibration.preset_error(curves[condition], band, code)
                fall_back_runs[band, code] = settle_run(curve, start, parts, float(levels[condition][code]),
                                                        error, phase_error)
            return fall_back_runs[band, code]

        path = relock_path(run, phases, curves[condition], settle_from)
        where = (f" to band {path['band']} code {path['code']}" if "band" in path
                 else f" ({path['reason']})" if "reason" in path else "")
        print(f"preset: relock {case}: {path['path']}{where} at window phase {path['phase']:.3f}, "
              f"{1e6 * (fixed + path['settled']):.2f} us to 50 ppm and {1e6 * (fixed + path['declared']):.2f} us "
              "to lock after the relock write", file=sys.stderr)

    def bounded(run):
        return run["settle_time"] if run["settled"] else SETTLE_CYCLES_MODEL * T_REF

    # Cold start at this condition, worst over window phases
    coldstart, runs, cold_settled = 0.0, {}, True
    for phase in phases:
        result = calibration.cold_start(curves["own"], phase)
        if result["cal_fail"]:
            raise spice.SimulationError(f"calibration fails at window phase {phase:.3f}")
        key = (result["band"], result["code"])
        if key not in runs:
            error = calibration.preset_error(curves["own"], *key)
            runs[key] = settle_run(curve, start, parts, float(levels["own"][result["code"]]), error, phase_error)
        run = runs[key]
        if not run["settled"]:
            cold_settled = False
            coldstart = max(coldstart, result["time"] + T_REF + SETTLE_CYCLES_MODEL * T_REF)
            continue
        declared = declared_after(run, result["psi"])
        if declared is None:
            raise spice.SimulationError(f"lock is never declared after the cold start at window phase {phase:.3f}")
        coldstart = max(coldstart, result["time"] + T_REF + max(declared, run["settle_time"]))

    # Hold ramps, and the tracking error of the fastest ramp
    ramps = ramp_future.result()
    ramp_pool.shutdown()
    for ramp, found in ramps.items():
        print(f"preset: hold ramp {ramp}: band {found['band']}, lock at {found['v_lock']:.3f} V, end at "
              f"{found['v_end']:.3f} V, {1e3 * found['margin']:.1f} mV inside the window at worst", file=sys.stderr)
    span = max(found["span"] for found in ramps.values())
    track = drift.tracking_error(span, parts["c1"] + parts["c2"] + parts["c3"], start["icp"])
    share = drift.tracking_share(track)
    print(f"preset: a full ramp in {1e3 * drift.RAMP_TIME:g} ms slews vctrl by {span:.3f} V with a steady phase "
          f"error of {1e12 * track:.3g} ps, {share:.2g} of the {1e9 * drift.LOCK_SLIP:.1f} ns slip that clears "
          "locked", file=sys.stderr)
    if share > TRACK_SHARE:
        raise spice.SimulationError(f"the ramp's tracking error is {share:.2g} of the lock slip, so the loop "
                                    "does not follow it quasi-statically")

    if not settle["settled"]:
        print(f"preset: the loop does not settle within {SETTLE_CYCLES_MODEL} reference cycles from the "
              f"{worst_case} preset error, so relock_us is a lower bound", file=sys.stderr)
    if not cold_settled:
        print(f"preset: the loop does not settle within {SETTLE_CYCLES_MODEL} reference cycles after a "
              "cold start, so coldstart_us is a lower bound", file=sys.stderr)
    return dict(
        preset_error_pct=100 * abs(worst[worst_case]["error"]),
        preset_error_own_pct=100 * worst["own"]["error"],
        preset_error_cold_hot_pct=100 * worst["cold_hot"]["error"],
        preset_error_hot_cold_pct=100 * worst["hot_cold"]["error"],
        counted_offset_ppm=1e6 * counted["offset"],
        vctrl_ripple_mv=1e3 * counted["ripple"],
        vctrl_excess_mv=1e3 * counted["excess"],
        release_phase_ps=1e12 * phase_error,
        relock_bias_us=1e6 * bias_time,
        relock_dac_us=1e6 * dac_time,
        relock_settle_us=1e6 * (T_REF + bounded(settle)),
        relock_settled=int(settle["settled"]),
        relock_us=1e6 * (fixed + bounded(settle)),
        relock_own_us=1e6 * (fixed + bounded(relock["own"])),
        relock_cold_hot_us=1e6 * (fixed + bounded(relock["cold_hot"])),
        relock_hot_cold_us=1e6 * (fixed + bounded(relock["hot_cold"])),
        relock_wake_us=1e6 * wake_time,
        coldstart_us=1e6 * coldstart,
        coldstart_settled=int(cold_settled),
        preset_points=sum(len(c.bench_points) for c in curves.values()),
        osc_drift_pct=abs(osc_drift["pct"]),
        hold_ramp_mv=1e3 * min(found["margin"] for found in ramps.values()),
        **{f"hold_ramp_{ramp}_mv": 1e3 * found["margin"] for ramp, found in ramps.items()},
        ramp_track_ps=1e12 * track,
    )
