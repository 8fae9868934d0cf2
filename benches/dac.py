# =============================================================================
# dac.py  Preset DAC transfer and settling into the loop filter
# =============================================================================
import re
import sys

import numpy as np

import measure
import spice

CODES = 64
BITS = 6
STEP_AT = 50e-9
STOP = 650e-9
STEP = 0.5e-9
EDGE = 100e-12

# Loop filter values for the stand-in, used only while the netlist has no lpf
FILTER_STAND_IN = """
.subckt lpf cp int vctrl vss
xr1  cp  int   vss sky130_fd_pr__res_high_po w=1.41 l=59.6
xc1  int vss   sky130_fd_pr__cap_mim_m3_1 w=29 l=29 m=12
xc2  cp  vss   sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xr3  cp  vctrl vss sky130_fd_pr__res_high_po w=1.41 l=12.1
xc3  vctrl vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends lpf
"""


def code_sources(levels):
    """One source and kit buffer for each code bit and preset."""
    lines = []
    for bit in range(BITS):
        lines.append(f"vc{bit} c{bit}_in 0 {levels[bit]}")
        lines.append(f"xc{bit} c{bit}_in 0 0 vdd vdd code{bit} sky130_fd_sc_hd__buf_2")
    lines.append("vpre preset_in 0 {vdd}")
    lines.append("xpre preset_in 0 0 vdd vdd preset sky130_fd_sc_hd__buf_2")
    return "\n".join(lines)


def circuit(filter_lines, sources):
    return f"""
.options method=trap

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
vvdd  vdd  0 {{vdd}}
vdac  vdda 0 {{vdd}}

* -----------------------------------------------------------------------------
* Code and preset through kit buffers
* -----------------------------------------------------------------------------
{sources}

* -----------------------------------------------------------------------------
* Bias, DAC and loop filter
* -----------------------------------------------------------------------------
xbias  vdd ib_cp ib_dac ib_vco ib_buf vdd 0 bias
xload  ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdac   code5 code4 code3 code2 code1 code0 preset int ib_dac vdda 0 dac
xlpf   cp int vctrl 0 lpf
{filter_lines}
"""


def sweep_deck(filter_lines, vdd):
    lines = ["set num_threads=1", "op"]
    for code in range(CODES):
        for bit in range(BITS):
            level = vdd if (code >> bit) & 1 else 0
            lines.append(f"alter vc{bit} dc = {level}")
        lines.append("op")
        lines.append(f"let dac_code_{code} = v(int)")
        lines.append(f"let dac_supply_{code} = -i(vdac)")
        lines.append(f"print dac_code_{code} dac_supply_{code}")
    body = circuit(filter_lines, code_sources([0] * BITS))
    return body + ".control\n" + "\n".join(lines) + "\n.endc\n"


def settle_deck(filter_lines, vdd):
    rise = f"pwl(0 0 {STEP_AT:g} 0 {STEP_AT + EDGE:g} {vdd})"
    body = circuit(filter_lines, code_sources([rise] * BITS))
    return body + f"""
.control
set num_threads=1
tran {STEP:g} {STOP:g} 0 {STEP:g}
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(int) v(code5)
.endc
"""


def transfer(levels, supplies):
    """End points, LSB and code steps of the swept output, and the largest supply current."""
    curve = np.asarray(levels, dtype=float)
    drawn = np.asarray(supplies, dtype=float)
    if curve.shape != (CODES,) or drawn.shape != (CODES,):
        raise spice.SimulationError(f"{curve.size} levels and {drawn.size} supply currents, {CODES} of each needed")
    if not np.all(np.isfinite(curve)) or not np.all(np.isfinite(drawn)):
        raise spice.SimulationError("the code sweep holds non-finite values")
    lsb = (curve[-1] - curve[0]) / (CODES - 1)
    if not lsb > 0:
        raise spice.SimulationError(f"code 63 is not above code 0 ({curve[0]:.4g} V, {curve[-1]:.4g} V)")
    steps = np.diff(curve) / lsb
    return dict(vmin=curve[0], vmax=curve[-1], lsb=lsb, dnl_min=steps.min(), dnl_max=steps.max(),
                fullscale=drawn.max())


def settling(table, vdd, start, final, lsb):
    spice.require(table, ("time", "v(code5)", "v(int)"), "settling table")
    time = table["time"]
    edge = measure.single_crossing(time, table["v(code5)"], 0.5 * vdd, "rise", "code5")
    if edge <= time[1]:
        raise spice.SimulationError("code5 rises at the first sample, so the output before the step is unknown")
    output = table["v(int)"]
    if abs(output[time < edge][-1] - start) > lsb:
        raise spice.SimulationError("the output before the step is not at code 0")
    outside = np.nonzero(np.abs(output - final) > lsb)[0]
    if outside.size == 0 or time[outside[-1]] < edge:
        raise spice.SimulationError("the output never left its final band")
    if outside[-1] >= time.size - 10:
        raise spice.SimulationError("the output has not settled to 1 LSB by the end of the run")
    return time[outside[-1] + 1] - edge


def main():
    header, netlist, folder = spice.signoff_paths()
    _, vdd, _ = spice.corner()
    has_filter = re.search(r"(?im)^\s*\.subckt\s+lpf\s", netlist.read_text())
    filter_lines = "" if has_filter else FILTER_STAND_IN
    if not has_filter:
        print("load: loop filter stand-in", file=sys.stderr)

    text = spice.deck("preset DAC code sweep", sweep_deck(filter_lines, vdd), header, netlist, tops=False)
    names = [f"dac_code_{code}" for code in range(CODES)]
    supplies = [f"dac_supply_{code}" for code in range(CODES)]
    values = spice.run(text, folder, "sweep", wanted=names + supplies)
    result = transfer([values[name] for name in names], [values[name] for name in supplies])

    text = spice.deck("preset DAC settling", settle_deck(filter_lines, vdd), header, netlist, tops=False)
    spice.run(text, folder, "settle")
    settle = settling(spice.read_table(folder / "settle.dat"), vdd, result["vmin"], result["vmax"], result["lsb"])

    print(f"dac_vmin_v = {result['vmin']:.4f}")
    print(f"dac_vmax_v = {result['vmax']:.4f}")
    print(f"dac_lsb_mv = {result['lsb'] * 1e3:.3f}")
    print(f"dac_dnl_min_lsb = {result['dnl_min']:.4f}")
    print(f"dac_dnl_max_lsb = {result['dnl_max']:.4f}")
    print(f"dac_settle_us = {settle * 1e6:.4f}")
    print(f"dac_fullscale_ma = {result['fullscale'] * 1e3:.4f}")


if __name__ == "__main__":
    spice.bench_main("dac", main)
