=============================
koupresetpll register map
=============================

1. Interface
============

The registers of pll_ctrl sit on an APB port clocked by the host clock pclk,
so they answer while the reference is dead. Every register is 32 bits wide and
word aligned. pready is always high, so every transfer completes with no wait
state. An access to an address outside the map returns zero and asserts
pslverr, and a write there is ignored. Reserved bits read as zero.

The pclk domain is reset by rst_n or presetn. The code table, the settings and
the sticky flags are therefore kept across standby, which powers down only the
analog blocks.

2. Register map
===============

The table below gives every field. Access RW is read and write, W is a write
that acts once and reads as zero, RO is read only and W1C is cleared by
writing 1.

.. list-table::
   :header-rows: 1
   :widths: 8 10 12 8 8 8 46

   * - Address
     - Register
     - Field
     - Bits
     - Access
     - Reset
     - Description
   * - 0x00
     - CTRL
     - enable
     - 0
     - RW
     - 0
     - Clearing it puts the loop in standby at once, from any state
   * -
     -
     - start
     - 1
     - W
     - 0
     - Cold start: power-up, band search, calibration, preset and closing
   * -
     -
     - relock
     - 2
     - W
     - 0
     - Relock from the TABLE entry of the band in use, with no counting
       unless it falls back
   * -
     -
     - auto_relock
     - 3
     - RW
     - 0
     - Relock by itself after a loss of lock
   * -
     -
     - override
     - 4
     - RW
     - 0
     - band, code and icp follow BAND, DAC and ICP
   * - 0x04
     - STATUS
     - locked
     - 0
     - RO
     - 0
     - Lock declared and held
   * -
     -
     - lol
     - 1
     - W1C
     - 0
     - Lock was lost. Also cleared by start and relock
   * -
     -
     - cal_done
     - 2
     - RO
     - 0
     - The last cold start or fall-back stored its codes
   * -
     -
     - cal_fail
     - 3
     - RO
     - 0
     - The last cold start or relock failed
   * -
     -
     - ref_dead
     - 4
     - RO
     - 0
     - The reference stopped. Cleared by start and relock
   * -
     -
     - fell_back
     - 5
     - RO
     - 0
     - The last relock did not lock from its TABLE entry and ran a band
       search and calibration, which rewrote TABLE for the band found.
       Cleared by start and relock
   * -
     -
     - state
     - 11:8
     - RO
     - 0
     - Sequencer state (section 4)
   * - 0x08
     - BAND
     - band
     - 3:0
     - RW
     - 0
     - Reads the band driven. A write drives it under override
   * - 0x0C
     - DAC
     - code
     - 5:0
     - RW
     - 0
     - Reads the preset DAC code driven. A write drives it under override
   * - 0x10
     - ICP
     - icp
     - 1:0
     - RW
     - 1
     - Reads the pump trim driven. A write drives it under override
   * - 0x14
     - COUNT
     - count
     - 15:0
     - RO
     - 0
     - cnt_clk rising edges in the last window
   * - 0x18
     - TARGET
     - target
     - 15:0
     - RW
     - 512
     - Counts expected in WINDOW cycles at 5.0 GHz
   * - 0x1C
     - WINDOW
     - window
     - 15:2
     - RW
     - 1024
     - Long window in clk cycles. The short window is a quarter of it
   * - 0x40 + 4n
     - TABLE0 to TABLE15
     - code
     - 5:0
     - RW
     - 0
     - Preset DAC code of band n
   * -
     -
     - icp
     - 9:8
     - RW
     - 0
     - Pump trim of band n
   * -
     -
     - valid
     - 31
     - RW
     - 0
     - The entry may be used by a relock

TARGET and WINDOW must be written while no sequence runs, because the clk
domain takes them through a plain two-flop synchroniser. WINDOW must be 64 or
more. At the reset values one count is 9.8 MHz of oscillator frequency in a
long window and 39 MHz in a short one.

A relock that has not declared lock after 16 short windows (52.6 us at the
reset values) falls back to the band search and calibration of a cold start.
The band in use and its TABLE entry can then change. fell_back is set when
the fall-back starts and cal_done when its calibration stores the codes. A
relock under override never falls back.

start and relock are taken only when enable is set in the same write. A second
command written within a few clk cycles of the first, before the clk domain has
acknowledged it, is ignored.

3. Pump trim
============

A cold start sets icp from the count difference between DAC codes 8 and 56 in
long windows, which measures the oscillator gain. The trim chosen brings
Icp x Kvco nearest its value at 150 MHz/V by ratio, so the trim changes at the
geometric means of adjacent trim gains (89.6, 126.8 and 179.3 MHz/V). The
preset DAC steps 0.650 V between the two codes at tt and -40 C (0.659 V at
105 C, with its reference on vdd, make cases on the extracted core), so one
count is 15.0 MHz/V and the changes fall at 5.97, 8.44 and 11.94 counts. The count bounds are the
parameters TRIM_X2_MAX, TRIM_X1P4_MAX and TRIM_X1_MAX in rtl/pll_ctrl_pkg.sv.

The trims and the gains that read as each count difference are listed below.
A gain within one count (15.0 MHz/V) of a change can read on either side of
it, depending on the window phases.

.. list-table::
   :header-rows: 1

   * - Count difference
     - Kvco
     - icp
     - Pump current
   * - 4 to 6
     - up to 90 MHz/V
     - 11
     - x2
   * - 7 to 8
     - 105 to 120 MHz/V
     - 10
     - x1.4
   * - 9 to 12
     - 135 to 180 MHz/V
     - 01
     - x1
   * - 13 or more
     - 195 MHz/V or more
     - 00
     - x0.7

4. Sequencer states
===================

STATUS.state reads the sequencer state listed below. It crosses into pclk
through a plain synchroniser, so a read during a change can return the state
before it.

.. list-table::
   :header-rows: 1

   * - Value
     - State
     - Mode
   * - 0
     - Idle (standby when pwr_en is low)
     - Standby, or outputs held after a reference loss
   * - 1
     - Power-up
     - Open loop
   * - 2
     - Band search
     - Open loop
   * - 3
     - Re-measure of the two nearest bands
     - Open loop
   * - 4
     - Calibration at code 8
     - Open loop
   * - 5
     - Calibration at code 56
     - Open loop
   * - 6
     - Code solve
     - Open loop
   * - 7
     - Preset
     - Open loop
   * - 8
     - Closing
     - Closing
   * - 9
     - Locking
     - Closed loop
   * - 10
     - Locked
     - Closed loop
