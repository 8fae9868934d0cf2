==================================
koupresetpll control logic (plan)
==================================

pll_ctrl is not built yet. This page holds the rules that its SystemVerilog,
its self-checking testbench and the loop model must keep, so that the
logic is written to them from the start. signoff/pending lists it.

1. Clocks
=========

The logic runs on clk, the reference halved by a TSPC divider (78.125 MHz).
The reference divider has no enable and is never reset, so clk and the
clk-domain logic keep running in standby. The sequencer that raises pwr_en on
a relock from standby runs on clk, and the heartbeat that the pclk domain
watches would otherwise stop and set ref_dead with a good reference.

The counter runs on cnt_clk, the feedback clock after a second div4
(39.0625 MHz at lock, up to 47 MHz in open loop). Its window opens and closes
from clk through a two-flop synchroniser, and the count is read in clk only
after a done flag has crossed back.

2. Closing the loop
===================

rst_fb, preset and cp_en change together. The release of rst_fb is retimed
by a flop clocked by the reference itself, so that it falls a fixed flop delay
after a reference edge instead of after the clk tree and the sequencer. The
second TSPC stage and the divide-by-4 of the feedback chain are clocked
through inverters, so their clocks sit low in reset and the first fb rising
edge comes 26 oscillator cycles and the chain's latency after the release
(first_edge_cycles of bench divider). The 6 cycles taken off the first
feedback period offset the retiming flop's delay and the chain latency at the
typical corner. The loop bench prints the release phase error that remains at
each corner (release_error_ps). The model's relock time starts
from the release phase error that the loop bench measures on transistors at
each corner.

3. Counting rules
=================

The table below gives the window lengths. One count is 39 MHz in a 256-cycle
window and 9.8 MHz in a 1024-cycle window.

.. list-table::
   :header-rows: 1

   * - Step
     - Window
     - Rule
   * - Band search
     - 256 cycles, DAC at mid-code
     - The two bands nearest the target are measured again in 1024-cycle
       windows and the nearer one is chosen
   * - Calibration
     - 1024 cycles at codes 8 and 56
     - The code that gives TARGET is interpolated and clamped to 0 to 63.
       cal_fail is set when no band brackets the target or the two counts
       differ by fewer than 4
   * - Lock
     - four 256-cycle windows
     - The sum lies within one count of four times the target
   * - Holding lock
     - back-to-back 256-cycle windows
     - The count error of every window after lock is accumulated. locked is
       cleared and lol set when the total reaches two counts, or when one
       window is three or more counts away

A window whose done flag has not crossed back within twice its length in clk
cycles has timed out, because a stopped oscillator or divider stops cnt_clk
and the flag with it. A time-out sets lol and clears locked in closed loop, and
sets cal_fail during a cold start.

4. Reference loss
=================

A heartbeat from the clk domain is watched in the pclk domain. When it stops,
ref_dead is set and stays set until the next start or relock. It resets the
clk domain asynchronously, forces cp_en low so that vctrl holds, clears locked
and discards any open window. TABLE is written only from windows that saw no
heartbeat loss.

5. Cases the testbench must hold
================================

The logic testbench closes its loops around the model and must include the
cases below. Each one is on signoff/pending until the bench exists.

.. list-table::
   :header-rows: 1

   * - Case
     - Expected
   * - Oscillator drifts to 4.96 GHz with vctrl at its limit while locked
     - locked cleared and lol set
   * - Pump never corrects and the preset leaves 5.005 GHz
     - lock is never declared
   * - Two bands 5.010 and 4.935 GHz at 100 MHz/V, window phase swept
     - the 5.010 GHz band is chosen at every phase
   * - cnt_clk stopped while locked, and during a cold start
     - lol set and locked cleared, or cal_fail set
   * - Relock from standby with clk made from the reference
     - pwr_en rises and the loop locks
   * - Reference stopped inside a calibration window and while locked
     - ref_dead set, table untouched, locked cleared
   * - Calibration at 100 and 250 MHz/V over several window phases
     - no false cal_fail, pump trim chosen from the measured gain
   * - A 0.3 % slip with vctrl railed
     - lock is never declared
