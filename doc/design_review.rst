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

3. Third review
===============

The first closed loop on transistors was reviewed by reading every netlist
and bench and by running each block's shortest bench and the loop at
crossings that CI does not run. Each finding below was seen in a simulation
of that design. The oscillator core's own findings (R5, R6, R10, R11) were
settled with its layout.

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
   * - R1
     - Static phase error fails cold
     - ss at -40 C, 6 mismatch samples: 25.1 to 82.9 ps against 60 ps, with
       -8.5 fC a cycle from the NMOS source node recharging from out and
       9 to 40 ps of up/dn skew
     - serious
     - Current-steering pump with a dump held at out by a follower,
       single-phase PFD states and stronger drivers
     - own rows static_phase_temp_ends and static_phase_temp_ends_hot
       (bench pfdcp, 16 samples at ss and -40 C and at ff and 105 C), fault
       cp_replica_slip
     - yes
   * - R2
     - The whole loop deck does not start cold
     - ss at -40 C: the probe run's operating point ends in "source stepping
       failed" at the varactor, and the transient's own operating point drops
       the tank initial condition
     - serious
     - Closed decks start with gmin stepping, and the bench fails when the
       tank does not start at its initial condition
     - bench loop at ss and -40 C (make bench), and its check of the tank at
       t = 0 in every run
     - yes
   * - R3
     - The settling run can start from a misread frequency and still report
       lock
     - ss at -40 C: a held frequency averaged through start-up read
       4.9596 GHz for 5.0057 GHz, the settling run's error grew to 1026 ps
       while the transistors' fell to 478 ps, and locked was 1
     - serious
     - Held frequency from the later half of its window, its halves within
       500 ppm, and lock only when the two runs agree within 50 ps on every
       shared cycle
     - rows lock_typical and lock_corners, tests/test_loop_figures.py
     - yes
   * - R4
     - Relock grows with an unretimed release
     - A 4 ns release error settled in 1.83 to 1.94 us at ss and -40 C, with
       vctrl leaving the control window
     - serious
     - Release retimed on the reference in pll_top, divider reset state
       6 cycles short, relock_us from the measured release phase with the
       pump and window limits in the model
     - row relock_time (bench model), release_error_ps of bench loop
     - yes
   * - R5
     - Bank switch over its rating
     - ff at 105 C and 1.71 V, band 5: 2.33 V on an open switch's drain
     - serious
     - Open bank plates biased from the gate reference's lower diode
       (0.77 to 0.84 V) instead of vdd. At the crossing the largest
       terminal voltage is now 1.77 V. At ff and 1.89 V the tank itself
       still swings 80 mV below ground, so the row misses by about 1 %
     - own row osc_device_voltage (bench vco, both temperature ends), on
       signoff/pending with three attempts
     - yes
   * - R6
     - Supply pushing larger than the gain
     - ss at -40 C, band 7: -382 MHz/V against 171 MHz/V of gain
     - serious
     - Varactor gates on two diodes fed by a copy of the tail mirror (about
       0.1 V/V of supply). The gate bias carried only about -60 MHz/V of
       the pushing. Most of it comes from the tail current, which rises with
       the supply at the edge of saturation, so the row stays unmet
     - own row osc_pushing (bench vco, both temperature ends), on
       signoff/pending with three attempts
     - yes
   * - R7
     - Preset DAC short of the window
     - 0.36 to 1.16 V at ss and -40 C, and 0.5 mA drawn outside preset
     - serious
     - Code 63 trimmed to the 1.35 V ceiling at 1.89 V, the DAC current off
       outside preset. The supply-independent reference was tried and
       reverted
     - own rows dac_reach and dac_off (bench dac, both temperature ends)
     - yes
   * - R8
     - Coil Q fixed over temperature
     - rs had no temperature coefficient, so Q read high at 105 C
     - serious
     - The kit's met5 coefficients on rs (Q 11 at 27 C, 8.7 at 105 C)
     - rows osc_fmin, osc_fmax, osc_overlap and jitter
     - yes
   * - R9
     - The main command times out
     - make loop CORNER=tt on a loaded machine printed nothing for 30 minutes
       and blamed unmet rows
     - serious
     - Each stage prints its start and elapsed time, and a time-out is
       reported as such. The speed itself is not yet cut
     - make loop CORNER=tt, 27.3 minutes for 40 cycles
     - partly
   * - R10
     - Core deep in the voltage-limited regime
     - ff at 105 C and 1.71 V: tank -0.03 to 1.49 V, tail 3.6 mA of 5.5 mA
     - minor
     - Not moved. The phase noise by source puts 82 to 89 % of the jitter
       in the bias block's flicker through the tail, not in the tank's own
       noise, and the tail current spans 2.2 to 5.3 mA over the corners, so
       a core at the regime edge at ff would fall under the 0.9 V swing at
       ss. The coil went from 2.0 to 1.49 nH with the extracted core, which
       lowers the swing a little everywhere
     - rows jitter and core_swing, budget_vco_tail on signoff/pending
     - no
   * - R11
     - Harmonic ripple on vctrl
     - 35 to 65 mV pp at 10 GHz from the varactor wells in the closed loop
     - minor
     - A 1.0 pF MIM behind 500 ohm inside the core returns the wells'
       harmonic current to ground, and the vco bench holds vctrl on C1
       through the loop filter, as the loop does
     - rows osc_fmin, osc_fmax, osc_overlap, preset_error
     - yes
   * - R12
     - Hot crossings preset off by 0.2 %
     - tt at 105 C and ff at 105 C and 1.71 V: the whole deck ran 2016 and
       2440 ppm above the oscillator bench at the same preset voltage
     - serious
     - Start-up charge on vctrl and the harmonic ripple found as the cause,
       and the calibration modelled on the counted frequency
     - row preset_error, doc/preset.rst
     - yes
   * - R13
     - Behavioural oscillator too fast
     - The settling run removed 8 to 19 % more phase error than the
       transistors by the tenth cycle
     - minor
     - Behavioural gain measured 0.1 V either side of the lock voltage, and
       then the band's whole measured curve, which the loop crosses at ff
       from 0.85 to 0.59 V (doc/failures.rst)
     - row model_agreement, runs_apart_ps of bench loop
     - yes
   * - R14
     - Bias amplifier offset misstated
     - 4.8 % at ff, 105 C and 1.71 V against the 1 % in its comment
     - minor
     - Comment corrected to the measured offsets
     - none, the offset is common to the pump and DAC references
     - no
   * - R15
     - Loose tests
     - A buf test took any ValueError or KeyError, the edge-ratio test took
       31 or 33, and the loop model test checked only 0 < pm < 1
     - minor
     - Each test pinned to its known answer or message
     - tests/test_buf_figures.py, tests/test_measure.py,
       tests/test_loop_model.py
     - yes
   * - R16
     - Lock rows named the wrong source
     - The README labelled the lock rows schematic, but the settling run's
       oscillator and dividers are behavioural
     - minor
     - Every figure of bench loop is printed under its run, and the README
       names each figure's run and source
     - README section 2
     - yes
   * - R17
     - CI wall time understated
     - The README gave 666 s, and two clean-clone runs took 1958 s (loaded)
       and 1228 s (idle)
     - minor
     - The README gives the wall time of the named clean-clone run
     - README section 5
     - yes

