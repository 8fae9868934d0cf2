# =============================================================================
# buf.py  CML clock buffer driven like the tank
# =============================================================================
import numpy as np

import loads
import measure
import spice

FREQUENCY = 5e9
PERIOD = 1 / FREQUENCY
STEP = PERIOD / 50
STOP = 60 * PERIOD
START = 30 * PERIOD

TANK_COMMON = 0.7
TANK_PEAK = 0.45
TANK_SOURCE = 250

# Operating points are read by instance path, so a renamed tail or diode in
# cml_buf fails the run rather than reading another device.
TAIL = "m.xbuf.xmnt.msky130_fd_pr__nfet_01v8"
DIODE = "m.xbuf.xmnd.msky130_fd_pr__nfet_01v8"

BENCH = f"""
.options method=trap

* -----------------------------------------------------------------------------
* Supplies and enable
* -----------------------------------------------------------------------------
vvdd    vdd    0 {{vdd}}
vbuf    vddbuf 0 {{vdd}}
vpwr    pwr    0 {{vdd}}
xen     pwr 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* -----------------------------------------------------------------------------
* Bias block and the other consumers of its outputs
* -----------------------------------------------------------------------------
xbias   en ib_cp ib_dac ib_vco ib_buf vdd 0 bias
xcp     ib_cp  ib_cp  vdd vdd sky130_fd_pr__pfet_01v8 w=8  l=1 nf=2
xdac    ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=8  l=1 nf=2
xvco    ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4

* -----------------------------------------------------------------------------
* Tank, buffer and serializer input
* -----------------------------------------------------------------------------
* The tank is a sine behind a resistance near its parallel resistance, which
* keeps the phase lag and loss of the buffer's input capacitance.
vtankp  tankp 0 sin({TANK_COMMON} {TANK_PEAK} {FREQUENCY:g} 0 0 0)   ac 0.5
vtankn  tankn 0 sin({TANK_COMMON} {TANK_PEAK} {FREQUENCY:g} 0 0 180) ac 0.5 180
rtankp  tankp inp {TANK_SOURCE}
rtankn  tankn inn {TANK_SOURCE}

xbuf    inp inn outp outn ib_buf en vddbuf 0 cml_buf
cserp   outp 0 {loads.SERIALIZER}
csern   outn 0 {loads.SERIALIZER}

.control
set num_threads=1
op
let tail_vds_v   = v(xbuf.tail)
let tail_vdsat_v = @{TAIL}[vdsat]
let tail_id_ma   = @{TAIL}[id] * 1e3
let ibias_ua     = @{DIODE}[id] * 1e6
print tail_vds_v tail_vdsat_v tail_id_ma ibias_ua

ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let admittance = (v(tankp) - v(inp)) / {TANK_SOURCE} / v(inp)
let cin_ff     = imag(admittance) / (2 * pi * {FREQUENCY:g}) * 1e15
print cin_ff

tran {STEP:g} {STOP:g} 0 {STEP:g}
set wr_singlescale
set wr_vecnames
wrdata buf.dat v(outp) v(outn) v(xbuf.tail) i(vbuf)
.endc
"""


def figures(table, vdd):
    time = table["time"]
    window = time >= START
    time = time[window]
    differential = table["v(outp)"][window] - table["v(outn)"][window]

    # duty cycle of every whole cycle, the one farthest from 50 % reported
    rises = measure.crossings(time, differential, 0.0, "rise")
    falls = measure.crossings(time, differential, 0.0, "fall")
    if rises.size < 10:
        raise ValueError(f"output toggles {rises.size} times in the window, 10 needed")
    duties = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise ValueError(f"{inside.size} falling crossings in the cycle at {first:g} s")
        duties.append(100 * (inside[0] - first) / (second - first))
    duties = np.array(duties)

    # differential peak of every half cycle, the smallest reported
    edges = np.sort(np.concatenate([rises, falls]))
    peaks = [np.max(np.abs(differential[(time > start) & (time < stop)]))
             for start, stop in zip(edges[:-1], edges[1:])]

    # supply current over whole periods
    stop = time[-1]
    start = stop - np.floor((stop - time[0]) / PERIOD) * PERIOD
    idd = measure.average_power(time, table["i(vbuf)"][window], vdd, start, stop) / vdd

    return {
        "swing": min(peaks),
        "duty": duties[np.argmax(np.abs(duties - 50))],
        "tail_min": float(np.min(table["v(xbuf.tail)"][window])),
        "idd": idd,
    }


def main():
    header, netlist, folder = spice.signoff_paths()
    name, vdd, temperature = spice.corner()
    deck = spice.deck(f"buf bench, {name} {vdd:g} V {temperature:g} C", BENCH,
                      header, netlist, tops=False)

    data = folder / "buf.dat"
    data.unlink(missing_ok=True)
    point = spice.run(deck, folder, "buf",
                      ("tail_vds_v", "tail_vdsat_v", "tail_id_ma", "ibias_ua", "cin_ff"))
    if not data.is_file():
        raise spice.SimulationError(f"{data} was not written")
    raw = np.genfromtxt(data, names=True, deletechars="")
    table = {key: np.asarray(raw[key], dtype=float) for key in raw.dtype.names}
    try:
        result = figures(table, vdd)
    except (KeyError, ValueError) as problem:
        raise spice.SimulationError(f"buf: {problem}") from None

    # the tail node dips at every crossing, so the lower of the two Vds counts
    margin = min(point["tail_vds_v"], result["tail_min"]) - point["tail_vdsat_v"]
    print(f"buf_swing_v = {result['swing']:.4f}")
    print(f"buf_duty_pct = {result['duty']:.3f}")
    print(f"buf_tail_margin_mv = {1e3 * margin:.1f}")
    print(f"buf_idd_ma = {1e3 * result['idd']:.3f}")
    print(f"buf_cin_ff = {point['cin_ff']:.2f}")
    print(f"buf_tail_ma = {point['tail_id_ma']:.3f}")
    print(f"buf_ibias_ua = {point['ibias_ua']:.1f}")


if __name__ == "__main__":
    spice.bench_main("buf", main)
