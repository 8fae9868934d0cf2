=====================================
koupresetpll preset and relock model
=====================================

1. Design
=========

A cold start finds the band by counting and calibrates the preset DAC code of
that band between codes 8 and 56. The band, the code and the pump trim are
stored, and every later relock from standby presets the oscillator from them
without counting. The model bench runs the same search and code solution as
pll_ctrl on this corner's measured oscillator points and DAC levels, and then
runs the closed loop from the release in a nonlinear time-stepped model.
model/control_rules.py reads the window lengths, waits, codes, trim
thresholds and lock limits from rtl/pll_ctrl_pkg.sv, so the model and the
logic share one set of numbers.

2. Counting
===========

The sequence, the code solution and the cal_fail rules are those of the
koupresetpll control logic document, section 3, and the lock rule is its
section 5. The pump trim thresholds are given in the koupresetpll register
map document, section 3.

cnt_clk is the oscillator divided by 128. A window of W clk cycles opens at a
phase p of cnt_clk (the fraction of a cnt_clk period to its next rising edge)
and counts ceil(W f_osc / (128 f_clk) - p) rising edges. The phase of each
window follows from the time the sequencer spends in the windows and the
waits between them, so a cold start is run from 16 starting phases and the
worst one is kept. The wait after a window is the five cnt_clk edges of the
echo, rounded up to a clk edge, and four clk cycles to the sequencer. Falling
edges fall half a period after the rising ones, and the lock windows count
both.

3. Counted frequency
====================

The counter sees the oscillator as it runs inside the PLL, with vctrl fed from
the C1 plate through R1 and R3. The oscillator bench drives vctrl from an
ideal source and reads the frequency between 1.6 and 3.6 ns. Three runs at tt,
105 C and 1.8 V on band 6 near 0.75 V separate the difference between the two
decks. Run A is the oscillator bench deck held for 150 ns. Run B is pll_top in
open-loop preset (DAC code 26 on int, PFD and dividers held in reset) for
40 ns. Run C is the oscillator bench deck with vctrl fed through the lpf cell
from int held at 0.75 V, which swaps only the vctrl drive, for 40 ns. The
figures are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Run
     - Time (ns)
     - Frequency (GHz)
     - Mean vctrl (V)
     - Mean int (V)
     - vctrl ripple (mV pp)
   * - A
     - 1 to 3
     - 4.91499
     - 0.7500
     -
     - 0
   * - A
     - 35 to 37
     - 4.91584
     - 0.7500
     -
     - 0
   * - A
     - 147 to 149
     - 4.91623
     - 0.7500
     -
     - 0
   * - B
     - 1 to 3
     - 4.92039
     - 0.7773
     - 0.7503
     - 56
   * - B
     - 37 to 39
     - 4.91817
     - 0.7550
     - 0.7534
     - 45
   * - C
     - 1 to 3
     - 4.92071
     - 0.7783
     - 0.7500
     - 55
   * - C
     - 35 to 37
     - 4.91791
     - 0.7528
     - 0.7500
     - 44

Runs B and C agree within 20 ppm at the same mean vctrl, so the bias block
shared with the pump and DAC and the divider chain on the tank make no
measurable difference. The difference comes from the vctrl drive, in three
parts:

* When the oscillation builds up, the varactor wells push charge onto vctrl.
  The mean of vctrl rises 27 mV above int and drains into C1 through R1 and
  the DAC over tens of ns. In the first 2 ns this accounts for about 880 ppm
  of the 1100 ppm between runs B and A.
* The 10 GHz ripple of 44 to 56 mV pp on vctrl is rectified by the varactor's
  C-V curve. At the same time and the same mean vctrl, run C runs 330 ppm
  above run A. This part stays for as long as the PLL runs.
* The varactor gate bias network settles over more than 100 ns in both decks.
  Run A gains 250 ppm between its first 2 ns and 150 ns.

A held frequency read in the first nanoseconds of a whole-deck run therefore
stands about 1000 ppm above the oscillator bench at the same preset voltage,
though only the ripple part and the settled gate bias are seen by the counter.