4. Review of the CI-time landing
================================

The landing that brought CI within two cores was reviewed by a clean-clone CI
confined to two cores, by copies of the loop, settling and vco decks, by
the model bench at tt, and by feeding published loop designs into the
model's own functions. Its findings keep the numbers of that review, and
each is listed below once its repair is in the tree.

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
   * - R21
     - Oscillator runs start before the slow nodes settle
     - tt transistor deck with cp_en held low: -225 ppm at 20 ns and
       -544 ppm at 78 ns against the 5 to 9 ns frequency, while the held
       frequency is read at 5.3 to 7.6 ns. vco bench at ss and -40 C: 25 to
       30 ns reads 199 to 360 ppm above the 1.2 to 2.0 ns window
     - serious
     - The tail gate, gate reference, varactor gates and bank plates start at
       their oscillating values, found at each corner by two bypassed runs of
       the core and bias and short plain runs (benches/steady.py).
       The vco and core benches start every held run from the values of a mid
       band, and each pushing supply step from its own
     - own row held_drift_ppm (bench loop, tt, ss and ff),
       tests/test_steady_figures.py with a wrong tail gate start
     - yes
   * - R22
     - Lock compares phase only
     - Runs apart 8.6 ps (tt) and 23.9 ps (ss) while the transistor
       oscillator runs 611 and 810 ppm below the stand-in at the same vctrl,
       and vctrl differs by 22.7 and 25.6 mV
     - serious
     - The runs are also compared in cycle-averaged frequency and vctrl over
       their common cycles, and the probe's held vctrl offset is printed
     - own row runs_apart_ppm (bench loop, tt, ss and ff), runs_apart_mv
       printed beside it, tests/test_steady_figures.py
     - yes
   * - R23
     - The early stop passes a ringing loop
     - tt settling deck with the oscillator gain divided by 8: stopped at
       3.528 us and judged settled at 3.206 us on a 2.5 ps spread, while the
       same deck run to 4 us is +39 ppm and rising. The errors printed as
       final were the stop point's (12.6 ppm against 0.0 ppm at tt)
     - serious
     - The quiet check and the settling decision span one natural period of
       the loop, taken from the model stage's open loop at the settling
       run's own gain and never less than 30 cycles. The errors at the end
       are printed as the stop point's
     - tests/test_settle_cut.py on cases at tt and ss and the gain divided
       by 8, made by benches/settle_cases.py through the bench's own
       full-length run, and tests/test_quiet_stop.py
     - yes
   * - R24
     - Benches share results through a cache
     - A deck run twice through build/spice-shared, the second time with one
       more line in signoff's start-up file, returned 0.460 V where the deck
       gives 0.999 mV
     - serious
     - Cache removed. Each bench runs at its own corner what it needs, and
       the temperature-end rows run only at the end other than the corner's
       own (static_phase_temp_ends at ss and -40 C,
       static_phase_temp_ends_hot at ff and 105 C)
     - bench runs of loop (tt, ss), model (tt) and pfdcp (ss), CI time in
       the README
     - yes
   * - R25
     - Loop bandwidth not defined in the documents
     - loop_bandwidth is the closed-loop -3 dB frequency, 1.49 to 1.63
       times the crossover here (about 1.70 MHz of crossover at ss for
       2.54 MHz), and no document said so. bandwidth() and peaking_db()
       normalised to the first grid point, so a 21 Hz loop on a grid from
       10 Hz read 30.2 Hz for 36.0 Hz and 0.22 dB of peaking for 2.28 dB
     - minor
     - Open-loop gain with its units, loop bandwidth, phase margin and the
       filter's common part names defined in the jitter document, section
       3, which the datasheet reads, and in the README. The model bench
       prints crossover_mhz at every corner. Bandwidth and peaking are taken
       against N, and a grid that starts more than 0.1 % off N is refused
     - tests/test_loop_model.py (the third-order passive example of *PLL
       Performance, Simulation, and Design*, Banerjee, 5th edition, within
       0.05 % of crossover and 0.1 deg of margin, six slips it must catch,
       and a 21 Hz loop on a grid from 10 Hz), tests/test_datasheet.py
     - yes
   * - R26
     - A relock from codes out of reach never recovers
     - `make model CORNER=tt`: the loop does not settle within 400 reference
       cycles from the hot-cold preset error (+2.83 %), and the relock and
       the auto relock preset the same entry again
     - serious
     - The relock releases from the stored codes as before. When lock is not
       declared within four lock groups, the band search and calibration of
       a cold start run, TABLE is rewritten and STATUS.fell_back is set
     - logic bench cases relock_falls_back_3pct and
       relock_good_entry_no_fall_back (16 window phases each) and
       auto_relock_falls_back, bring-up case relock_falls_back, the model
       bench's relock path notes, tests/test_calibration.py
     - yes
   * - R27
     - Static phase depends on the reference edge
     - ss: fb from div4, ref through a kit buf_2: ref lags fb 58.2 ps
     - serious
     - Both pins driven as in pll_top; datasheet names ref's drive
     - bench pfdcp's static phase rows
     - yes
