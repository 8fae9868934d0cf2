# =============================================================================
# divider.py  Feedback divider chain driven like the tank
# =============================================================================
import numpy as np

import loads
import measure
import spice

# -----------------------------------------------------------------------------
# Drive and run length
# -----------------------------------------------------------------------------
DRIVES        = (("4g3", 4.3e9), ("6g0", 6.0e9))
COMMON_MODE   = 0.75     # V, tank common mode
AMPLITUDE     = 0.45     # V peak per side, the least the oscillator gives
SOURCE_OHMS   = 250      # per side, half the tank's parallel resistance
RATIO         = 32
HEAD_START    = 6        # oscillator cycles the reset state takes off the first fb period
SETTLE_CYCLES = 16.3     # oscillator cycles before rst falls
FB_CYCLES     = 2        # whole fb cycles after the first edge
STEPS         = 50       # time steps an oscillator cycle

# At 4.3 GHz and tt the release lies within a picosecond of a CML output edge,
# and 8.3 settle cycles moved the first edge by two cycles because the CML
# stage had not yet settled. Change SETTLE_CYCLES only by whole pairs of cycles.


def timing(frequency):
    """Release, stop and time step of one drive (s)."""
    period = 1.0 / frequency
    release = SETTLE_CYCLES * period
    stop = release + (RATIO * (FB_CYCLES + 1) + 8) * period
    return release, stop, period / STEPS


def drive_values(frequency, vdd):
    """Source values of one drive: both tank sides and the reset input."""
    release, _, _ = timing(frequency)
    return (f"{COMMON_MODE} {AMPLITUDE} {frequency:.6g} 0 0 0",
            f"{COMMON_MODE} {AMPLITUDE} {frequency:.6g} 0 0 180",
            f"0 {vdd} {release - 100e-12:.6g} {vdd} {release:.6g} 0")


def body(vdd, drives=DRIVES):
    """Chain deck that runs every drive in turn from one netlist load."""
    runs = []
    for index, (tag, frequency) in enumerate(drives):
        _, stop, step = timing(frequency)
        if index:
            positive, negative, reset = drive_values(frequency, vdd)
            runs += [f"alter @vtp[sin] = [ {positive} ]",
                     f"alter @vtn[sin] = [ {negative} ]",
                     f"alter @vrst[pwl] = [ {reset} ]"]
        runs += [f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
                 f"wrdata divider_{tag}.dat v(inp) v(inn) v(fb) v(rst) i(vdd)"]
    control = "\n".join(runs)
    positive, negative, reset = drive_values(drives[0][1], vdd)
    return f"""
.options method=trap

* supplies, the chain on its own
vdd   vdd   0 {vdd}
vlogic logic 0 {vdd}

* tank-like drive
vtp   tankp 0 sin({positive})
vtn   tankn 0 sin({negative})
rtp   tankp inp {SOURCE_OHMS}
rtn   tankn inn {SOURCE_OHMS}

* reset through a kit buffer
vrst  rst_in 0 pwl({reset})
xrst  rst_in 0 0 logic logic rst sky130_fd_sc_hd__buf_2

* chain and its loads: PFD clock pin and count divider
xdiv  inp inn fb rst vdd vdd 0 divchain
xpfd  fb logic logic 0 0 logic logic pfd_q sky130_fd_sc_hd__dfrtp_1
xcnt  fb rst cnt_clk logic 0 div4
cw_fb fb 0 {loads.FEEDBACK}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{control}
.endc
"""


def figures(frequency, vdd, table):
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != 6:
        raise ValueError(f"expected six columns (time inp inn fb rst idd), got shape {table.shape}")
    if not np.all(np.isfinite(table)):
        raise ValueError("the waveform table holds non-finite samples")
    t, inp, inn, fb, rst, idd = (table[:, k] for k in range(6))
    half = vdd / 2
    falls = measure.crossings(t, rst, half, "fall")
    if falls.size != 1:
        raise ValueError(f"rst falls {falls.size} times, expected once")
    release = falls[0]

    after = t >= release
    edges = measure.crossings(t[after], fb[after], half, "rise")
    if edges.size < FB_CYCLES + 1:
        raise ValueError(f"only {edges.size} fb rising edges after release")
    ratio = measure.edge_ratio(t[after], inp[after] - inn[after], t[after], fb[after], 0.0, half)
    first = (edges[0] - release) * frequency

    window = (t >= edges[0]) & (t <= edges[-1])
    current = -np.trapezoid(idd[window], t[window]) / (t[window][-1] - t[window][0])
    return ratio, first, current


def chain_figures(results):
    """Ratio at each drive, the first-edge count farthest from its reset value and the larger current."""
    if not results:
        raise spice.SimulationError("no drive frequency was run")
    ratios = {tag: ratio for tag, (ratio, _, _) in results.items()}
    firsts = [first for _, first, _ in results.values()]
    first = max(firsts, key=lambda x: abs(x - (RATIO - HEAD_START)))
    return ratios, first, max(current for _, _, current in results.values())


def read(folder, tag, frequency, vdd):
    path = folder / f"divider_{tag}.dat"
    if not path.is_file():
        raise spice.SimulationError(f"{path} was not written")
    table = np.loadtxt(path, skiprows=1)
    if table.ndim != 2 or table.shape[1] != 6:
        raise spice.SimulationError(f"{path}: unexpected shape {table.shape}")

    # A failed later run would leave the earlier drive's plot for wrdata.
    _, stop, step = timing(frequency)
    if abs(table[-1, 0] - stop) > step:
        raise spice.SimulationError(f"{path} ends at {table[-1, 0]:.4g} s, not at this drive's {stop:.4g} s")
    try:
        return figures(frequency, vdd, table)
    except ValueError as error:
        raise spice.SimulationError(f"divider_{tag}: {error}") from None


def main():
    header, netlist, folder = spice.signoff_paths()
    _, vdd, _ = spice.corner()
    text = spice.deck("divider chain at " + " and ".join(f"{frequency / 1e9:.1f}" for _, frequency in DRIVES)
                      + " GHz", body(vdd), header, netlist, tops=True)
    spice.run(text, folder, "divider")
    results = {tag: read(folder, tag, frequency, vdd) for tag, frequency in DRIVES}

    ratios, first, current = chain_figures(results)
    for tag, ratio in ratios.items():
        print(f"ratio_{tag} = {ratio:.0f}")
    print(f"first_edge_cycles = {first:.2f}")
    print(f"idd_ma = {current * 1e3:.3f}")


if __name__ == "__main__":
    spice.bench_main("divider", main)
