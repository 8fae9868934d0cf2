#!/usr/bin/env python3
# =============================================================================
# startup.py  Oscillator start-up from its balanced point
# =============================================================================
import pathlib
import sys

import numpy as np

BENCHES = pathlib.Path(__file__).resolve().parent
sys.path[:0] = [str(BENCHES)]

import spice                        # noqa: E402
import vco                          # noqa: E402

BAND = vco.STEADY_BAND
VCTRL = vco.STEADY_VCTRL

KICK_AT = 1e-9
KICK_WIDTH = 10e-12
KICK_VOLTS = 1e-3
TANK_FARADS = 0.62e-12              # across the tank at band 8; kicks of 1.04 to 1.11 mV in the CI run of f70e585
STOP = 40e-9
FINAL = 5e-9                        # window of the final peak
SHARE = 0.9


# =============================================================================
# Deck
# =============================================================================
def kick(at, volts=KICK_VOLTS):
    """Differential charge pulse across the tank."""
    amps = volts * TANK_FARADS / KICK_WIDTH
    return f"ikick tankn tankp pulse(0 {amps:.6g} {at:.6g} 1p 1p {KICK_WIDTH - 1e-12:.6g} 1)\n"


def startup_body(vdd, name):
    """The vco bench's circuit with no start condition on the tank, whose
    operating point takes the varactor gates' levels as a hint."""
    body = vco._circuit(BAND, VCTRL, vdd)
    body = "\n".join(line for line in body.splitlines() if not line.lower().startswith(".ic"))
    return body + f"""
{kick(KICK_AT)}
.control
set num_threads=1
tran {vco.STEP:g} {STOP:g} 0 {vco.STEP:g}
wrdata {name}.dat v(tankp) v(tankn)
.endc
"""


# =============================================================================
# Figures
# =============================================================================
def envelope_time(time, vdiff, start, share=SHARE, final_window=FINAL):
    """Time from start until the differential peak first reaches share of its
    final value, and that final peak."""
    time = np.asarray(time, dtype=float)
    vdiff = np.asarray(vdiff, dtype=float)
    final = time >= time[-1] - final_window
    if final.sum() < 3:
        raise ValueError("too few samples at the end")
    peak = 0.5 * float(np.ptp(vdiff[final]))
    if peak < vco.SWING_DEAD:
        raise ValueError(f"no oscillation (differential peak {peak:.3f} V)")
    reached = np.nonzero((time >= start) & (np.abs(vdiff) >= share * peak))[0]
    if not reached.size:
        raise ValueError(f"never reaches {share:.0%} of the final peak")
    return float(time[reached[0]] - start), peak


def startup_time(header, netlist, folder, vdd):
    folder = pathlib.Path(folder)
    spice.run(spice.deck("oscillator start-up", startup_body(vdd, "startup"), header, netlist), folder, "startup")
    time, (tankp, tankn) = spice.read_pairs(folder / "startup.dat", 2)
    vdiff = tankp - tankn
    before = vdiff[time <= KICK_AT]
    after = vdiff[(time >= KICK_AT + KICK_WIDTH) & (time <= KICK_AT + 2 * KICK_WIDTH)]
    if not before.size or not after.size:
        raise spice.SimulationError("startup: no samples around the kick")
    step = float(after.mean() - before[-1])
    try:
        seconds, peak = envelope_time(time, vdiff, KICK_AT)
    except ValueError as error:
        raise spice.SimulationError(f"startup: {error}") from None
    print(f"# startup: kick {step * 1e3:.2f} mV, final differential peak {peak:.3f} V")
    return seconds


def main():
    header, netlist, folder = spice.signoff_paths()
    _, vdd, _ = spice.corner()
    print(f"startup_ns = {startup_time(header, netlist, folder, vdd) * 1e9:.3f}")


if __name__ == "__main__":
    spice.bench_main("startup", main)
