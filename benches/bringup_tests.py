# =============================================================================
# bringup_tests.py  C driver of pll_ctrl against the oscillator model
# =============================================================================
import ctypes
import os
import pathlib
import re
import sys

import cocotb
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

# cocotb 2.1 serves the thread bridge from cocotb.task, 2.0 from the top level
try:
    from cocotb.task import bridge, resume
except ImportError:
    from cocotb import bridge, resume

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from logic_tests import Bench, check, scaled, spaced, synthetic, tt_curves   # noqa: E402

HEADER = ROOT / "driver" / "pll_driver.h"


# =============================================================================
# Header values
# =============================================================================
def _header_values():
    """Numeric macros of the driver header, with earlier macros substituted."""
    values = {}
    for name, body in re.findall(r"^#define\s+(PLL_[A-Z0-9_]+)\s+([^\n]+?)\s*$", HEADER.read_text(), flags=re.M):
        expression = re.sub(r"\b(0x[0-9A-Fa-f]+|\d+)u\b", r"\1", body)
        expression = re.sub(r"\bPLL_[A-Z0-9_]+\b", lambda match: str(values.get(match.group(0), "?")), expression)
        if re.fullmatch(r"[0-9A-Fa-fx()<>|+\- ]+", expression):
            values[name] = int(eval(expression, {"__builtins__": {}}))
    needed = ["PLL_OK", "PLL_ERR_ARG", "PLL_ERR_TIMEOUT", "PLL_ERR_REF_DEAD", "PLL_ERR_CAL_FAIL",
              "PLL_BANDS", "PLL_REG_CTRL", "PLL_CTRL_OVERRIDE", "PLL_STATE_LOCKED", "PLL_TABLE_VALID",
              "PLL_TABLE_CODE_MASK", "PLL_TABLE_ICP_SHIFT", "PLL_TABLE_ICP_MASK",
              "PLL_IDLE_POLLS", "PLL_TAKE_POLLS", "PLL_RELOCK_POLLS"]
    missing = [name for name in needed if name not in values]
    if missing:
        raise RuntimeError(f"not read from {HEADER.name}: {', '.join(missing)}")
    return values


HEADER_VALUES = _header_values()
OK = HEADER_VALUES["PLL_OK"]
ERR_ARG = HEADER_VALUES["PLL_ERR_ARG"]
ERR_TIMEOUT = HEADER_VALUES["PLL_ERR_TIMEOUT"]
ERR_CAL_FAIL = HEADER_VALUES["PLL_ERR_CAL_FAIL"]
ERR_REF_DEAD = HEADER_VALUES["PLL_ERR_REF_DEAD"]
BANDS = HEADER_VALUES["PLL_BANDS"]
VALID = HEADER_VALUES["PLL_TABLE_VALID"]
CODE_MASK = HEADER_VALUES["PLL_TABLE_CODE_MASK"]
ICP_SHIFT = HEADER_VALUES["PLL_TABLE_ICP_SHIFT"]
ICP_MASK = HEADER_VALUES["PLL_TABLE_ICP_MASK"]
CODES = {value: name for name, value in HEADER_VALUES.items() if name == "PLL_OK" or name.startswith("PLL_ERR")}


# =============================================================================
# Library and handle
# =============================================================================
READ = ctypes.CFUNCTYPE(ctypes.c_uint32, ctypes.c_void_p, ctypes.c_uint32)
WRITE = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint32, ctypes.c_uint32)
Table = ctypes.c_uint32 * BANDS


class Handle(ctypes.Structure):
    _fields_ = [("read", READ), ("write", WRITE), ("context", ctypes.c_void_p)]


class Status(ctypes.Structure):
    _fields_ = [("locked", ctypes.c_bool), ("lol", ctypes.c_bool), ("cal_done", ctypes.c_bool),
                ("cal_fail", ctypes.c_bool), ("ref_dead", ctypes.c_bool), ("fell_back", ctypes.c_bool),
                ("state", ctypes.c_uint32)]


