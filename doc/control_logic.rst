==============================
koupresetpll control logic
==============================

pll_ctrl is the control logic of the PLL. It is synthesisable SystemVerilog
in rtl/, one module a file, and contains a sequencer (pll_sequencer), a
frequency counter (pll_counter), a lock detector (pll_lock) and an APB
register block with the code table and the reference watch (pll_regs).
Constants shared by these modules are in pll_ctrl_pkg. The register map is
given in the koupresetpll register map document.

1. Ports
========

The ports of pll_ctrl are listed below. Every output is at a known value after
rst_n, with the loop in standby (pwr_en 0, preset 0, rst_fb 1, cp_en 0,
band 0, code 0, icp 01).

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - Logic clock, the reference halved (78.125 MHz)
   * - rst_n
     - in
     - Asynchronous power-on reset of every domain, active low
   * - cnt_clk
     - in
     - Feedback clock after the second div4 (39.0625 MHz at lock)
   * - pclk
     - in
     - Host clock of the register block, 10 to 200 MHz
   * - presetn
     - in
     - APB reset, active low
   * - psel, penable, pwrite
     - in
     - APB controls
   * - paddr[7:0]
     - in
     - APB byte address
   * - pwdata[31:0]
     - in
     - APB write data
   * - prdata[31:0]
     - out
     - APB read data, zero outside a read access
   * - pready, pslverr
     - out
     - Always ready, and error for an address outside the map
   * - pwr_en
     - out
     - Powers the bias, oscillator, dividers, pump and buffer
   * - preset
     - out
     - DAC drives the C1 plate through R_T
   * - rst_fb
     - out
     - Holds the PFD and the feedback dividers in reset
   * - cp_en
     - out
     - Lets the pump drive vctrl. While it is low pll_top holds the PFD
       clear, so vctrl holds
   * - band[3:0]
     - out
     - MIM bank code. The frequency falls as the code rises
   * - code[5:0]
     - out
     - Preset DAC code
   * - icp[1:0]
     - out
     - Pump trim (00 x0.7, 01 x1, 10 x1.4, 11 x2)

2. Clocks and resets
====================

The logic runs on clk. The reference divider has no enable and is never
reset, so clk and the clk domain keep running in standby, and the sequencer
that raises pwr_en on a relock from standby is clocked. The counter itself
runs on cnt_clk, because sampling that clock with clk would miss edges. The
register block runs on pclk.

Each domain releases its reset on its own clock through two flops. The clk
domain has two resets. The power reset (rst_n alone) holds the mode and code
outputs and a heartbeat that toggles every 8 clk cycles. The core reset
(rst_n or ref_dead) holds the sequencer, the counter windows, the lock detector
and cp_en. The cnt_clk domain follows the core reset.

Settings cross from pclk into clk through two-flop synchronisers. start and
relock are a request that pclk holds until the clk domain acknowledges it, so
a command written during a core reset is taken when the reset ends. A table
write from a calibration uses the same handshake in the other direction, and
COUNT is taken in pclk when a toggle that follows each count has crossed.

3. Sequences
============

A cold start powers up, searches the band with the DAC at mid-code (32) in
short windows, measures the two bands either side of the target again in long
windows and keeps the nearer one. It then measures that band at codes 8 and
56 in long windows, solves for the code that gives TARGET, chooses the pump
trim from the count difference, and stores code, trim and valid in
TABLE[band]. The loop is then preset and closed. A relock raises pwr_en,
presets from TABLE[band] for the band in use and closes the loop with no
counting before the release. It falls back to a band search when lock does
not follow (section 3.1). A relock with no valid entry sets cal_fail and
leaves the outputs as they are. Under override, start and relock both preset
from BAND, DAC and ICP and close the loop, TABLE is not written and a relock
never falls back.

The steps and their lengths in clk cycles (12.8 ns) are given below. The
parameters are in rtl/pll_ctrl_pkg.sv.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Step
     - Cycles
     - Rule
   * - Power-up
     - 16
     - Bias start (0.2 us). Skipped when pwr_en is already high
   * - Band search
     - 3 or 4 x (8 + 256)
     - Bisection for the first band below target among bands 1 to 15, which
       starts at band 8. A band is below when four times its count is less
       than TARGET. The first window waits 24 cycles for the DAC
   * - Re-measure
     - 2 x (8 + 1024)
     - The next faster band, then the band found. The one whose count is
       nearer TARGET is kept, and the faster band on a tie
   * - Calibration
     - 2 x (24 + 1024)
     - Codes 8 and 56
   * - Preset
     - 24
     - The DAC and C1 plate settle. rst_fb rises for the last 4 cycles
   * - Closing
     - 1 edge
     - preset and rst_fb fall and cp_en rises on one clk edge. pll_top
       retimes the release on the reference
   * - Lock
     - 4 x 256
     - Back-to-back short windows

