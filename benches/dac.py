# =============================================================================
# dac.py  Preset DAC transfer and settling into the loop filter
# =============================================================================
import numpy as np

import measure
import spice

CODES = 64
BITS = 6
STEP_AT = 50e-9
STOP = 650e-9
WAKE_STOP = 1050e-9     # full wake run of the known-answer test
STEP = 0.5e-9
EDGE = 100e-12


def code_sources(levels, preset="{vdd}"):
    """One source and kit buffer for each code bit and preset."""
    lines = []
    for bit in range(BITS):
        lines.append(f"vc{bit} c{bit}_in 0 {levels[bit]}")
        lines.append(f"xc{bit} c{bit}_in 0 0 vdd vdd code{bit} sky130_fd_sc_hd__buf_2")
    lines.append(f"vpre preset_in 0 {preset}")
    lines.append("xpre preset_in 0 0 vdd vdd preset sky130_fd_sc_hd__buf_2")
    return "\n".join(lines)


def circuit(sources):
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
"""


def sweep_deck(vdd):
    """Code sweep, supply current with preset low, then the step from code 0 to 63.

    The ops take each source's dc value and the transient its pwl, so the
    step needs no second netlist load.
    """
    lines = ["set num_threads=1"]
    for code in range(CODES):
        for bit in range(BITS):
            level = vdd if (code >> bit) & 1 else 0
            lines.append(f"alter vc{bit} dc = {level}")
        lines.append("op")
        lines.append(f"let dac_code_{code} = v(int)")
        lines.append(f"let dac_supply_{code} = -i(vdac)")
        lines.append(f"print dac_code_{code} dac_supply_{code}")
    lines += ["alter vpre dc = 0", "op", "let dac_off = -i(vdac)", "print dac_off"]
    lines += [f"alter vpre dc = {vdd}",
              f"tran {STEP:g} {STOP:g} 0 {STEP:g}",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata settle.dat v(int) v(code5)"]
    # The bias block's operating point never converges by plain Newton here
    # (every op went on to gmin stepping), so that first attempt is skipped.
    body = circuit(code_sources([f"dc 0 {rising(vdd)}"] * BITS)) + ".options noopiter\n"
    return body + ".control\n" + "\n".join(lines) + "\n.endc\n"


def transient(body, stop, name, trigger):
    return body + f"""
.control
set num_threads=1
tran {STEP:g} {stop:g} 0 {STEP:g}
set wr_singlescale
set wr_vecnames
wrdata {name}.dat v(int) v({trigger})
.endc
"""


def rising(vdd):
    return f"pwl(0 0 {STEP_AT:g} 0 {STEP_AT + EDGE:g} {vdd})"


def wake_deck(vdd, stop=WAKE_STOP):
    # The plate has no DC path while preset is low, so it starts from 0 V.
    body = circuit(code_sources(["{vdd}"] * BITS, preset=rising(vdd))) + ".ic v(int)=0\n"
    return transient(body, stop, "wake", "preset")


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


def settling(table, vdd, start, final, lsb, trigger="code5"):
    """Time from the trigger's rising edge until the output stays within 1 LSB of final."""
    spice.require(table, ("time", f"v({trigger})", "v(int)"), "settling table")
    time = table["time"]
    edge = measure.single_crossing(time, table[f"v({trigger})"], 0.5 * vdd, "rise", trigger)
    if edge <= time[1]:
        raise spice.SimulationError(f"{trigger} rises at the first sample, so the output before the step is unknown")
    output = table["v(int)"]
    if abs(output[time < edge][-1] - start) > lsb:
        raise spice.SimulationError(f"the output before the step is not at {start:.4g} V")
    outside = np.nonzero(np.abs(output - final) > lsb)[0]
    if outside.size == 0 or time[outside[-1]] < edge:
        raise spice.SimulationError("the output never left its final band")
    if outside[-1] >= time.size - 10:
        raise spice.SimulationError("the output has not settled to 1 LSB by the end of the run")
    return time[outside[-1] + 1] - edge


def main():
    header, netlist, folder = spice.signoff_paths()
    _, vdd, _ = spice.corner()

    text = spice.deck("preset DAC code sweep and settling", sweep_deck(vdd), header, netlist, tops=False)
    names = [f"dac_code_{code}" for code in range(CODES)]
    supplies = [f"dac_supply_{code}" for code in range(CODES)]
    values = spice.run(text, folder, "sweep", wanted=names + supplies + ["dac_off"])
    result = transfer([values[name] for name in names], [values[name] for name in supplies])
    settle = settling(spice.read_table(folder / "settle.dat"), vdd, result["vmin"], result["vmax"], result["lsb"])

    text = spice.deck("preset DAC wake from preset", wake_deck(vdd, STOP), header, netlist, tops=False)
    spice.run(text, folder, "wake")
    wake = settling(spice.read_table(folder / "wake.dat"), vdd, 0.0, result["vmax"], result["lsb"], "preset")

    print(f"dac_vmin_v = {result['vmin']:.4f}")
    print(f"dac_vmax_v = {result['vmax']:.4f}")
    print(f"dac_lsb_mv = {result['lsb'] * 1e3:.3f}")
    print(f"dac_dnl_min_lsb = {result['dnl_min']:.4f}")
    print(f"dac_dnl_max_lsb = {result['dnl_max']:.4f}")
    print(f"dac_settle_us = {settle * 1e6:.4f}")
    print(f"dac_wake_us = {wake * 1e6:.4f}")
    print(f"dac_fullscale_ma = {result['fullscale'] * 1e3:.4f}")
    print(f"dac_off_ua = {values['dac_off'] * 1e6:.4f}")

if __name__ == "__main__":
    spice.bench_main("dac", main)
