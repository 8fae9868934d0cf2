# =============================================================================
# bias.py  Bias start-up from standby into its consumers
# =============================================================================
import re

import numpy as np

import ends
import measure
import spice

EDGE = 20e-9
STOP = 800e-9
STEP = 0.25e-9
BENCH_STOP = 300e-9
SETTLED = 0.05
VCO_SETTLED = 0.005
FINAL_WINDOW = 50e-9
SMOOTH = 1e-9
RISE = f"pwl(0 0 {EDGE:g} 0 {EDGE + 100e-12:g} {{vdd}})"

OUTPUTS = ("ib_cp", "ib_dac", "ib_vco", "ib_buf")

FLAT_STEP = 1e-9
FLAT_STOP = 260e-9
FLAT_WINDOW = 40e-9
FLAT_DRIFT = 0.001

# The bias bench and the model bench's preset stage stop at BENCH_STOP, well
# after the latest start (0.11 us after en). STOP is the full run of the
# known-answer test.

# Consumer inputs, each the real cell's input branch
CONSUMERS = {
    "ib_cp": ("cp",
              "xcp  0 vdd 0 vdd pump en 0 vdd ld_cp vdd 0 cp\n"
              "vpump pump 0 {0.5*vdd}"),
    "ib_dac": ("dac",
               "xdac 0 0 0 0 0 0 vdd int ld_dac vdd 0 dac\n"
               "rint int 0 1meg"),
    "ib_vco": ("vco_core",
               "xvco tank tank vctrl 0 0 0 0 ld_vco en vdd 0 vco_core\n"
               "vtank tank 0 {0.5*vdd}\n"
               "vctrl vctrl 0 {0.5*vdd}"),
    "ib_buf": ("cml_buf",
               "xbuf vdd vdd outp_b outn_b ld_buf en vdd 0 cml_buf"),
}


def loads(netlist_text):
    lines = []
    for output in OUTPUTS:
        cell, real = CONSUMERS[output]
        if not re.search(rf"(?im)^\s*\.subckt\s+{cell}\s", netlist_text):
            raise spice.SimulationError(
                f"{cell} is not in the netlist, so {output} has no load: list it in the bias bench's cells")
        lines.append(real)
    return "\n".join(lines)


def circuit(load_lines, enable):
    return f"""
* -----------------------------------------------------------------------------
* Supplies and enable
* -----------------------------------------------------------------------------
vvdd   vdd   0 {{vdd}}
vcore  vcore 0 {{vdd}}
vin    en_in 0 {enable}
xen    en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
cw_en  en 0 5f

* -----------------------------------------------------------------------------
* Bias block, each output through its own ammeter
* -----------------------------------------------------------------------------
xbias  en ib_cp ib_dac ib_vco ib_buf vcore 0 bias
vm_cp  ld_cp  ib_cp  0
vm_dac ld_dac ib_dac 0
vm_vco ld_vco ib_vco 0
vm_buf ib_buf ld_buf 0

* -----------------------------------------------------------------------------
* Consumers
* -----------------------------------------------------------------------------
{load_lines}
"""


def bench(load_lines, stop=STOP):
    return """
* Plain Newton from zero overflows the varactor model's log(cosh) at the
* oscillator's current-fed gate bias, so the operating point starts with gmin
* stepping.
.options method=trap noopiter
""" + circuit(load_lines, RISE) + f"""
.control
set num_threads=1
tran {STEP:g} {stop:g} 0 {STEP:g}
set wr_singlescale
set wr_vecnames
wrdata bias.dat v(en) i(vm_cp) i(vm_dac) i(vm_vco) i(vm_buf) i(vcore)
.endc
"""


def flat_bench(load_lines):
    """ib_vco at the four supply and temperature ends, each a start from standby."""
    early = f"from={FLAT_STOP - 2 * FLAT_WINDOW:g} to={FLAT_STOP - FLAT_WINDOW:g}"
    late = f"from={FLAT_STOP - FLAT_WINDOW:g} to={FLAT_STOP:g}"
    steps = []
    for index, (vdd, temp) in enumerate(ends.FOUR):
        steps += [f"alterparam vdd={vdd:g}", "reset", f"option temp={temp:g}",
                  f"tran {FLAT_STEP:g} {FLAT_STOP:g} 0 {FLAT_STEP:g}",
                  f"meas tran vco_early{index} avg i(vm_vco) {early}",
                  f"meas tran vco_end{index} avg i(vm_vco) {late}"]
    return """
* An operating point with the core's tail running overflows the varactor
* model's log(cosh) at some corners, so each end starts from standby as the
* start-up run does.
.options method=trap noopiter
""" + circuit(load_lines, RISE) + "\n.control\nset num_threads=1\n" + "\n".join(steps) + "\n.endc\n"