A band less than one short count (39 MHz) below the target can read as above
it in the search, and the band found is then one too slow. The re-measure
detects this when the faster band of the pair counts below TARGET. The pair
then moves one band faster, so the next faster band is measured instead of the
band found, and the count already taken is kept for the slower band of the
pair. The re-measure takes two windows in both cases.

pll_top releases rst_fb, preset and cp_en on the reference edge that follows
the closing edge, so the loop closes a fixed flop delay after ref. The second
TSPC stage and the divide-by-4 of the feedback chain are clocked through
inverters, so their clocks sit low in reset and the first fb rising edge
comes 26 oscillator cycles and the chain latency after the release
(first_edge_cycles of bench divider). The 6 cycles taken off the first
feedback period offset the flop delay and the latency at the typical corner.
The release phase error left at each corner is printed by the loop bench
(release_error_ps) and measured again by the model bench for the relock time.

The code is the line through the counts at codes 8 and 56 solved for TARGET,
rounded half up and clamped to 0 to 63. cal_fail is set, TABLE is left alone
and the loop goes to standby when the two counts differ by fewer than 4, or
when no band brackets the target, which is taken as the solved code lying more
than one count beyond code 0 or code 63. Inside that count the code is
clamped.

A cold start on the tt curves locks 83 us after the start write, as polled
through STATUS in the logic testbench.

3.1 Relock fall-back
--------------------

A stored code that no longer reaches 5.0 GHz, after a change of temperature
or supply larger than the band's control range, leaves the loop railed and
lock is never declared. The relock therefore counts the short windows from
its release. When RELOCK_GROUPS (4) groups of four windows have passed
without lock, 52.6 us after the release, the sequencer runs the band search
and calibration of a cold start. pwr_en stays high, so the power-up step is
skipped. The new code and trim are written to TABLE for the band found,
which may differ from the band of the old entry, and the loop is preset and
closed as after a cold start. STATUS.fell_back is set from the fall-back
until the next start or relock, and cal_done is set again by the
calibration. A calibration that fails ends in standby with cal_fail set, as
a cold start does.

The first group after a release carries the settling transient and can
miss. A later group misses only while the loop phase still moves, and the
cold start of the model bench at ss locks on the third group at its worst
window phase, so the fourth group is margin. A good relock therefore never
reaches the bound, and the release itself is not delayed, so relock_time
measures the same path as before. An auto relock after a loss of lock
follows the same path.

The logic testbench gives the times in the table below, from the relock
write to STATUS.locked on the -40 C tt curves over 16 window phases.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Relock
     - Path
     - Time to lock
   * - From the stored entry
     - Direct, on the first or second group
     - 13.7 or 26.9 us
   * - With the curves 3 % fast
     - Fall-back to band 13
     - 135.1 to 148.3 us

4. Counting
===========

Each window is opened and closed from clk by a step of a two-bit Gray mark,
which cnt_clk takes through a two-flop synchroniser. The cnt_clk edge that
sees a new mark is the first edge of the next window, so windows in a series
follow back to back and every edge is counted once. cnt_clk echoes the mark
back, and clk reads the count after the echo has crossed. The falling edges
are counted the same way through their own synchroniser. Short windows are a
quarter of WINDOW.

A window whose echo has not crossed back within twice its length in clk
cycles has timed out, because a stopped oscillator or divider stops cnt_clk
and the echo with it. The clk side refuses to close a window whose opening
has not been echoed, so two mark steps missed by a stopped cnt_clk still read
as a time-out. A time-out sets lol and clears locked in closed loop, and sets
cal_fail during a cold start.

5. Lock detection
=================

The short windows run back to back from the release and are taken in groups
of four. Lock is declared when a group sums to exactly twice TARGET in half
counts (rising and falling edges together), and a group that misses is
dropped whole. Because the two
edges see the window edges half a cycle apart, their sum resolves half a
count, so the four-window sum lies within half a count of four times the
target. A finer test than the one count of the full-count sum is needed
because a preset left at 5.005 GHz (+0.1 %) reads 512 or 513 counts in four
windows but always 1025 or 1026 half counts. A 0.3 % slip reads 1020 or 1021.

After lock, the error of every window is added back to back. locked is
cleared and lol is set when the total reaches two counts, or when one window
is three or more counts away. The detector then starts again, so lock can be
declared a second time. With auto_relock set, the sequencer relocks from
TABLE instead, and falls back as a relock does.

The detector is also cleared at the start of every open-loop window. Four
band search windows can otherwise sum to exactly twice TARGET and declare
lock in the middle of a cold start, which was seen at window phase 0.02 on
the -40 C tt curves.

6. Reference loss
=================