The preset stage measures the counted frequency once per corner at its own
temperature and supply. The deck of run C is run for 40 ns at the lock band
and code 32, with the real DAC, pump and bias on int, and the frequency is
read from 25 to 40 ns. It is moved back by the mean vctrl excess over int
times the gain at lock. Its ratio to the oscillator bench point at the same
code (counted_offset_ppm) scales every bench point of the stage, the points
measured at the two ends included. The gate bias drift after 40 ns (about
40 ppm in run A) is not included. The same deck at tt gives -42 ppm at
1.71 V and -40 C and +826 ppm at 1.89 V and 105 C, against +378 ppm at 27 C,
so the corner's own offset taken at the ends is wrong by less than 0.05 %.
A run at each end would double the stage's time.

4. Relock and cold start
========================

relock_us is the sum of the bias start from standby (relock_bias_us, the bias
bench's deck), the DAC wake with preset rising at code 63 and the C1 plate
from 0 V to 1 LSB (relock_dac_us, the dac bench's wake deck), one reference
period for the retiming
flip-flops, and the settling model from the release to within 50 ppm.

The release phase (release_phase_ps) is measured on pll_top in preset with the
reference running. pll_ctrl itself, run in Icarus through ngspice's d_cosim,
drops rst_fb and preset and raises cp_en on a clk edge, the retiming
flip-flops release them on the next reference edge, and the first fb edge is
compared with the reference edge that the PFD pairs it with.
That edge is found from whichever of up and dn rises first. The oscillator
still runs fast from the charge on vctrl in this short run, so the fb edge is
moved to where N cycles at 5.0 GHz would place it.
The run is the loop bench's probe run, which ends a quarter period after the
first compared reference edge and is made once a corner for both benches.

The settling model steps a reference cycle in 16 parts. The PFD is the
three-state machine, the pump delivers its measured up and down currents and
stops at the window ends (0.35 and 1.35 V), the filter is the drawn lpf scaled
to the measured transimpedance with the varactor load, and the oscillator
follows the counted curve of the lock band. A preset error moves the whole band
curve, so the run starts at the stored code's voltage on a curve scaled to
that error. The loop has settled when every later reference cycle is within
50 ppm. A band that cannot reach 5.0 GHz inside the window never settles, and
a run that does not settle in 400 reference cycles reports its length as a
lower bound with relock_settled or coldstart_settled set to 0.

One effect of the release is not in the settling model. When preset falls,
the DAC's output switches put about 74 fC on the C1 plate: int rose by 3.7 mV
(about +126 ppm of frequency) at tt with code 26 in a 45 ns copy of the loop
bench's settling deck, with the pump's currents already running, while cp
stayed within 1 mV until the first pulse. The switches that turn off are those
that carry current to out, so the charge is expected to change with the code;
only code 26 at tt was run.

coldstart_us is the power-up, the search and calibration windows with their
waits, the code solution and preset, one reference period, and the later of
settling and lock, where lock is counted by the rule of section 2 on the
settling model's oscillator phase.

Each relock case is also followed to lock by the sequence rules of
model/calibration.py, at each of the 16 window phases. A relock whose lock
is not declared within RELOCK_GROUPS groups falls back to a cold start at
the preset condition with pwr_en already high, and its own settling and lock
follow. The stage prints, for each case, the path (direct or fall-back) at
its worst window phase with the times to 50 ppm and to lock from the relock
write. relock_us keeps the worst settling from the stored codes, so the
fall-back does not enter it. The tt run of commit 2bb819a (`signoff sim
signoff/koupresetpll.toml model --corner tt`) gives the paths in the table
below.

.. list-table::
   :header-rows: 1

   * - Case
     - Path
     - To 50 ppm
     - To lock
   * - own
     - Direct
     - 1.04 us
     - 26.77 us
   * - cold_hot
     - Fall-back to band 7, code 35
     - 122.23 us
     - 135.02 us
   * - hot_cold
     - Fall-back to band 10, code 38
     - 122.23 us
     - 135.00 us

5. Figures
==========

The preset stage adds the figures below to the model bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - preset_error_pct
     - Largest preset error of all cases, magnitude
   * - preset_error_own_pct
     - Worst over window phases, calibrated and preset at the corner's own
       temperature and supply
   * - preset_error_cold_hot_pct
     - Calibrated at 1.71 V and -40 C, preset at 1.89 V and 105 C
   * - preset_error_hot_cold_pct
     - Calibrated at 1.89 V and 105 C, preset at 1.71 V and -40 C
   * - counted_offset_ppm
     - Counted frequency against the oscillator bench at the same code
   * - vctrl_ripple_mv, vctrl_excess_mv
     - Ripple on vctrl and the mean vctrl excess over int in the counted run
   * - release_phase_ps
     - First fb edge after the release against its paired reference edge
   * - relock_us
     - Relock from standby to 50 ppm from the worst stored code of all cases
   * - relock_own_us
     - The same from the own-condition stored code
   * - relock_cold_hot_us, relock_hot_cold_us
     - The same from the code stored at one end and preset at the other
   * - relock_bias_us, relock_dac_us, relock_settle_us
     - Parts of relock_us (the last includes the retiming period)
   * - relock_wake_us
     - Wake from standby before the retiming period, the sum of the bias
       start and the DAC wake
   * - osc_drift_pct
     - Largest move of the oscillator at a stored band and code from the
       cold to the hot end, magnitude (section 8)
   * - hold_ramp_mv
     - Smallest margin of vctrl inside the control window over the four
       hold ramps (section 8)
   * - hold_ramp_1v71_cold_hot_mv and the three like it
     - The same for one ramp, by supply and direction
   * - ramp_track_ps
     - Steady phase error of the fastest ramp
   * - coldstart_us
     - Cold start to lock and 50 ppm, worst over window phases
   * - preset_points
     - Oscillator bench points measured by the stage

6. Results
==========

The table below gives the figures of `signoff sim signoff/koupresetpll.toml
model` at each corner on the extracted oscillator core, from the run folders
build/m4tt, build/m4ss and build/m4ff. The vco bench now holds vctrl on C1
through the loop filter as the counted run does, so counted_offset_ppm is
the remaining difference of the two runs. coldstart_us includes a lock group
spoiled by the settling tail where it is near 95 us, because lock is tested
on fixed groups of four windows from the release.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - preset_error_own_pct
     - -0.138
     - +0.106
     - -0.221
   * - preset_error_cold_hot_pct
     - -2.61
     - -3.13
     - -2.11
   * - preset_error_hot_cold_pct
     - +2.83
     - +3.31
     - +2.04
   * - counted_offset_ppm
     - -306
     - -232
     - -420
   * - vctrl_ripple_mv
     - 32
     - 18
     - 48
   * - release_phase_ps
     - -133
     - 162
     - -534
   * - relock_bias_us
     - 0.096
     - 0.106
     - 0.082
   * - relock_dac_us
     - 0.276
     - 0.351
     - 0.214
   * - relock_own_us
     - 1.04
     - 1.36
     - 0.98
   * - relock_us
     - 2.94 (not settled)
     - 3.02 (not settled)
     - 2.86 (not settled)
   * - coldstart_us
     - 82.2
     - 95.3
     - 82.2

7. Preset across temperature and supply
=======================================

A code calibrated at one end of temperature and supply and used at the other
misses 5.0 GHz by 2.0 to 3.3 % on the extracted core (4 to 7 % on the
schematic core before it was drawn), twice the specification's 1 % or more,
so preset_error and relock_time are not met. A band covers about 3 % over the
control window, so the stored band cannot reach 5.0 GHz at the other end and
the relock never settles. The search and interpolation are not the cause,
because the own-condition error stays within one count of the calibration.

On the schematic core before it was drawn, at a fixed band and vctrl the
oscillator ran about 5.4 % slower at 1.89 V and 105 C than at 1.71 V and
-40 C. Held runs of the oscillator bench at tt,
band 6 and 0.75 V, with the tail mirror fed from a fixed current instead of
the bias block, give the frequencies in the table below.

.. list-table::
   :header-rows: 1

   * - Mirror current
     - 1.71 V, -40 C
     - 1.89 V, 105 C
   * - 86 uA (the bias block at -40 C)
     - 5.165 GHz
     - 4.975 GHz
   * - 128 uA (the bias block at 105 C)
     - 5.048 GHz
     - 4.888 GHz

The tail current that the bias block raises by half over temperature
accounts for about 2 % of the 5.4 %, through the swing-dependent capacitance
of the cross-coupled pairs. The remaining 3.2 to 3.7 % comes from temperature
and supply at a fixed tail current. The DAC level of a code rises about 0.1 V
from the cold end to the hot end, which recovers only 0.3 %, and a DAC shift
that recovered 5 % would need more than the whole control window. The preset
needs an oscillator whose frequency at a fixed code moves by less than about
0.85 % between the two ends.

8. Drift at the stored code and the hold ramp
=============================================

osc_drift_pct is taken at every band and code that the calibration stores at
the corner's own condition over the 16 window phases. Each is run at
1.71 V and -40 C and at 1.89 V and 105 C with the DAC level of the code at
that end, and the largest move is given as a share of 5.0 GHz.

Band search keeps the band of a pair whose long count at code 32 lies nearer
TARGET, so 5.0 GHz may sit anywhere from half the step to the slower band
below the band's own frequency at code 32 to half the step to the faster band
above it, and one count further where a count rounds the wrong way. The two
worst lock points are where the band's curve gives those two frequencies.
From each, the loop follows the oscillator to the other temperature end at
the same supply, and vctrl moves to where the curve of the moment gives the
same frequency. The curve between the two measured ends is taken as linear in
temperature. hold_ramp_mv is the smallest distance of vctrl from the nearer
edge of the 0.35 to 1.35 V window over the four ramps listed below. A
negative figure is a loss of lock, read from curves extended straight past
the window.

.. list-table::
   :header-rows: 1

   * - Ramp
     - Supply
     - From
     - To
   * - 1v71_cold_hot
     - 1.71 V
     - -40 C
     - 105 C
   * - 1v71_hot_cold
     - 1.71 V
     - 105 C
     - -40 C
   * - 1v89_cold_hot
     - 1.89 V
     - -40 C
     - 105 C
   * - 1v89_hot_cold
     - 1.89 V
     - 105 C
     - -40 C

Only the bands that the search keeps at a ramp's start are run, each at 9
control voltages across the window at both ends of the ramp. The ends at
1.71 V and 105 C and at 1.89 V and -40 C get their own DAC level of code 32
and their own search. The four ends run in folders of their own beside the
preset cases, and the two ends shared with those cases take their bench
points.

The ramp is slow against the loop, so it is followed quasi-statically. The
pump must charge the filter's capacitance at C dv/dt, which takes a steady
phase error of C (dv/dt) T_ref / Icp. For a full -40 to 105 C ramp in 1 ms
this is 0.62 ps at tt, 1.91 ps at ss and 0.24 ps at ff. Lock is cleared only
once the fb phase slips by 8 quarter counts, 256 oscillator cycles or
51.2 ns, so the tracking error is at most 4e-5 of it. The bench fails where
it would reach a hundredth.

The table below gives the figures of `signoff sim signoff/koupresetpll.toml
model` on the extracted oscillator core at commits 42a02dc (tt), 053ceb1 (ss)
and ee0c898 (ff), which differ only in comments and documents.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - osc_drift_pct
     - 2.81 (band 8, code 19)
     - 3.20 (band 8, code 42)
     - 2.06 (band 8, code 19)
   * - hold_ramp_1v71_cold_hot_mv
     - -888
     - -1827
     - -181
   * - hold_ramp_1v71_hot_cold_mv
     - -848
     - -1245
     - -472
   * - hold_ramp_1v89_cold_hot_mv
     - -1078
     - -2009
     - -220
   * - hold_ramp_1v89_hot_cold_mv
     - -814
     - -1119
     - -444
   * - relock_cold_hot_us, relock_hot_cold_us
     - 2.94 (not settled)
     - 3.02 (not settled)
     - 2.86 (not settled)
   * - relock_wake_us
     - 0.372
     - 0.457
     - 0.296

The oscillator falls by 2.1 to 3.2 % from the cold to the hot end at every
corner, so vctrl would have to cross 0.5 to 2.0 V to hold lock over a ramp,
and lock is lost in every ramp. The figures follow osc_drift and will move
with a tail current that is flat over temperature and supply.
