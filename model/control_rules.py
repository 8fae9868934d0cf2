# =============================================================================
# control_rules.py  Counting and calibration rules of pll_ctrl
# =============================================================================
import pathlib
import re

PACKAGE = pathlib.Path(__file__).resolve().parent.parent / "rtl" / "pll_ctrl_pkg.sv"

PACKAGE_NAMES = (
    "POWER_UP_CYCLES", "BAND_CYCLES", "SETTLE_CYCLES", "PRESET_CYCLES", "CLOSING_CYCLES",
    "TARGET_RESET", "WINDOW_RESET", "BANDS", "MID_CODE", "CAL_LOW_CODE", "CAL_HIGH_CODE",
    "CAL_MIN_SPAN", "TRIM_X2_MAX", "TRIM_X1P4_MAX", "TRIM_X1_MAX",
    "LOL_TOTAL_QUARTER", "LOL_WINDOW_QUARTER", "RELOCK_GROUPS",
)


# =============================================================================
# Package reader
# =============================================================================
def read_package(path=PACKAGE, names=PACKAGE_NAMES):
    """The integer localparams of the package that the model needs, by name."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: {error}") from None

    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not re.match(r"\s*localparam\s+int\b", line):
            continue
        match = re.match(r"\s*localparam\s+int\s+(\w+)\s*=\s*(-?\d+)\s*;", line)
        if not match:
            raise ValueError(f"{path}:{number}: garbled localparam: {line.strip()}")
        name, value = match.groups()
        if name in values:
            raise ValueError(f"{path}:{number}: {name} given twice")
        values[name] = int(value)

    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"{path}: no localparam int {', '.join(missing)}")
    return {name: values[name] for name in names}


_PACKAGE = read_package()

# -----------------------------------------------------------------------------
# Clocks
# -----------------------------------------------------------------------------
F_REF          = 156.25e6
N              = 32
F_TARGET       = F_REF * N
F_CLK          = F_REF / 2              # clk, the reference halved
COUNT_DIVIDE   = N * 4                  # cnt_clk is fb after a second div4

# -----------------------------------------------------------------------------
# Sequence, in clk cycles
# -----------------------------------------------------------------------------
POWER_UP_CYCLES = _PACKAGE["POWER_UP_CYCLES"]
BAND_CYCLES     = _PACKAGE["BAND_CYCLES"]
SETTLE_CYCLES   = _PACKAGE["SETTLE_CYCLES"]
PRESET_CYCLES   = _PACKAGE["PRESET_CYCLES"]
CLOSING_CYCLES  = _PACKAGE["CLOSING_CYCLES"]
SOLVE_CYCLES    = 10                    # line, bounds, check, six bits, store
SOLVE_CLAMPED_CYCLES = 4               # line, bounds, check, store

# A window result reaches the sequencer after the closing mark has taken
# three cnt_clk edges to be seen and two more to be echoed, then two clk
# flops, the count register and the sequencer's own edge.
ECHO_EDGES      = 5
DONE_CYCLES     = 3

# -----------------------------------------------------------------------------
# Windows and counts
# -----------------------------------------------------------------------------
TARGET         = _PACKAGE["TARGET_RESET"]   # counts in a long window on target
WINDOW         = _PACKAGE["WINDOW_RESET"]   # long window, clk cycles
SHORT_WINDOW   = WINDOW // 4
LOCK_WINDOWS   = 4                          # short windows summed for lock

# -----------------------------------------------------------------------------
# Codes
# -----------------------------------------------------------------------------
BANDS          = _PACKAGE["BANDS"]
CODES          = 64
MID_CODE       = _PACKAGE["MID_CODE"]
SEARCH_BANDS   = (1, BANDS - 1)             # bisection range of the first band below target
CAL_CODES      = (_PACKAGE["CAL_LOW_CODE"], _PACKAGE["CAL_HIGH_CODE"])
CAL_MIN_SPAN   = _PACKAGE["CAL_MIN_SPAN"]

# -----------------------------------------------------------------------------
# Pump trim, rows from the lowest gain up
# -----------------------------------------------------------------------------
# Each row holds the largest count difference between the calibration codes
# that keeps the trim, its factor and its icp bits.
TRIM_ROWS = (
    (_PACKAGE["TRIM_X2_MAX"],   2.0, (1, 1)),
    (_PACKAGE["TRIM_X1P4_MAX"], 1.4, (1, 0)),
    (_PACKAGE["TRIM_X1_MAX"],   1.0, (0, 1)),
    (None,                      0.7, (0, 0)),
)

# -----------------------------------------------------------------------------
# Lock detector, in quarter counts of a short window
# -----------------------------------------------------------------------------
LOL_TOTAL_QUARTER  = _PACKAGE["LOL_TOTAL_QUARTER"]
LOL_WINDOW_QUARTER = _PACKAGE["LOL_WINDOW_QUARTER"]

# -----------------------------------------------------------------------------
# Relock
# -----------------------------------------------------------------------------
RELOCK_GROUPS      = _PACKAGE["RELOCK_GROUPS"]   # lock groups before the fall-back
