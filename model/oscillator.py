# =============================================================================
# oscillator.py  Oscillator and count divider seen by the control logic
# =============================================================================
import json
import math
import pathlib

import numpy as np

from model.control_rules import BANDS, CODES, COUNT_DIVIDE, F_CLK, F_TARGET

RATIO = COUNT_DIVIDE            # oscillator cycles per cnt_clk cycle
TARGET_HZ = F_TARGET
CLK_PERIOD = 1 / F_CLK
WINDOW_V = (0.35, 1.35)
LOOP_TAU = 0.3e-6               # closed-loop frequency settling
PRESET_TAU = 0.05e-6            # DAC into R_T and C1, 1 LSB in about 0.25 us
LATENCY_CYCLES = 35.5           # oscillator cycles from divider release to the first fb edge


# =============================================================================
# Curves
# =============================================================================
class BandCurves:
    """Frequency of each band against vctrl, and the DAC level of each code."""

    def __init__(self, vctrl, bands_hz, dac_levels):
        self.vctrl = _rising("vctrl", vctrl, 2)
        try:
            bands = np.asarray(bands_hz, dtype=float)
        except (TypeError, ValueError):
            raise ValueError("bands_hz: not a table of numbers") from None
        if bands.shape != (BANDS, self.vctrl.size):
            raise ValueError(f"bands_hz: shape {bands.shape}, ({BANDS}, {self.vctrl.size}) needed")
        if not np.all(np.isfinite(bands)) or np.any(bands <= 0):
            raise ValueError("bands_hz: frequencies must be finite and positive")
        for band, row in enumerate(bands):
            if np.any(np.diff(row) <= 0):
                raise ValueError(f"bands_hz: band {band} does not rise with vctrl")
        self.bands = bands
        self.dac = _rising("dac_levels", dac_levels, CODES)
        if self.dac.size != CODES:
            raise ValueError(f"dac_levels: {self.dac.size} levels, {CODES} needed")

    @classmethod
    def load(cls, path):
        path = pathlib.Path(path)
        try:
            data = json.loads(path.read_text())
            return cls(data["vctrl_v"], data["bands_hz"], data["dac_levels_v"])
        except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
            raise ValueError(f"{path}: {error}") from None

    def frequency(self, band, vctrl):
        """Linear between the held points, clamped to the outer two."""
        row = self.bands[_band(band)]
        vctrl = min(max(float(vctrl), self.vctrl[0]), self.vctrl[-1])
        return float(np.interp(vctrl, self.vctrl, row))

    def vctrl_for(self, band, f_hz):
        """vctrl that gives f_hz, held at the ends of the curve."""
        row = self.bands[_band(band)]
        return float(np.interp(f_hz, row, self.vctrl))

    def level(self, code):
        if not 0 <= int(code) < CODES:
            raise ValueError(f"code {code} outside 0 to {CODES - 1}")
        return float(self.dac[int(code)])


def _rising(name, values, least):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a sequence of numbers") from None
    if values.ndim != 1 or values.size < least:
        raise ValueError(f"{name}: needs {least} values or more, got shape {values.shape}")
    if not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
        raise ValueError(f"{name}: values must be finite and strictly rising")
    return values


def _band(band):
    if not 0 <= int(band) < BANDS:
        raise ValueError(f"band {band} outside 0 to {BANDS - 1}")
    return int(band)


# =============================================================================
# Oscillator, loop and divider chain
# =============================================================================
class Oscillator:
    """vctrl follows the DAC in preset, pulls f to target with the pump, and
    holds otherwise. cnt_clk is f / RATIO from a phase accumulator that
    restarts at every divider release."""

    def __init__(self, curves, target_hz=TARGET_HZ, loop_tau=LOOP_TAU, preset_tau=PRESET_TAU,
                 latency=LATENCY_CYCLES, phase=0.0):
        self.curves = curves
        self.target_hz = float(target_hz)
        self.loop_tau = float(loop_tau)
        self.preset_tau = float(preset_tau)
        self.latency = float(latency)
        self.phase = float(phase) % 1.0         # cnt_clk cycles added at each release
        self.vctrl = WINDOW_V[0]
        self.offset_hz = 0.0                    # drift added to every band
        self.pump_works = True
        self.divider_works = True
        self.cycles = 0.0                       # cnt_clk cycles since release
        self.pwr_en = self.preset = self.cp_en = False
        self.rst_fb = True
        self.band = 0
        self.code = 0

    # ---------------------------------------------------------------------------
    # Inputs from the logic
    # ---------------------------------------------------------------------------
    def set_inputs(self, pwr_en, preset, rst_fb, cp_en, band, code):
        was_running = self.running()
        self.pwr_en, self.preset, self.rst_fb, self.cp_en = map(bool, (pwr_en, preset, rst_fb, cp_en))
        self.band, self.code = _band(band), int(code)
        if self.running() and not was_running:
            self.cycles = self.phase - self.latency / RATIO

    def running(self):
        return self.pwr_en and not self.rst_fb and self.divider_works

    # ---------------------------------------------------------------------------
    # Frequency and time
    # ---------------------------------------------------------------------------
    def frequency(self):
        if not self.pwr_en:
            return 0.0
        return self.curves.frequency(self.band, self.vctrl) + self.offset_hz

    def settle_point(self):
        """vctrl that the loop or the DAC drives towards, or None when held."""
        if not self.pwr_en:
            return None
        if self.preset:
            return self.curves.level(self.code)
        if self.cp_en and self.pump_works:
            wanted = self.curves.vctrl_for(self.band, self.target_hz - self.offset_hz)
            return min(max(wanted, WINDOW_V[0]), WINDOW_V[1])
        return None

    def advance(self, dt):
        """Move vctrl and the divider phase on by dt seconds."""
        if dt < 0:
            raise ValueError(f"dt {dt} is negative")
        if self.running():
            self.cycles += self.frequency() * dt / RATIO
        goal = self.settle_point()
        if goal is not None:
            tau = self.preset_tau if self.preset else self.loop_tau
            self.vctrl = goal + (self.vctrl - goal) * math.exp(-dt / tau)

    def level(self):
        """cnt_clk level: high in the first half of each cycle."""
        if not self.running() or self.cycles < 0:
            return 0
        return 1 if (self.cycles % 1.0) < 0.5 else 0

    def time_to_toggle(self):
        """Seconds to the next cnt_clk half-cycle boundary, or None when stopped."""
        f = self.frequency()
        if not self.running() or f <= 0:
            return None
        boundary = (math.floor(2 * self.cycles) + 1) / 2
        return (boundary - self.cycles) * RATIO / f


def window_count(f_hz, clk_cycles, first_edge=0.5):
    """cnt_clk rising edges in a window of clk_cycles at a fixed frequency,
    the first edge first_edge cnt_clk cycles after the window opens."""
    if not 0 <= first_edge < 1:
        raise ValueError(f"first_edge {first_edge} outside 0 to 1")
    edges = f_hz / RATIO * clk_cycles * CLK_PERIOD
    return max(0, math.ceil(edges - first_edge))