def _library():
    path = os.environ.get("PLL_DRIVER_LIBRARY")
    if not path or not pathlib.Path(path).is_file():
        raise RuntimeError(f"driver library not found (PLL_DRIVER_LIBRARY = {path!r})")
    library = ctypes.CDLL(path)
    handle = ctypes.POINTER(Handle)
    words = ctypes.POINTER(ctypes.c_uint32)
    signatures = {"pll_cold_start":    [handle],
                  "pll_relock":        [handle, ctypes.c_uint32, ctypes.POINTER(ctypes.c_bool)],
                  "pll_read_status":   [handle, ctypes.POINTER(Status)],
                  "pll_table_save":    [handle, words],
                  "pll_table_restore": [handle, words]}
    for name, arguments in signatures.items():
        function = getattr(library, name)
        function.argtypes = arguments
        function.restype = ctypes.c_int
    return library


LIBRARY = _library()


def code_name(result):
    return CODES.get(result, f"unknown code {result}")


# =============================================================================
# Bus
# =============================================================================
class Bus:
    """Driver accessors that run APB transfers on the bench from the driver's thread."""

    def __init__(self, bench):
        self.bench = bench
        self.reads = 0
        self.writes = 0
        self.errors = []
        self._read = resume(bench.read)
        self._write = resume(bench.write)
        self.read_callback = READ(self.on_read)
        self.write_callback = WRITE(self.on_write)
        self.handle = Handle(self.read_callback, self.write_callback, None)

    @property
    def accesses(self):
        return self.reads + self.writes

    # An exception cannot cross the C frames, so it is kept and checked after the call.
    def on_read(self, context, address):
        self.reads += 1
        try:
            value, error = self._read(address, raw=True)
            if int(error):
                self.errors.append(f"pslverr on a read of {address:#x}")
            return int(value)
        except Exception as error:
            self.errors.append(f"read of {address:#x}: {type(error).__name__}: {error}")
            return 0

    def on_write(self, context, address, value):
        self.writes += 1
        try:
            self._write(address, value)
        except Exception as error:
            self.errors.append(f"write of {address:#x}: {type(error).__name__}: {error}")

    async def call(self, name, *arguments):
        function = getattr(LIBRARY, name)

        # bridge() wraps with functools.wraps, which a ctypes function does not support
        def blocking():
            return function(*arguments)

        result = await bridge(blocking)()
        check(not self.errors, f"{name}: {'; '.join(self.errors)}")
        return result

    # -------------------------------------------------------------------------
    # Driver calls on this bus
    # -------------------------------------------------------------------------
    async def cold_start(self):
        return await self.call("pll_cold_start", ctypes.byref(self.handle))

    async def relock(self, band):
        """Return code of pll_relock and whether it reported a fall-back."""
        fell_back = ctypes.c_bool(True)
        result = await self.call("pll_relock", ctypes.byref(self.handle), band, ctypes.byref(fell_back))
        return result, fell_back.value

    async def status(self):
        status = Status()
        result = await self.call("pll_read_status", ctypes.byref(self.handle), ctypes.byref(status))
        check(result == OK, f"pll_read_status returned {code_name(result)}")
        return status

    async def save(self):
        table = Table()
        result = await self.call("pll_table_save", ctypes.byref(self.handle), table)
        check(result == OK, f"pll_table_save returned {code_name(result)}")
        return list(table)

    async def restore(self, entries):
        result = await self.call("pll_table_restore", ctypes.byref(self.handle), Table(*entries))
        check(result == OK, f"pll_table_restore returned {code_name(result)}")


def describe(status):
    return (f"locked {status.locked:d}, lol {status.lol:d}, cal_done {status.cal_done:d}, "
            f"cal_fail {status.cal_fail:d}, ref_dead {status.ref_dead:d}, fell_back {status.fell_back:d}, "
            f"state {status.state}")


