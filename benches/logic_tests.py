# =============================================================================
# logic_tests.py  Self-checking cases of pll_ctrl around the oscillator model
# =============================================================================
import json
import math
import os
import pathlib
import re
import sys

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import oscillator                             # noqa: E402
from model.calibration import pump_trim                  # noqa: E402
from model.control_rules import CAL_CODES, WINDOW       # noqa: E402
from model.oscillator import BandCurves, Oscillator      # noqa: E402

CLK_PS = round(oscillator.CLK_PERIOD * 1e12)
PCLK_PS = 20000
TARGET_HZ = oscillator.TARGET_HZ
SHORT = 256                                  # clk cycles of a short window
CASES = ROOT / "tests" / "cases"
OUTPUTS = ["pwr_en", "preset", "rst_fb", "cp_en", "band", "code", "icp", "prdata", "pready", "pslverr"]


# =============================================================================
# Facts read from the RTL
# =============================================================================
def _read_constants():
    package = (ROOT / "rtl" / "pll_ctrl_pkg.sv").read_text()
    address = {name: int(value, 16) for name, value in
               re.findall(r"ADDR_(\w+)\s*=\s*8'h([0-9a-fA-F]+)", package)}
    states = {name: int(value) for name, value in re.findall(r"ST_(\w+)\s*=\s*4'd(\d+)", package)}
    icp = {name: int(value, 2) for name, value in re.findall(r"ICP_(\w+)\s*=\s*2'b([01]+)", package)}
    for group, names in ((address, ["CTRL", "STATUS", "BAND", "DAC", "ICP", "COUNT", "TARGET",
                                    "WINDOW", "TABLE"]),
                         (states, ["IDLE", "SEARCH", "REMEASURE", "CAL_LOW", "CAL_HIGH", "PRESET",
                                   "CLOSING", "LOCKING", "LOCKED"]),
                         (icp, ["X0P7", "X1", "X1P4", "X2"])):
        missing = [name for name in names if name not in group]
        if missing:
            raise RuntimeError(f"not found in rtl/: {', '.join(missing)}")
    return address, states, icp


ADDR, STATE, ICP = _read_constants()

# register fields
ENABLE, START, RELOCK, AUTO_RELOCK, OVERRIDE = 1, 2, 4, 8, 16
LOCKED, LOL, CAL_DONE, CAL_FAIL, REF_DEAD, FELL_BACK = 1, 2, 4, 8, 16, 32
VALID = 1 << 31


def table_address(band):
    return ADDR["TABLE"] + 4 * band


def expected_trim(kvco_hz_per_v):
    """Trim that brings Icp x Kvco nearest its value at 150 MHz/V, by ratio."""
    scale = {"X0P7": 0.7, "X1": 1.0, "X1P4": 1.4, "X2": 2.0}
    name = min(scale, key=lambda key: abs(math.log(scale[key] * kvco_hz_per_v / 150e6)))
    return ICP[name]


# =============================================================================
# Curves
# =============================================================================
def tt_curves(temp):
    return BandCurves.load(CASES / f"curves_tt_{temp}C.json")


def synthetic(centres_hz, gain, base=None):
    """Straight bands through centres_hz at the DAC's mid-code level."""
    base = base or tt_curves("-40")
    middle = base.level(32)
    rows = [[centre + gain * (v - middle) for v in base.vctrl] for centre in centres_hz]
    return BandCurves(base.vctrl, rows, base.dac)


def spaced(band_at, f_at, step=75e6):
    return [f_at - step * (band - band_at) for band in range(16)]


def scaled(curves, factor):
    return BandCurves(curves.vctrl, curves.bands * factor, curves.dac)


