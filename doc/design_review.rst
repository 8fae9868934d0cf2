=================================
koupresetpll design review table
=================================

The plan was reviewed before design work by reading it against the
specification and working concrete cases by hand. A second reading of the plan
and the specification followed, also by hand and without simulation. Each
finding below gives its failing case, its severity, the fix carried by the
design and the test or run that covers it. The last column says whether that
test exists in this tree and runs in CI.

1. First review
===============

The twelve findings of the first review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 16 30 7 23 14 6

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - 1
     - Filter leaves 33 deg of phase margin
     - Icp 160 uA, R1 25 k, C1 8.5 pF, C2 0.7 pF, R3 10 k, C3 1.3 pF at
       150 MHz/V give 32 deg and 5 dB of peaking, 26 deg at 250 MHz/V
     - serious
     - Icp 200 uA, R1 14 k, C1 20 pF, C2 0.3 pF, R3 3 k, C3 0.8 pF with the
       varactor load
     - rows loop_bandwidth and phase_margin (bench model) at every corner,
       fault lpf_r1_slip
     - yes
   * - 2
     - Loop gain follows the bias current
     - A beta-multiplier pump current makes Icp·R1 spread 2.8:1, and the
       bandwidth leaves 2 to 6 MHz (6.5 MHz and 49 deg at 250 MHz/V, R high)
     - serious
     - Pump current from vdd across res_high_po matched to R1, and a 2-bit
       pump trim chosen from the gain that calibration measures
     - row loop_bandwidth at every corner and temperature end, logic case for
       the trim at low and high gain
     - rows at tt, ss and ff, not at the temperature ends; logic case not yet
   * - 3
     - Loop closes at a random phase
     - Free-running dividers close the loop anywhere in 6.4 ns, and 22 % of
       phases miss 2 us
     - serious
     - Resets on pfd, tspc_div2 and div4, released with cp_en and preset on
       one edge
     - row relock_time, and the transistor run of bench loop that starts from
       the release
     - transistor run yes, relock_time not yet
   * - 4
     - Relock from standby has no power-up time
     - Relock takes 3.1 us against 2 us
     - serious
     - Bias start from standby within 0.2 us, relock counted from standby
     - own row bias_start (bench bias) at every corner and temperature end,
       row relock_time
     - bias_start yes, relock_time not yet
   * - 5
     - Calibration codes closer than the counter resolves
     - Codes 16 and 48 at 100 MHz/V read 257 and 258, giving code -16 and a
       false cal_fail in 4 to 9 % of cold starts
     - serious
     - Codes 8 and 56 in 1024-cycle windows, clamped, fail only when no band
       brackets the target or the counts differ by fewer than 4
     - logic cases at 100 and 250 MHz/V over window phases, row
       cold_start_time
     - not yet
   * - 6
     - DAC span follows the bias current
     - At ss and 105 C the span reaches 1.69 V and saturates
     - serious
     - DAC unit current from vdd across res_high_po matched to R_T
     - own rows dac_vmin and dac_vmax (bench dac) at every corner and
       temperature end
     - yes
   * - 7
     - A reference outage corrupts the table and the lock flag
     - A window wraps and stores a code 35 LSB wrong as valid, and locked
       returns with the heartbeat
     - serious
     - Sticky ref_dead resets the clk domain, holds vctrl, clears locked and
       discards the window
     - logic cases with the reference stopped, the driver's dead-reference
       test
     - not yet
   * - 8
     - The transistor run does not start in lock
     - A balanced tank and a free first fb edge make the 200 ps offset
       meaningless, and 200 ps grows to 670 ps in ten cycles
     - serious
     - Start on the code nearest lock from the run's own oscillator
       measurement, with a tank initial condition and release on a reference
       edge, 200 ps early
     - transistor run of bench loop at every corner
     - yes
   * - 9
     - Lock detector accepts a slipping loop
     - A 0.3 % slip reads 255 or 256 and is declared locked
     - minor
     - Four consecutive windows summed within one count
     - logic case with a 0.3 % slip
     - not yet
   * - 10
     - Buffer tail without headroom
     - DC-coupled to a 0.6 to 0.75 V tank, the pair leaves the tail under
       0.1 V
     - minor
     - Inputs AC-coupled through MIM and biased near 1.0 V
     - own row buf_tail_margin (bench buf) at every corner
     - yes
   * - 11
     - CI at 30 minutes with no margin
     - 134 CPU-min of benches and 9 min of faults on 8 cores
     - minor
     - Static phase from a short open-loop PFD and pump bench
     - CI wall time in the README
     - yes
   * - 12
     - Switch spill left out of the static-phase budget
     - 60 fC spills per switch, and a 16 % imbalance fails 60 ps
     - minor
     - Spill imbalance budgeted at 3 fC, net charge a cycle reported
     - row static_phase_error with mismatch at every corner
     - yes

2. Second review
================

The six cases of the second reading are listed below with what became of them.

.. list-table::
   :header-rows: 1
   :widths: 4 16 30 7 23 14 6

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - S1
     - Lock detector too coarse in a 256-cycle window
     - One count is 39 MHz, so a loop drifted to 4.96 GHz reads 126 or 127
       against 128 and stays locked, and an uncorrected 5.005 GHz preset is
       declared locked
     - serious
     - Window errors after lock accumulated back to back, lol at two counts
     - logic cases for the drift and the uncorrected preset
     - not yet
   * - S2
     - Release not aligned with the reference
     - A release 1.5 ns after the reference edge with dividers reset low puts
       fb 4.4 ns early and adds 0.63 us to relock
     - serious
     - Dividers reset high, so fb comes 32 cycles and the chain latency
       (33.5 to 37.6 cycles in bench divider) after the release. Retiming of
       the release on the reference comes with pll_ctrl
     - bench divider (first_edge_cycles), row relock_time from the measured
       release phase
     - divider bench yes, relock_time not yet
   * - S3
     - Band search can pick a band that cannot reach 5.0 GHz
     - Bands at 5.010 and 4.935 GHz read as a tie at 100 MHz/V, and the lower
       one needs 1.50 V
     - serious
     - The two nearest bands measured again in 1024-cycle windows
     - logic and model cases with the window phase swept
     - not yet
   * - S4
     - Stored codes checked only at their own temperature and supply
     - Calibrated at 1.71 V and -40 C, relocked at 1.89 V and 105 C, the
       preset moves 0.66 % and leaves 0.14 % for oscillator drift
     - serious
     - Model cases that calibrate at one extreme and relock at the other
     - rows preset_error and relock_time with the cross cases
     - not yet
   * - S5
     - A stopped oscillator leaves locked set
     - cnt_clk stops, the done flag never crosses back and no judgement is
       made
     - serious
     - Done flag timed out in the clk domain
     - logic cases with cnt_clk stopped
     - not yet
   * - S6
     - Standby stops the clock of the sequencer that leaves it
     - Standby with every tspc_div2 off leaves clk stopped, so relock never
       raises pwr_en and ref_dead is set
     - serious
     - The reference divider has no enable and runs in standby
     - top-level relock case from standby with clk made from the reference
     - not yet