async def locked_by_cold_start(dut, bus):
    start = get_sim_time("us")
    reads = bus.reads
    result = await bus.cold_start()
    status = await bus.status()
    dut._log.info(f"pll_cold_start: {code_name(result)} after {get_sim_time('us') - start:.1f} us "
                  f"and {bus.reads - reads} reads, {describe(status)}")
    check(result == OK, f"pll_cold_start returned {code_name(result)} ({describe(status)})")
    check(status.locked and status.cal_done and not (status.cal_fail or status.ref_dead or status.lol)
          and status.state == HEADER_VALUES["PLL_STATE_LOCKED"], f"after the cold start {describe(status)}")
    return int(dut.band.value)


# =============================================================================
# Cases
# =============================================================================
@cocotb.test()
async def cold_start(dut):
    bench = await Bench.create(dut, tt_curves("-40"))
    bus = Bus(bench)
    band = await locked_by_cold_start(dut, bus)
    table = await bus.save()
    code, icp = int(dut.code.value), int(dut.icp.value)
    dut._log.info(f"band {band}, code {code}, icp {icp}, TABLE{band} {table[band]:#010x}")
    check(table[band] == VALID | (icp << ICP_SHIFT) | code,
          f"TABLE{band} holds {table[band]:#x}, the loop runs at code {code} icp {icp}")
    others = {index: entry for index, entry in enumerate(table) if index != band and entry}
    check(not others, f"entries written beside TABLE{band}: {others}")


@cocotb.test()
async def relock_from_stored_codes(dut):
    bench = await Bench.create(dut, tt_curves("105"))
    bus = Bus(bench)
    band = await locked_by_cold_start(dut, bus)
    stored = await bus.save()

    start = get_sim_time("us")
    result, fell_back = await bus.relock(band)
    status = await bus.status()
    dut._log.info(f"pll_relock({band}): {code_name(result)}, fell_back {fell_back:d}, after "
                  f"{get_sim_time('us') - start:.1f} us, {describe(status)}")
    check(result == OK, f"pll_relock returned {code_name(result)} ({describe(status)})")
    check(not fell_back and not status.fell_back, "pll_relock fell back from a good entry")
    check(status.locked and not (status.cal_fail or status.ref_dead), f"after the relock {describe(status)}")
    check(int(dut.band.value) == band and int(dut.code.value) == stored[band] & CODE_MASK
          and int(dut.icp.value) == (stored[band] & ICP_MASK) >> ICP_SHIFT,
          f"loop runs at band {int(dut.band.value)} code {int(dut.code.value)} icp {int(dut.icp.value)}, "
          f"TABLE{band} holds {stored[band]:#x}")
    check(await bus.save() == stored, "TABLE changed on the relock")


@cocotb.test()
async def relock_after_table_restore(dut):
    bench = await Bench.create(dut, tt_curves("-40"))
    bus = Bus(bench)
    band = await locked_by_cold_start(dut, bus)
    stored = await bus.save()

    # power-on reset clears TABLE and the band driven
    dut.rst_n.value = 0
    dut.presetn.value = 0
    await Timer(200, "ns")
    dut.rst_n.value = 1
    dut.presetn.value = 1
    await Timer(200, "ns")
    check(await bus.save() == [0] * BANDS, "TABLE not cleared by the reset")

    await bus.restore(stored)
    result, fell_back = await bus.relock(band)
    status = await bus.status()
    dut._log.info(f"pll_relock({band}) after the restore: {code_name(result)}, fell_back {fell_back:d}, "
                  f"{describe(status)}")
    check(result == OK and not fell_back, f"pll_relock returned {code_name(result)}, fell_back {fell_back:d} "
                                          f"({describe(status)})")
    check(int(dut.band.value) == band and int(dut.code.value) == stored[band] & CODE_MASK,
          f"loop runs at band {int(dut.band.value)} code {int(dut.code.value)}, TABLE{band} {stored[band]:#x}")
    ctrl = await bench.read(HEADER_VALUES["PLL_REG_CTRL"])
    check(not ctrl & HEADER_VALUES["PLL_CTRL_OVERRIDE"], f"override left set after the relock (CTRL {ctrl:#x})")
    check(await bus.save() == stored, "TABLE changed on the relock")