# =============================================================================
# Bench
# =============================================================================
class Bench:
    def __init__(self, dut, curves, phase=0.37):
        self.dut = dut
        self.osc = Oscillator(curves, phase=phase)
        self.clock = None
        self.bus_clock = None
        self.reference = None
        self.divider = None

    @classmethod
    async def create(cls, dut, curves, phase=0.37, reference_clock=False):
        bench = cls(dut, curves, phase)
        await bench.power_on(reference_clock)
        return bench

    async def power_on(self, reference_clock=False):
        dut = self.dut
        dut.rst_n.value = 0
        dut.presetn.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        dut.cnt_clk.value = 0
        dut.clk.value = 0
        dut.pclk.value = 0
        self.bus_clock = Clock(dut.pclk, PCLK_PS, "ps")
        self.bus_clock.start()
        if reference_clock:
            self.reference = cocotb.start_soon(self.reference_divider())
        else:
            self.start_clk()
        await Timer(200, "ns")
        dut.rst_n.value = 1
        dut.presetn.value = 1
        await Timer(200, "ns")
        self.divider = cocotb.start_soon(self.run_divider())

    def close(self):
        """Stop every clock and the divider before the next power-on."""
        for task in (self.divider, self.reference):
            if task is not None:
                task.cancel()
        for clock in (self.clock, self.bus_clock):
            if clock is not None:
                clock.stop()

    # ---------------------------------------------------------------------------
    # Clocks
    # ---------------------------------------------------------------------------
    def start_clk(self):
        self.clock = Clock(self.dut.clk, CLK_PS, "ps")
        self.clock.start()

    def stop_clk(self):
        self.clock.stop()
        self.dut.clk.value = 0

    async def reference_divider(self):
        """156.25 MHz reference and clk toggled on each of its rising edges."""
        level = 0
        while True:
            await Timer(CLK_PS // 4, "ps")
            await Timer(CLK_PS // 4, "ps")
            level ^= 1
            self.dut.clk.value = level

    async def run_divider(self):
        dut, osc = self.dut, self.osc
        last = get_sim_time("ps")
        while True:
            now = get_sim_time("ps")
            osc.advance((now - last) * 1e-12)
            last = now
            outputs = [dut.pwr_en.value, dut.preset.value, dut.rst_fb.value, dut.cp_en.value,
                       dut.band.value, dut.code.value]
            if all(value.is_resolvable for value in outputs):
                osc.set_inputs(*(int(value) for value in outputs))
            else:
                osc.set_inputs(0, 0, 1, 0, 0, 0)
            dut.cnt_clk.value = osc.level()
            step = osc.time_to_toggle()
            if step is None:
                await Timer(CLK_PS, "ps")
            else:
                await Timer(max(1, math.ceil(step * 1e12)), "ps")

    # ---------------------------------------------------------------------------
    # APB
    # ---------------------------------------------------------------------------
    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.pclk)
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = 1
        dut.paddr.value = address
        dut.pwdata.value = data
        await FallingEdge(dut.pclk)
        dut.penable.value = 1
        await FallingEdge(dut.pclk)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0

    async def read(self, address, raw=False):
        dut = self.dut
        await FallingEdge(dut.pclk)
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = address
        await FallingEdge(dut.pclk)
        dut.penable.value = 1
        await Timer(1, "ns")
        value = dut.prdata.value
        error = dut.pslverr.value
        await FallingEdge(dut.pclk)
        dut.psel.value = 0
        dut.penable.value = 0
        if raw:
            return value, error
        return int(value)

    async def status(self):
        return await self.read(ADDR["STATUS"])

    async def table(self):
        return [await self.read(table_address(band)) for band in range(16)]

    # ---------------------------------------------------------------------------
    # Waits, bounded by counts of polls
    # ---------------------------------------------------------------------------
    def state(self):
        return int(self.dut.sequencer.state.value)

    async def leave_idle(self, limit_ns=2000):
        for _ in range(limit_ns // 20):
            if self.state() != STATE["IDLE"]:
                return True
            await Timer(20, "ns")
        return False

    async def wait_state(self, names, limit_us, poll_ns=100):
        wanted = {STATE[name] for name in names}
        for _ in range(int(limit_us * 1000 / poll_ns)):
            if self.state() in wanted:
                return True
            await Timer(poll_ns, "ns")
        return self.state() in wanted

    async def wait_status(self, mask, value, limit_us, poll_us=1):
        for _ in range(int(limit_us / poll_us)):
            if (await self.status()) & mask == value:
                return True
            await Timer(poll_us, "us")
        return (await self.status()) & mask == value

    async def watch_locked(self, windows):
        """True when STATUS.locked is seen high within this many short windows."""
        for _ in range(windows * 4):
            if (await self.status()) & LOCKED:
                return True
            await Timer(SHORT * CLK_PS // 4, "ps")
        return False

    async def cold_start(self, limit_us=200):
        await self.write(ADDR["CTRL"], ENABLE | START)
        return await self.wait_status(LOCKED | CAL_FAIL, LOCKED, limit_us)

    def preset_hz(self):
        return self.osc.curves.frequency(int(self.dut.band.value),
                                         self.osc.curves.level(int(self.dut.code.value)))

    def nearest_band(self):
        curves = self.osc.curves
        return min(range(16), key=lambda band: abs(curves.frequency(band, curves.level(32)) - TARGET_HZ))


def check(condition, message):
    assert condition, message


# =============================================================================
# Normal operation
# =============================================================================
async def cold_start_case(dut, temp):
    bench = await Bench.create(dut, tt_curves(temp))
    start = get_sim_time("us")
    locked = await bench.cold_start()
    elapsed = get_sim_time("us") - start
    status = await bench.status()
    check(locked, f"no lock after a cold start (STATUS {status:#x})")
    band = int(dut.band.value)
    entry = await bench.read(table_address(band))
    dut._log.info(f"cold start at tt {temp} C: band {band}, code {int(dut.code.value)}, "
                  f"icp {int(dut.icp.value)}, locked after {elapsed:.1f} us")
    check(band == bench.nearest_band(), f"band {band} chosen, {bench.nearest_band()} is nearest")
    check(entry & VALID and entry & 0x3f == int(dut.code.value) and (entry >> 8) & 3 == int(dut.icp.value),
          f"TABLE{band} holds {entry:#x}, outputs code {int(dut.code.value)} icp {int(dut.icp.value)}")
    error = bench.preset_hz() / TARGET_HZ - 1
    check(abs(error) < 0.01, f"preset leaves {100 * error:.2f} % against 1 %")
    check(status & (CAL_DONE | CAL_FAIL | LOL | REF_DEAD) == CAL_DONE, f"STATUS {status:#x}")
    return bench


@cocotb.test()
async def cold_start_tt_cold(dut):
    await cold_start_case(dut, "-40")


@cocotb.test()
async def cold_start_tt_hot(dut):
    await cold_start_case(dut, "105")


@cocotb.test()
async def relock_from_stored_codes(dut):
    bench = await cold_start_case(dut, "-40")
    stored = await bench.table()
    band = int(dut.band.value)
    seen = set()
    await bench.write(ADDR["CTRL"], ENABLE | RELOCK)
    for _ in range(400):
        seen.add(bench.state())
        await Timer(100, "ns")
        if (await bench.status()) & LOCKED and bench.state() == STATE["LOCKED"]:
            break
    counted = seen & {STATE[name] for name in ("SEARCH", "REMEASURE", "CAL_LOW", "CAL_HIGH")}
    check(not counted, f"relock went through counting states {sorted(counted)}")
    check((await bench.status()) & LOCKED, "no lock after relock")
    check(int(dut.code.value) == stored[band] & 0x3f, "relock code is not the stored one")
    check(await bench.table() == stored, "TABLE changed on relock")


@cocotb.test()
async def table_kept_across_standby(dut):
    bench = await cold_start_case(dut, "105")
    stored = await bench.table()
    await bench.write(ADDR["CTRL"], 0)
    await Timer(5, "us")
    outputs = [int(getattr(dut, name).value) for name in ("pwr_en", "preset", "rst_fb", "cp_en")]
    check(outputs == [0, 0, 1, 0], f"standby outputs pwr_en, preset, rst_fb, cp_en = {outputs}")
    check(not (await bench.status()) & (LOCKED | REF_DEAD), "locked or ref_dead in standby")
    check(await bench.table() == stored, "TABLE changed in standby")


@cocotb.test()
async def relock_from_standby_reference_clock(dut):
    curves = tt_curves("-40")
    bench = await Bench.create(dut, curves, reference_clock=True)
    locked = await bench.cold_start()
    check(locked, "no lock after the cold start before standby")
    await bench.write(ADDR["CTRL"], 0)
    await Timer(10, "us")
    check(int(dut.pwr_en.value) == 0, "pwr_en high in standby")
    check(not (await bench.status()) & REF_DEAD, "ref_dead set in standby with the reference running")
    start = get_sim_time("ns")
    await bench.write(ADDR["CTRL"], ENABLE | RELOCK)
    risen = False
    for _ in range(100):
        await Timer(20, "ns")
        if int(dut.pwr_en.value):
            risen = True
            break
    check(risen, "pwr_en did not rise after relock")
    dut._log.info(f"pwr_en rose {get_sim_time('ns') - start:.0f} ns after the relock write")
    check(await bench.wait_status(LOCKED, LOCKED, 60), "no lock after relock from standby")


# =============================================================================
# Lock detector
# =============================================================================
async def override_relock(bench, band, code):
    await bench.write(ADDR["BAND"], band)
    await bench.write(ADDR["DAC"], code)
    await bench.write(ADDR["CTRL"], ENABLE | OVERRIDE | RELOCK)


@cocotb.test()
async def drift_to_4g96_railed(dut):
    bench = await cold_start_case(dut, "-40")
    curves = bench.osc.curves
    band = int(dut.band.value)
    drift = 4.96e9 - curves.frequency(band, oscillator.WINDOW_V[1])
    for step in range(1, 51):
        bench.osc.offset_hz = drift * step / 50
        await Timer(100, "ns")
    lost = await bench.wait_status(LOCKED | LOL, LOL, 40)
    check(lost, f"STATUS {await bench.status():#x} after drifting to 4.96 GHz, lol and not locked expected")
    check(abs(bench.osc.frequency() - 4.96e9) < 1e6, "model did not rail at 4.96 GHz")


async def never_locks(dut, name, centre_hz, pump_works, railed, phases, windows=48):
    misses = []
    for phase in phases:
        curves = synthetic(spaced(8, centre_hz), 150e6)
        bench = await Bench.create(dut, curves, phase=phase)
        bench.osc.pump_works = pump_works
        await override_relock(bench, 8, 32)
        check(await bench.wait_state(["LOCKING"], 5), "the loop did not close")
        if await bench.watch_locked(windows):
            misses.append(phase)
        if railed:
            check(bench.osc.vctrl >= oscillator.WINDOW_V[1] - 1e-3, "vctrl not railed")
        dut._log.info(f"{name} at phase {phase}: {bench.osc.frequency() / 1e9:.5f} GHz")
        bench.close()
    check(not misses, f"lock declared at window phases {misses}")


@cocotb.test()
async def pump_dead_preset_5g005(dut):
    await never_locks(dut, "dead pump", 5.005e9, False, False, [0.1, 0.35, 0.6, 0.85])


@cocotb.test()
async def slip_0p3pct_railed(dut):
    # band 8 reaches 0.997 x 5.0 GHz at the top of the window
    curves = tt_curves("-40")
    top_over_mid = 150e6 * (oscillator.WINDOW_V[1] - curves.level(32))
    await never_locks(dut, "0.3 % slip", 0.997 * TARGET_HZ - top_over_mid, True, True, [0.1, 0.6])


@cocotb.test()
async def auto_relock_after_lol(dut):
    bench = await cold_start_case(dut, "105")
    await bench.write(ADDR["CTRL"], ENABLE | AUTO_RELOCK)
    bench.osc.divider_works = False
    check(await bench.wait_status(LOL, LOL, 20), "no lol with cnt_clk stopped")
    bench.osc.divider_works = True
    check(await bench.wait_status(LOCKED, LOCKED, 80), "auto_relock did not lock again")
    check((await bench.status()) & LOL, "lol not kept after the relock")


# =============================================================================
# Relock fall-back
# =============================================================================
COUNTING = ("SEARCH", "REMEASURE", "CAL_LOW", "CAL_HIGH")


async def relock_sweep(dut, factor, limit_us):
    """Relock at 16 window phases after a cold start, with the curves then scaled by factor.

    Returns, for each phase, the states seen, the STATUS at the end, TABLE
    before and after, the band and code driven and the time to lock.
    """
    runs = []
    for index in range(16):
        bench = await Bench.create(dut, tt_curves("-40"), phase=index / 16 + 0.02)
        check(await bench.cold_start(), f"no lock after the cold start at phase index {index}")
        stored = await bench.table()
        bench.osc.curves = scaled(bench.osc.curves, factor)

        start = get_sim_time("us")
        await bench.write(ADDR["CTRL"], ENABLE | RELOCK)
        check(await bench.wait_state(["PRESET"], 2, poll_ns=20), "relock not taken")
        seen = []
        for _ in range(int(limit_us * 10)):
            if not seen or seen[-1] != bench.state():
                seen.append(bench.state())
            if bench.state() == STATE["LOCKED"] and (await bench.status()) & LOCKED:
                break
            await Timer(100, "ns")
        elapsed = get_sim_time("us") - start
        status = await bench.status()
        runs.append(dict(index=index, seen=seen, status=status, stored=stored, table=await bench.table(),
                         band=int(dut.band.value), code=int(dut.code.value), elapsed=elapsed))
        dut._log.info(f"relock at phase index {index}, curves x{factor}: STATUS {status:#x}, "
                      f"band {runs[-1]['band']}, code {runs[-1]['code']}, {elapsed:.1f} us, states {seen}")
        bench.close()
    return runs


@cocotb.test()
async def relock_falls_back_3pct(dut):
    wrong = []
    for run in await relock_sweep(dut, 1.03, 300):
        band, entry = run["band"], run["table"][run["band"]]
        faults = []
        if run["status"] & (LOCKED | FELL_BACK | CAL_DONE | CAL_FAIL) != LOCKED | FELL_BACK | CAL_DONE:
            faults.append(f"STATUS {run['status']:#x}")
        if STATE["SEARCH"] not in run["seen"]:
            faults.append("no band search")
        if not entry & VALID or entry & 0x3f != run["code"] or run["table"] == run["stored"]:
            faults.append(f"TABLE{band} {entry:#x} against code {run['code']}")
        if faults:
            wrong.append((run["index"], ", ".join(faults)))
    check(not wrong, f"(phase index, fault) of relocks from curves 3 % off the entry: {wrong}")


@cocotb.test()
async def relock_good_entry_no_fall_back(dut):
    wrong = []
    for run in await relock_sweep(dut, 1.0, 60):
        counted = set(run["seen"]) & {STATE[name] for name in COUNTING}
        faults = []
        if run["status"] & (LOCKED | FELL_BACK | CAL_FAIL) != LOCKED:
            faults.append(f"STATUS {run['status']:#x}")
        if counted:
            faults.append(f"counting states {sorted(counted)}")
        if run["table"] != run["stored"]:
            faults.append("TABLE changed")
        if faults:
            wrong.append((run["index"], ", ".join(faults)))
    check(not wrong, f"(phase index, fault) of relocks from a good entry: {wrong}")


@cocotb.test()
async def auto_relock_falls_back(dut):
    bench = await cold_start_case(dut, "105")
    stored = await bench.table()
    await bench.write(ADDR["CTRL"], ENABLE | AUTO_RELOCK)
    bench.osc.curves = scaled(bench.osc.curves, 0.97)
    check(await bench.wait_status(LOL, LOL, 20), "no lol with the curves 3 % slow")
    check(await bench.wait_status(LOCKED | FELL_BACK, LOCKED | FELL_BACK, 300),
          f"auto_relock did not lock through a fall-back (STATUS {await bench.status():#x})")
    band = int(dut.band.value)
    table = await bench.table()
    check(table != stored and table[band] & VALID and table[band] & 0x3f == int(dut.code.value),
          f"TABLE{band} holds {table[band]:#x}, the loop runs at code {int(dut.code.value)}")


# =============================================================================
# Band search and calibration
# =============================================================================
@cocotb.test()
async def band_tie_phase_sweep(dut):
    wrong = []
    for index in range(8):
        centres = [5.010e9 + 75e6 * (7 - band) if band <= 7 else 4.935e9 - 75e6 * (band - 8)
                   for band in range(16)]
        bench = await Bench.create(dut, synthetic(centres, 100e6), phase=index / 8 + 0.03)
        await bench.write(ADDR["CTRL"], ENABLE | START)
        check(await bench.leave_idle(), "start not taken")
        check(await bench.wait_state(["CAL_LOW", "IDLE"], 80, poll_ns=200), "search did not end")
        await Timer(400, "ns")
        band = int(dut.band.value)
        if band != 7:
            wrong.append((index, band))
        bench.close()
    check(not wrong, f"(phase index, band) chosen instead of band 7 at 5.010 GHz: {wrong}")


@cocotb.test()
async def band_misread_phase_sweep(dut):
    # Band 8 sits 3 counts below target, inside one short count, and band 7 is
    # 2 counts above, so band 8 reads as above target at some phases.
    count_hz = TARGET_HZ / 512
    wrong = []
    for index in range(8):
        centres = [TARGET_HZ + 2 * count_hz + 75e6 * (7 - band) if band <= 7
                   else TARGET_HZ - 3 * count_hz - 75e6 * (band - 8) for band in range(16)]
        bench = await Bench.create(dut, synthetic(centres, 100e6), phase=index / 8 + 0.05)
        await bench.write(ADDR["CTRL"], ENABLE | START)
        check(await bench.leave_idle(), "start not taken")
        check(await bench.wait_state(["CAL_LOW", "IDLE"], 80, poll_ns=200), "search did not end")
        await Timer(400, "ns")
        band = int(dut.band.value)
        if band != 7:
            wrong.append((index, band))
        bench.close()
    check(not wrong, f"(phase index, band) chosen instead of band 7, 2 counts above target: {wrong}")


def read_trims(curves, gain):
    """icp values of the count differences that a gain can read as, one count either way."""
    step_v = curves.level(CAL_CODES[1]) - curves.level(CAL_CODES[0])
    counts = gain * step_v * WINDOW * CLK_PS * 1e-12 / oscillator.RATIO
    trims = set()
    for span in {math.floor(counts), math.ceil(counts)}:
        icp1, icp0 = pump_trim(span)[1]
        trims.add(2 * icp1 + icp0)
    return trims


async def calibration_sweep(dut, gain):
    trims = read_trims(tt_curves("-40"), gain)
    check(expected_trim(gain) in trims, f"{gain / 1e6:.0f} MHz/V reads as icp {sorted(trims)}, "
          f"not the nearest trim {expected_trim(gain)}")
    faults = []
    for index in range(8):
        # target sits a varying way into band 8, so the code and the window phase both move
        centres = spaced(8, 5.0e9 + 9e6 * (index - 4))
        bench = await Bench.create(dut, synthetic(centres, gain), phase=index / 8 + 0.07)
        await bench.write(ADDR["CTRL"], ENABLE | START)
        check(await bench.leave_idle(), "start not taken")
        await bench.wait_state(["PRESET", "IDLE"], 100, poll_ns=200)
        await Timer(1, "us")
        status = await bench.status()
        icp = int(dut.icp.value)
        error = bench.preset_hz() / TARGET_HZ - 1
        if status & CAL_FAIL or not status & CAL_DONE or icp not in trims or abs(error) > 0.002:
            faults.append(f"phase {index}: STATUS {status:#x}, icp {icp}, preset {100 * error:+.3f} %")
        dut._log.info(f"{gain / 1e6:.0f} MHz/V phase {index}: code {int(dut.code.value)}, icp {icp}, "
                      f"preset {100 * error:+.3f} %")
        bench.close()
    check(not faults, f"at {gain / 1e6:.0f} MHz/V (icp {sorted(trims)} expected): {'; '.join(faults)}")


@cocotb.test()
async def calibration_100_mhz_per_v(dut):
    await calibration_sweep(dut, 100e6)


@cocotb.test()
async def calibration_250_mhz_per_v(dut):
    await calibration_sweep(dut, 250e6)


async def failing_calibration(dut, curves):
    bench = await Bench.create(dut, curves)
    await bench.write(table_address(3), VALID | (2 << 8) | 17)
    before = await bench.table()
    locked = await bench.cold_start(limit_us=150)
    status = await bench.status()
    check(not locked and status & CAL_FAIL, f"STATUS {status:#x}, cal_fail expected")
    check(await bench.table() == before, "TABLE written by a failed calibration")
    check(int(dut.pwr_en.value) == 0 and int(dut.cp_en.value) == 0, "not in standby after cal_fail")


@cocotb.test()
async def cal_fail_no_band_brackets(dut):
    await failing_calibration(dut, synthetic(spaced(15, 5.38e9), 150e6))


@cocotb.test()
async def cal_fail_counts_too_close(dut):
    await failing_calibration(dut, synthetic(spaced(8, 5.0e9), 20e6))


# =============================================================================
# Counter and reference faults
# =============================================================================
@cocotb.test()
async def cnt_clk_stopped_while_locked(dut):
    bench = await cold_start_case(dut, "-40")
    bench.osc.divider_works = False
    check(await bench.wait_status(LOCKED | LOL, LOL, 2 * 2 * SHORT * CLK_PS / 1e6 + 2),
          f"STATUS {await bench.status():#x} with cnt_clk stopped, lol and not locked expected")


@cocotb.test()
async def cnt_clk_stopped_in_cold_start(dut):
    bench = await Bench.create(dut, tt_curves("105"))
    before = await bench.table()
    await bench.write(ADDR["CTRL"], ENABLE | START)
    check(await bench.wait_state(["CAL_LOW"], 80), "calibration not reached")
    await Timer(2, "us")
    bench.osc.divider_works = False
    check(await bench.wait_status(CAL_FAIL, CAL_FAIL, 2 * 1024 * CLK_PS / 1e6 + 5),
          "no cal_fail with cnt_clk stopped in calibration")
    check(await bench.table() == before, "TABLE written")


async def stop_reference(bench, microseconds):
    bench.stop_clk()
    await Timer(microseconds, "us")


@cocotb.test()
async def reference_stopped_in_calibration(dut):
    bench = await Bench.create(dut, tt_curves("-40"))
    before = await bench.table()
    await bench.write(ADDR["CTRL"], ENABLE | START)
    check(await bench.wait_state(["CAL_HIGH"], 80), "calibration not reached")
    await Timer(3, "us")
    await stop_reference(bench, 10)
    status = await bench.status()
    check(status & REF_DEAD and not status & LOCKED, f"STATUS {status:#x} with the reference stopped")
    check(int(dut.cp_en.value) == 0, "cp_en high with the reference stopped")
    bench.start_clk()
    await Timer(40, "us")
    status = await bench.status()
    check(status & REF_DEAD, "ref_dead cleared without a start or relock")
    check(await bench.table() == before, "TABLE written from a window that saw the reference stop")


@cocotb.test()
async def reference_stopped_while_locked(dut):
    bench = await cold_start_case(dut, "105")
    before = await bench.table()
    powered = int(dut.pwr_en.value)
    await stop_reference(bench, 10)
    status = await bench.status()
    check(status & REF_DEAD and not status & LOCKED, f"STATUS {status:#x} with the reference stopped")
    check(int(dut.cp_en.value) == 0, "cp_en high with the reference stopped")
    check(int(dut.pwr_en.value) == powered, "pwr_en moved on reference loss")
    check(await bench.table() == before, "TABLE changed")


@cocotb.test()
async def reference_stopped_and_restored(dut):
    bench = await cold_start_case(dut, "-40")
    await stop_reference(bench, 5)
    bench.start_clk()
    await Timer(5, "us")
    status = await bench.status()
    check(status & REF_DEAD and not status & LOCKED, f"STATUS {status:#x} after the reference returned")
    await bench.write(ADDR["CTRL"], ENABLE | RELOCK)
    check(await bench.wait_status(LOCKED | REF_DEAD, LOCKED, 60), "no relock after the reference returned")


# =============================================================================
# Registers
# =============================================================================
@cocotb.test()
async def register_writes_under_override(dut):
    bench = await Bench.create(dut, tt_curves("-40"))
    before = await bench.table()
    await bench.write(ADDR["CTRL"], ENABLE | OVERRIDE)
    await bench.write(ADDR["BAND"], 9)
    await bench.write(ADDR["DAC"], 45)
    await bench.write(ADDR["ICP"], 3)
    await Timer(1, "us")
    outputs = [int(dut.band.value), int(dut.code.value), int(dut.icp.value)]
    check(outputs == [9, 45, 3], f"band, code, icp = {outputs} under override")
    readback = [await bench.read(ADDR[name]) for name in ("BAND", "DAC", "ICP")]
    check(readback == [9, 45, 3], f"BAND, DAC, ICP read {readback}")
    await bench.write(ADDR["CTRL"], ENABLE | OVERRIDE | START)
    check(await bench.wait_state(["LOCKING", "LOCKED"], 5), "start under override did not close the loop")
    check(int(dut.code.value) == 45, "code moved under override")
    check(await bench.table() == before, "TABLE written under override")

    await bench.write(ADDR["TARGET"], 500)
    await bench.write(ADDR["WINDOW"], 2047)
    values = [await bench.read(ADDR["TARGET"]), await bench.read(ADDR["WINDOW"])]
    check(values == [500, 2044], f"TARGET, WINDOW read {values}")
    await bench.write(table_address(11), VALID | (1 << 8) | 40)
    check(await bench.read(table_address(11)) == VALID | (1 << 8) | 40, "TABLE11 write lost")
    for address in (0x3c, 0x80, 0xc0, 0x41):
        _, error = await bench.read(address, raw=True)
        check(int(error) == 1, f"no pslverr at unmapped address {address:#x}")
    await bench.write(0x80 + 4 * 11, 0)
    check(await bench.read(table_address(11)) == VALID | (1 << 8) | 40, "TABLE11 written through 0xac")


# =============================================================================
# Reset
# =============================================================================
def unknown_bits(dut):
    count = 0
    for name in OUTPUTS:
        count += sum(1 for bit in str(getattr(dut, name).value) if bit not in "01")
    return count


@cocotb.test()
async def reset_in_every_mode(dut):
    bench = await Bench.create(dut, tt_curves("-40"))
    unknown = unknown_bits(dut)
    modes = [("standby", None), ("search", "SEARCH"), ("calibration", "CAL_LOW"), ("closed loop", "LOCKING")]
    for label, state in modes:
        if state:
            await bench.write(ADDR["CTRL"], ENABLE | START)
            check(await bench.wait_state([state], 120), f"{label} not reached before reset")
            await Timer(1, "us")
        dut.rst_n.value = 0
        dut.presetn.value = 0
        await Timer(100, "ns")
        found = unknown_bits(dut)
        dut.rst_n.value = 1
        dut.presetn.value = 1
        await Timer(200, "ns")
        found += unknown_bits(dut)
        for address in sorted(set(ADDR.values())) + [table_address(band) for band in range(1, 16)]:
            value, error = await bench.read(address, raw=True)
            found += sum(1 for bit in str(value) + str(error) if bit not in "01")
        dut._log.info(f"reset in {label}: {found} unknown output bits")
        unknown += found
    folder = pathlib.Path(os.environ.get("LOGIC_RESULTS", "."))
    (folder / "unknown_outputs.json").write_text(json.dumps({"unknown_outputs": unknown}))
    check(unknown == 0, f"{unknown} output bits unknown after reset")
