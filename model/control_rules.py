# =============================================================================
# control_rules.py  Counting and calibration rules of pll_ctrl
# =============================================================================

# -----------------------------------------------------------------------------
# Clocks
# -----------------------------------------------------------------------------
F_REF          = 156.25e6
N              = 32
F_TARGET       = F_REF * N
F_CLK          = F_REF / 2              # clk, the reference halved
COUNT_DIVIDE   = N * 4                  # cnt_clk is fb after a second div4

# -----------------------------------------------------------------------------
# Codes
# -----------------------------------------------------------------------------
BANDS          = 16
CODES          = 64
MID_CODE       = 32                     # DAC code during the band search
CAL_CODES      = (8, 56)

# -----------------------------------------------------------------------------
# Windows, in clk cycles
# -----------------------------------------------------------------------------
SEARCH_WINDOW  = 256
FINE_WINDOW    = 1024                   # band re-measure and calibration
LOCK_WINDOW    = 256
LOCK_WINDOWS   = 4
SYNC_CYCLES    = 2                      # two-flop synchroniser each way
SETTLE_CYCLES  = 24                     # wait after a band, code or mode change

# -----------------------------------------------------------------------------
# Decisions, in counts
# -----------------------------------------------------------------------------
# Lock needs the sum of LOCK_WINDOWS windows closer than LOCK_TOLERANCE to
# its target, so exactly on it. A 0.3 % slip sums to 513 at some window
# phases, and a bound that let 513 through would declare it locked.
LOCK_TOLERANCE = 1
LOL_COUNTS     = 3                      # one window this far off clears locked
LOL_ACCUMULATED = 2                     # accumulated error that clears locked
MIN_SPREAD     = 4                      # codes 8 and 56 at least this far apart
BRACKET_MARGIN = 4                      # one search count, in fine counts

# Pump trim from the count difference between codes 8 and 56 in one fine
# window. The thresholds sit at the geometric means of adjacent trim factors
# for 150 MHz/V nominal gain and a 48-code step of 0.762 V (one code is a
# 63rd of the 0.35 to 1.35 V window), so that Icp times Kvco stays nearest
# its nominal product. Rows run from the highest gain down.
TRIM_THRESHOLDS = (
    (14, 0.7, (0, 0)),
    (10, 1.0, (0, 1)),
    (7,  1.4, (1, 0)),
    (0,  2.0, (1, 1)),
)