@cocotb.test()
async def relock_falls_back(dut):
    bench = await Bench.create(dut, tt_curves("-40"))
    bus = Bus(bench)
    band = await locked_by_cold_start(dut, bus)
    stored = await bus.save()

    # the whole curve set 3 % fast, out of reach of the stored code
    bench.osc.curves = scaled(bench.osc.curves, 1.03)
    start = get_sim_time("us")
    result, fell_back = await bus.relock(band)
    status = await bus.status()
    after = await bus.save()
    now = int(dut.band.value)
    dut._log.info(f"pll_relock({band}) with the curves 3 % fast: {code_name(result)}, fell_back {fell_back:d}, "
                  f"after {get_sim_time('us') - start:.1f} us, band {now}, TABLE{now} {after[now]:#x}, "
                  f"{describe(status)}")
    check(result == OK, f"pll_relock returned {code_name(result)} ({describe(status)})")
    check(fell_back and status.fell_back, f"no fall-back reported ({describe(status)})")
    check(status.locked and status.cal_done and not status.cal_fail, f"after the fall-back {describe(status)}")
    check(after[now] & VALID and after[now] & CODE_MASK == int(dut.code.value),
          f"TABLE{now} holds {after[now]:#x}, the loop runs at code {int(dut.code.value)}")
    check(after != stored, "TABLE not rewritten by the fall-back")


@cocotb.test()
async def reference_dead_in_cold_start(dut):
    bench = await Bench.create(dut, tt_curves("-40"))
    bus = Bus(bench)
    seeded = [VALID | ((band % 4) << ICP_SHIFT) | (4 * band + 1) for band in range(BANDS)]
    await bus.restore(seeded)
    before = await bus.save()
    check(before == seeded, f"TABLE reads {before} after the restore")

    async def stop_in_calibration():
        check(await bench.wait_state(["CAL_HIGH"], 80), "calibration not reached")
        await Timer(3, "us")
        bench.stop_clk()
        return get_sim_time("us")

    stopper = cocotb.start_soon(stop_in_calibration())
    result = await bus.cold_start()
    returned = get_sim_time("us")
    check(stopper.done(), "pll_cold_start returned before the reference stopped")
    stopped = stopper.result()
    status = await bus.status()
    dut._log.info(f"pll_cold_start: {code_name(result)} {returned - stopped:.2f} us after the reference "
                  f"stopped, {describe(status)}")
    check(result == ERR_REF_DEAD, f"pll_cold_start returned {code_name(result)}, PLL_ERR_REF_DEAD expected")
    check(status.ref_dead and not status.locked, f"with the reference stopped {describe(status)}")
    after = await bus.save()
    changed = {band: (before[band], after[band]) for band in range(BANDS) if before[band] != after[band]}
    check(not changed, f"TABLE entries changed (before, after): {changed}")


@cocotb.test()
async def calibration_failure(dut):
    bench = await Bench.create(dut, synthetic(spaced(15, 5.38e9), 150e6))
    bus = Bus(bench)
    seeded = [0] * BANDS
    seeded[3] = VALID | (2 << ICP_SHIFT) | 17
    await bus.restore(seeded)

    result = await bus.cold_start()
    status = await bus.status()
    dut._log.info(f"pll_cold_start with no band bracketing the target: {code_name(result)}, {describe(status)}")
    check(result == ERR_CAL_FAIL, f"pll_cold_start returned {code_name(result)}, PLL_ERR_CAL_FAIL expected")
    check(status.cal_fail and not status.locked, f"after the failed cold start {describe(status)}")
    check(await bus.save() == seeded, "TABLE written by a failed calibration")

    # a relock of a band with no valid entry is refused before any write
    writes = bus.writes
    result, _ = await bus.relock(5)
    check(result == ERR_CAL_FAIL and bus.writes == writes,
          f"pll_relock(5) with TABLE5 empty returned {code_name(result)} after {bus.writes - writes} writes")