def flatness(values):
    """Spread of ib_vco over the four ends, (max - min) / mean in percent."""
    names = [f"vco_end{index}" for index in range(len(ends.FOUR))]
    spice.require(values, names + [f"vco_early{index}" for index in range(len(ends.FOUR))], "ib_vco at the ends")
    currents = np.array([values[name] for name in names])
    if not np.all(np.isfinite(currents)) or currents.min() < 1e-6:
        raise spice.SimulationError(f"ib_vco at the ends reads {currents}")
    for index, current in enumerate(currents):
        if abs(values[f"vco_early{index}"] - current) > FLAT_DRIFT * current:
            raise spice.SimulationError(f"ib_vco still moves at {ends.FOUR[index][0]:g} V and {ends.FOUR[index][1]:g} C")
    return 100 * np.ptp(currents) / currents.mean()


def smooth(time, values):
    """Mean over SMOOTH, which removes the trapezoidal rule's step-to-step ringing."""
    uniform = np.arange(time[0], time[-1], STEP / 4)
    resampled = np.interp(uniform, time, values)
    width = int(round(SMOOTH / (STEP / 4)))
    padded = np.pad(resampled, (width // 2, width - 1 - width // 2), mode="edge")
    averaged = np.convolve(padded, np.ones(width) / width, mode="valid")
    return np.interp(time, uniform, averaged)


def figures(table, vdd, stop=STOP):
    spice.require(table, ("time", "v(en)", "i(vm_cp)", "i(vm_dac)", "i(vm_vco)", "i(vm_buf)", "i(vcore)"),
                  "start-up table")
    time = table["time"]
    edge = measure.single_crossing(time, table["v(en)"], 0.5 * vdd, "rise", "en")

    before = time < EDGE - 2e-9
    if time[-1] < stop - STEP:
        raise spice.SimulationError(f"the run ends at {time[-1] * 1e9:.1f} ns, before {stop * 1e9:.0f} ns")
    final = time >= stop - FINAL_WINDOW
    if before.sum() < 3 or final.sum() < 3:
        raise spice.SimulationError("too few samples before the edge or at the end")

    values = {}
    latest = edge
    vco_latest = edge
    for output, column in zip(OUTPUTS, ("i(vm_cp)", "i(vm_dac)", "i(vm_vco)", "i(vm_buf)")):
        current = smooth(time, table[column])
        settled = current[final].mean()
        if abs(settled) < 1e-6:
            raise spice.SimulationError(f"{output} carries {settled:.3g} A after start-up")
        if np.ptp(current[final]) > 0.01 * abs(settled):
            raise spice.SimulationError(f"{output} still moves at the end of the run")
        outside = np.nonzero((time > edge) & (np.abs(current - settled) > SETTLED * abs(settled)))[0]
        if outside.size:
            latest = max(latest, time[min(outside[-1] + 1, time.size - 1)])
        if output == "ib_vco":
            outside = np.nonzero((time > edge) & (np.abs(current - settled) > VCO_SETTLED * abs(settled)))[0]
            if outside.size:
                vco_latest = time[min(outside[-1] + 1, time.size - 1)]
        values[f"{output}_ua"] = settled * 1e6

    values["bias_start_us"] = (latest - edge) * 1e6
    values["vco_settle_us"] = (vco_latest - edge) * 1e6
    values["standby_ua"] = -table["i(vcore)"][before].mean() * 1e6
    return values


def main():
    header, netlist, folder = spice.signoff_paths()
    _, vdd, _ = spice.corner()
    load_lines = loads(netlist.read_text())
    text = spice.deck("bias start-up from standby", bench(load_lines, BENCH_STOP), header, netlist, tops=False)
    spice.run(text, folder, "bias")
    values = figures(spice.read_table(folder / "bias.dat"), vdd, BENCH_STOP)

    wanted = [f"vco_{part}{index}" for part in ("early", "end") for index in range(len(ends.FOUR))]
    text = spice.deck("ib_vco at the supply and temperature ends", flat_bench(load_lines), header, netlist, tops=False)
    values["vco_flat_pct"] = flatness(spice.run(text, folder, "flat", wanted))

    for name in ("bias_start_us", "vco_settle_us", "ib_cp_ua", "ib_dac_ua", "ib_vco_ua", "ib_buf_ua", "standby_ua",
                 "vco_flat_pct"):
        print(f"{name} = {values[name]:.4g}")


if __name__ == "__main__":
    spice.bench_main("bias", main)