The pclk domain watches the heartbeat. When it has not moved for 32 pclk
cycles (0.64 us at 50 MHz), ref_dead is set and stays set until the next start or relock.
ref_dead resets the clk and cnt_clk core logic asynchronously, which forces
cp_en low so that vctrl holds, clears locked and drops any open window.
pwr_en, preset, rst_fb, band, code and icp hold their values. A table write
is accepted only while ref_dead is clear, and a calibration that saw the
reference stop is abandoned by the reset, so TABLE is written only from
windows that saw no heartbeat loss.

7. Verification
===============

The logic testbench is the command bench logic (benches/logic.py). It runs
cocotb with Icarus around the oscillator and divider model in
model/oscillator.py. The model gives the oscillator frequency from per-band
curves and the DAC levels in open loop, pulls it to 5.0 GHz with a
first-order settling (0.3 us) when cp_en is high, and holds vctrl when cp_en
is low. cnt_clk is the frequency over 128 from a phase accumulator that
restarts at each divider release, so each case sets its window phase. The
curves in tests/cases are written by benches/logic_cases.py (make cases)
from the vco and dac benches at tt, at -40 and 105 C. Synthetic curves are
built from them where a case names its own frequencies or gain.

The cases are listed below. Each prints its name when it fails, and the bench
prints failures, cases and unknown_outputs.

.. list-table::
   :header-rows: 1
   :widths: 32 40 28

   * - Case
     - Expected
     - Bench case
   * - Normal cold start on the tt curves, at -40 and 105 C
     - Locked, nearest band, codes stored, preset within 1 %
     - cold_start_tt_cold, cold_start_tt_hot
   * - Oscillator drifts to 4.96 GHz with vctrl railed while locked
     - locked cleared and lol set
     - drift_to_4g96_railed
   * - Pump never corrects and the preset leaves 5.005 GHz, four phases
     - Lock never declared in 48 windows
     - pump_dead_preset_5g005
   * - A 0.3 % slip with vctrl railed, two phases
     - Lock never declared in 48 windows
     - slip_0p3pct_railed
   * - Two bands at 5.010 and 4.935 GHz at 100 MHz/V, eight phases
     - The 5.010 GHz band chosen at every phase
     - band_tie_phase_sweep
   * - Band 2 counts above target and the next slower band 3 counts below,
       eight phases
     - The faster band chosen at every phase
     - band_misread_phase_sweep
   * - Calibration at 100 and 250 MHz/V, eight phases each
     - No cal_fail, preset within 0.2 %, trim x0.7 at 250 MHz/V. At
       100 MHz/V the count difference is 6.6, within one count of the x2 to
       x1.4 change, so either trim is taken
     - calibration_100_mhz_per_v, calibration_250_mhz_per_v
   * - No band brackets the target, and counts fewer than 4 apart
     - cal_fail, TABLE untouched, standby
     - cal_fail_no_band_brackets, cal_fail_counts_too_close
   * - cnt_clk stopped while locked, and during calibration
     - lol set and locked cleared, or cal_fail
     - cnt_clk_stopped_while_locked, cnt_clk_stopped_in_cold_start
   * - Relock from standby with clk made from the reference
     - pwr_en rises and the loop locks, ref_dead stays clear
     - relock_from_standby_reference_clock
   * - Reference stopped inside a calibration window and while locked
     - ref_dead set, TABLE untouched, locked and cp_en cleared
     - reference_stopped_in_calibration, reference_stopped_while_locked
   * - Reference stopped and then restored
     - ref_dead kept until a relock, which locks
     - reference_stopped_and_restored
   * - Relock from stored codes, and TABLE across standby
     - No counting states, stored code used, TABLE kept
     - relock_from_stored_codes, table_kept_across_standby
   * - Loss of lock with auto_relock
     - Locks again, lol kept
     - auto_relock_after_lol
   * - Relock after a cold start, 16 window phases, with the curves then
       3 % fast
     - Falls back and locks, fell_back and cal_done set, the new entry
       written and used
     - relock_falls_back_3pct
   * - Relock after a cold start, 16 window phases, curves unchanged
     - Locks with no counting state, fell_back clear, TABLE kept
     - relock_good_entry_no_fall_back
   * - Loss of lock with auto_relock after the curves fall by 3 %
     - Falls back and locks, TABLE rewritten
     - auto_relock_falls_back
   * - Register writes under override
     - Outputs follow BAND, DAC and ICP, TABLE not written, pslverr outside
       the map
     - register_writes_under_override
   * - Reset in standby, search, calibration and closed loop
     - No output or read-data bit unknown
     - reset_in_every_mode

Every case passes (failures = 0 of 25, unknown_outputs = 0) in `signoff sim
signoff/koupresetpll.toml logic --corner tt` at commit f0c3067, in 102 s on
one core. The planted fault band_search_slip, which keeps the farther of the
two re-measured bands, fails 13 of the 25 cases in a patched copy, among them
band_tie_phase_sweep, band_misread_phase_sweep, both cold starts and
auto_relock_falls_back.