@cocotb.test()
async def lock_timeout(dut):
    bench = await Bench.create(dut, tt_curves("-40"))
    bus = Bus(bench)
    band = await locked_by_cold_start(dut, bus)

    # cnt_clk stopped, so the lock detector never declares lock
    bench.osc.divider_works = False
    reads = bus.reads
    result, _ = await bus.relock(band)
    taken = bus.reads - reads
    status = await bus.status()
    dut._log.info(f"pll_relock({band}) with cnt_clk stopped: {code_name(result)} after {taken} reads, "
                  f"{describe(status)}")
    check(result == ERR_TIMEOUT, f"pll_relock returned {code_name(result)}, PLL_ERR_TIMEOUT expected")
    bound = HEADER_VALUES["PLL_RELOCK_POLLS"]
    most = bound + HEADER_VALUES["PLL_IDLE_POLLS"] + HEADER_VALUES["PLL_TAKE_POLLS"] + 3
    check(bound < taken <= most, f"{taken} reads, between {bound} and {most} expected")


@cocotb.test()
async def bad_arguments(dut):
    bench = await Bench.create(dut, tt_curves("-40"))
    bus = Bus(bench)
    handle = ctypes.byref(bus.handle)
    no_read = Handle(READ(), bus.write_callback, None)
    no_write = Handle(bus.read_callback, WRITE(), None)
    good = Table(*([0] * BANDS))
    status = Status()

    def with_entry(index, value):
        table = Table(*([0] * BANDS))
        table[index] = value
        return table

    calls = [
        ("cold start, null handle",            "pll_cold_start",    None),
        ("cold start, null read",              "pll_cold_start",    ctypes.byref(no_read)),
        ("cold start, null write",             "pll_cold_start",    ctypes.byref(no_write)),
        ("relock, null handle",                "pll_relock",        None, 3, None),
        ("relock, null read",                  "pll_relock",        ctypes.byref(no_read), 3, None),
        ("relock, band 16",                    "pll_relock",        handle, BANDS, None),
        ("relock, band 0xffffffff",            "pll_relock",        handle, 0xffffffff, None),
        ("status, null handle",                "pll_read_status",   None, ctypes.byref(status)),
        ("status, null result",                "pll_read_status",   handle, None),
        ("save, null handle",                  "pll_table_save",    None, good),
        ("save, null write",                   "pll_table_save",    ctypes.byref(no_write), good),
        ("save, null array",                   "pll_table_save",    handle, None),
        ("restore, null handle",               "pll_table_restore", None, good),
        ("restore, null array",                "pll_table_restore", handle, None),
        ("restore, bit 6 in TABLE0",           "pll_table_restore", handle, with_entry(0, 1 << 6)),
        ("restore, bit 12 in TABLE7",          "pll_table_restore", handle, with_entry(7, VALID | 1 << 12)),
        ("restore, bit 30 in TABLE15",         "pll_table_restore", handle, with_entry(15, 1 << 30)),
    ]
    faults = []
    for label, name, *arguments in calls:
        accesses = bus.accesses
        result = await bus.call(name, *arguments)
        dut._log.info(f"{label}: {code_name(result)}, {bus.accesses - accesses} bus accesses")
        if result != ERR_ARG or bus.accesses != accesses:
            faults.append(f"{label}: {code_name(result)} with {bus.accesses - accesses} bus accesses")
    check(not faults, "; ".join(faults))
