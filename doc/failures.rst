==============================
koupresetpll design failures
==============================

Each design failure met while the blocks and the loop were brought up is kept
here with its cause and its fix. Every figure was read from a bench run of the
block at the corner named.

1. Closing the loop
===================

The loop was first closed on behavioural stand-ins of every block
(benches/behavioural), which locked with the phase error falling from 197 to
97 ps in ten reference cycles at tt. The blocks were then swapped for their
transistors one at a time. The swaps of lpf, bias, dac, cp and pfd locked on
their first run. The table below lists the swaps that broke the loop and the
faults found in the stand-ins themselves.

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Swap
     - Cause
     - Fix
   * - vco_core
     - The kit varactor model overflowed its log(cosh) term in plain Newton
       iterations, and dynamic gmin stepping failed at ff, so the whole deck
       had no operating point.
     - Every loop deck goes straight to source stepping (noopiter,
       gminsteps=0), and the tank common mode is taken from the filter deck's
       operating point.
   * - cml_div2, tspc_div2, div4
     - The chain's latency puts the first fb edge up to 0.8 ns after the next
       reference edge. A reference placed 200 ps early then fell before the
       release, the PFD paired it with the first fb edge, UP stayed on for a
       whole cycle and vctrl jumped to 1.34 V.
     - The release follows a reference edge by at least 50 ps, so the first
       phase error is the divider latency plus that lag (0.24 to 0.84 ns over
       corners), and the bench reports it.
   * - Stand-in dividers
     - Both stand-in latches were open while the clock crossed mid-level, and
       the output toggled every 15 ps after the release.
     - The stand-in latches open only below 0.3 and above 0.7 of vdd.
   * - Stand-in oscillator
     - Its phase integrator started at 5.6e9 V in the operating point.
     - Integration is held off until t = 0.
   * - Whole deck
     - An .ic on xtop.vctrl was ignored because vctrl is a port of pll_top.
     - The initial condition is set on the top-level net v(vctrl).
   * - Settling run
     - Frequency read from successive fb edges moved by 80 ppm at ff while the
       phase error held within 1.2 ps, and the run took 8 minutes.
     - Frequency is read from the fitted oscillator's own frequency node over
       10-cycle windows. Static inputs share two kit buffers and the step is
       limited to 50 ps.

2. Blocks
=========

The table below lists the failures met inside each block's own bench.

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Block
     - Cause
     - Fix
   * - vco_core
     - A regular pfet cross pair (threshold near 1 V) left the tail in triode
       at 2 mA.
     - Low-threshold pairs. Note that pfet_01v8_lvt needs L of 0.35 um or
       more.
   * - vco_core
     - Varactor gates on the tank tuned only below 0.35 V and were flat across
       the control window.
     - Gates AC-coupled through MIM and split into two groups biased 0.5 V
       apart.
   * - vco_core
     - cap_var_lvt at L = 0.5 um has a Q of 1 to 3 at 5 GHz in the kit model,
       and the tuning range vanished into loss.
     - L = 0.18 um, W = 2 um, many units.
   * - vco_core
     - The tail mirror at L = 0.35 um gave 2.4 mA because of its Vds
       mismatch.
     - L = 0.5 um and a ratio of 33.75.
   * - vco_core
     - pfet_01v8_lvt wider than 1010 um in one instance finds no model bin.
     - The tail is split with m = 2.
   * - vco_core
     - A 0.4 V initial imbalance on the tank drove 93 mA through the coil in
       the operating point.
     - A 0.05 V kick.
   * - vco_core
     - At ff and -40 C one 76.8 um bank switch made Newton fail.
     - L = 0.18 um, and bit 3 built as two bit-2 switches.
   * - vco_core
     - Bank steps were uneven, with the LSB 2.3 % weak from fixed parasitics.
     - MIM side trimmed bit by bit.
   * - pfd
     - The reset pulse was 420 ps at ss because the flip-flop's clear-to-Q
       delay sat inside it.
     - Outputs gated with the reset, and the width set by an RC stage.
   * - pfd
     - Up/dn skew of 12 ps from unlike gate loads.
     - Dummy gates of the other type, so each channel drives one PMOS and one
       NMOS gate.
   * - cp
     - The dn current sagged by 25 % during pulses because the switching
       source node kicked vbn.
     - 3.7 pF MIM on vbn and 1.5 pF on vbp.
   * - cp
     - Net charge of -7.6 fC a cycle at ss and 1.35 V from a slow source node
       on the up side.
     - Up switch 24 um, enable switch 48 um, PMOS source 48 um.
   * - cp
     - Trim codes 10 and 11 gave x1.24 and x1.46 because body effect weakened
       the NMOS trim switches.
     - Low-threshold trim switches.
   * - cp
     - The replica loop overshot by about 50 %.
     - 10 k in series with the Miller capacitor.
   * - pfdcp bench
     - fb was low for 0.1 ns when the offset jumped from +1.5 to -1.5 ns, and
       an edge was lost at ss and -40 C.
     - Offsets run in the other order, and the bench checks the edge spacing.
   * - bias
     - A regular pfet reference needed 1.2 to 1.35 V of source-gate voltage
       and reached only 33 uA.
     - W = 80 um, L = 2 um, so its gate sits low.
   * - bias
     - The amplifier's input pair conducted backwards through its clamped gate
       in standby (53 uA).
     - The internal node is clamped to vdd as well.
   * - bias
     - NMOS loads at L = 4 um ran out of headroom at ff and 105 C, and ib_cp
       fell to 4.8 uA.
     - W = 4 um, L = 2 um.
   * - bias
     - Output sinks at L = 8 um slowed start-up to 0.207 us at ss and 105 C.
     - W = 16 um, L = 4 um (0.083 us).
   * - bias bench
     - Trapezoidal ringing on the ammeter currents reported an unsettled
       output.
     - Currents are averaged over 1 ns before they are judged.
   * - dac
     - The DAC gain moved 4 % with temperature, from mirror length error and
       the low sink pin voltage when cold.
     - Low-threshold steering switches, a longer amplifier, and the divider
       tap set at 2/9 of vdd.
   * - cml_div2
     - The latch did not regenerate with 2 um pairs (gm R below 1).
     - Wider pairs and larger loads.
   * - cml_div2
     - A mirror-load converter could not reach a CMOS low from latch outputs
       near vdd, and a PMOS-input converter had no headroom.
     - Each latch output AC-coupled into a self-biased low-threshold
       inverter.
   * - cml_div2
     - The self-biased inverters had no gain at ss and -40 C, where the two
       thresholds sum to about vdd.
     - Low-threshold devices.
   * - cml_div2
     - The balanced latch state was stable at ss (0.6 V common mode) and hot
       ff (0.9 V), so the divider never started.
     - Hold pair 5 um against a 3 um track pair, 1.65 k loads,
       low-threshold clock devices.
   * - cml_div2
     - The 8 um PMOS header dropped 0.5 V.
     - 24 um, now about 0.2 V.
   * - cml_div2
     - The ff models abort with "u0 not positive" for some nfet sizes
       (W = 6 um with two fingers among them).
     - Every size used was loaded at every corner and both temperature ends.
   * - tspc_div2
     - A three-high reset stack made a runt when rst fell late in a low
       phase, costing one count.
     - Reset through a NAND in the feedback, two devices high.
   * - cml_buf
     - The ibias pin did not reach the mirror diode, so the tail carried
       nothing.
     - Diode drain and gate tied to ibias.
   * - cml_buf
     - With its gates at 1.0 V the tail sat at 0.12 V, 190 mV below
       saturation, because nfet_01v8 needs about 0.9 V at 2.5 mA.
     - Gates biased one resistor drop above the mirror diode, and a
       low-threshold pair.
   * - cml_buf
     - The input load was 38 to 42 fF with a 50 um pair and 60 fF coupling
       capacitors.
     - A narrower pair with neutralising capacitors, now 24 to 27 fF.
   * - cml_buf
     - The swing fell to about 0.60 V at ff, 105 C and 1.71 V.
     - Neutralising capacitors, a 45:1 mirror and 265 ohm loads (0.78 V).

3. Measurement code
===================

The table below lists failures in the measurement code and the runner.

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Code
     - Cause
     - Fix
   * - measure.fundamental
     - A vctrl ramp leaked into the reference-frequency component.
     - The drift is removed before the Fourier sum.
   * - measure.static_phase_s
     - A flat charge line passed the slope test on a floating-point residue.
     - The flatness test is relative to the charge size.
   * - spice.check
     - A figure named error_ps was taken for an ngspice error, and a failed
       parameter measure passed unseen.
     - Errors are matched with their colon, and failed parameter measures
       are caught.
   * - spice.check
     - A singular-matrix warning that gmin stepping cleared failed the vco
       bench at tt and -40 C.
     - Only an operating point that source stepping cannot find fails.
   * - loop.settle_figures
     - A NaN on the fitted oscillator's frequency node read as a settled loop.
     - Non-finite samples fail the run.
   * - pfdcp.spur_figures
     - A flat vctrl, as from a dead pump, reported a spur near -300 dBc.
     - A ripple below 1 nV fails the bench.
   * - loop.pump_trim
     - A NaN oscillator gain chose the x0.7 pump trim.
     - A gain that is not positive and finite fails the run.

4. Control logic, model and corners
===================================

The failures below were met while the control logic, the noise and preset
parts of the model, the pump repair and the corner crossings were built. Each
was seen in the bench or testbench run named in its cause.

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Part
     - Cause
     - Fix
   * - pll_sequencer
     - The bisection midpoint was summed in 4 bits, so bands 9 and 15 wrapped
       to 8 and the search walked down to band 0 (logic testbench).
     - The sum is 5 bits wide.
   * - pll_sequencer
     - The band and code registers were on the ref_dead reset, so the first
       relock after a reference loss drove band 0 (logic testbench).
     - Those registers sit on the power-on reset only, and the sequencer
       reloads the codes still being driven after each reset.
   * - pll_lock
     - A 5.005 GHz preset with a dead pump was declared locked, because a
       full-count sum of four short windows cannot see 0.1 % (logic
       testbench).
     - Falling edges of cnt_clk are counted through their own synchroniser,
       and the four-window sum must equal the target in half counts.
   * - pll_regs
     - A write to 0x80 to 0xBC landed in TABLE (logic testbench).
     - Table writes are decoded against the whole address.
   * - cp
     - Static phase reached 82.9 ps at ss and -40 C (6 samples), because the
       NMOS source node recharged from out for over 1 ns after each pulse
       (-8.5 fC a cycle).
     - Current steering with the switches in the drains and the off current
       sent to a dump held at out by a follower.
   * - pfd
     - Random up/dn skew reached 9 to 40 ps, up to 31 ps of it from the kit
       flip-flops' clock-to-Q (bench pfdcp, ss and -40 C).
     - Single-phase dynamic state stages and stronger output drivers.
   * - cp
     - A low-Vt PMOS source gave up to 2.84 % mismatch at ff and 105 C,
       and a regular-Vt source of 150/1.5 um left saturation at 1.35 V at
       ss and -40 C (bench pfdcp).
     - Regular-Vt source of 300/1.5 um.
   * - cp
     - Dummy switches with source and drain on the supply gave 30 ps of
       nominal skew (bench pfdcp).
     - Dummies on the replica source nodes, switching in opposite pairs.
   * - cp
     - A weak dump follower let the dump swing 100 mV during long one-sided
       pulses, which reached vbp and read as 5.7 % mismatch (bench pfdcp).
     - 4 pF on the dump and twice the follower's output current.
   * - cp
     - A 12 mV follower offset at ss and -40 C spilled -3.5 fC at every
       switching (bench pfdcp).
     - 20 uA tails and long mirrors, about 3 mV nominal.
   * - pfd
     - After the state stage changed, the reset pulse was 531 ps at ss and
       -40 C (bench pfdcp).
     - The RC stage and two inverters were removed, giving 175 to 301 ps.
   * - pfd
     - upb rose 24 ps before up fell and cut the up pulse by 4 fC (bench
       pfdcp).
     - Split-inverter sizes chosen so that the nominal charge changes sign
       between ss and ff.
   * - pfdcp bench
     - Skew included the random delay of the bench's own input buffers.
     - Skew is measured from the PFD's inputs.
   * - loop bench
     - After the release was retimed, the probe run gave the flops one
       reference edge before the request, so rst_fb_r never fell (tt).
     - The release is read from rst_fb_r, and the reference has an edge half
       a period after the request.
   * - loop bench
     - Forced source stepping hit a singular matrix at the varactor well
       node at ss and -40 C, and the transient operating point that took over
       dropped the tank initial condition.
     - The closed decks start with gmin stepping, and the bench fails if the
       tank does not start at its initial condition.
   * - divchain
     - With every stage resetting high, the release error was 0.97 ns at tt
       (283 ps flop delay and 3.56 cycles of latency).
     - The second TSPC stage and the divide-by-4 are clocked through
       inverters, so the first feedback period is 6 cycles short.
   * - loop bench
     - With the release error cancelled at tt, the held offset drove the error
       from 18.9 to -34.7 ps, so the shrinking test failed and the agreement
       figure, scaled by the first error, read 26 %.
     - The reference steps 200 ps after the releasing edge, with the sign of
       the release error.
   * - loop bench
     - The settling deck's rst_fb_r, fb and ref carried no divider loads, so
       its first error was 20 to 37 ps off the transistors' and lock fell to
       0 at ss and -40 C.
     - Those nets carry the divider chain, the count divider and the
       reference divider, as in pll_top.
   * - loop bench
     - The tank frequency falls about 760 ppm over the first 12 ns while the
       AC-coupled varactor gates settle (tt).
     - The held frequency is read over the later half of its window, and the
       two halves must agree within 500 ppm.
   * - preset stage
     - The whole deck ran about 1000 ppm above the oscillator bench at the
       same preset voltage. Start-up charge from the varactor wells holds
       vctrl 27 mV above int for tens of ns, and the 10 GHz ripple adds a
       lasting +330 ppm (bench model, tt).
     - Each corner's bench points are scaled by the frequency counted in a
       40 ns run with vctrl fed through the filter.
   * - noise stage
     - Differential charge kicks miss tail-current pushing, which the
       varactors turn into frequency, so the first estimate read 0.78 ps
       where the design was at 1.97 ps (bench model, ss).
     - Slow tail and bias noise goes through a measured pushing gain.
   * - vco_core
     - A tail mirror ratio of 45 made band 0 abort with a cosh overflow in
       the varactor model at ff and -40 C (bench vco).
     - Ratio 38.6 with a 50 k tail gate resistor (40 ns filter).
   * - noise stage
     - Frequency drift during the kicked run split the phase steps into two
       branches 3.5 mrad apart.
     - The kick fit carries a cubic drift term and is solved in periods.
   * - noise stage
     - Edge kicks placed from a 20 ps run missed their edges.
     - The placing run and the kicked run use the same 10 ps step.
   * - noise stage
     - The pump's flicker noise was scaled by its on-time duty, which
       overstated it.
     - Flicker, slow against the reference period, keeps the square of the
       duty.
   * - dac
     - Code 63 reached only 1.16 V at 1.71 V and the DAC drew 0.5 mA outside
       preset, its sources only steered to the dump (bench dac, ss and
       -40 C).
     - Code 63 trimmed to just under 1.35 V at 1.89 V, and preset clamps the
       unit gates and opens the mirror input.
   * - dac
     - tt at 1.89 V and 105 C put code 63 at 1.354 V with the first trim
       (bench dac with a vdd sweep).
     - The ib_dac mirror is 1 % smaller.
   * - dac reference
     - A bandgap unit current held code 63 at 1.31 to 1.34 V everywhere, but
       its branch imbalance made source stepping fail in the loop decks, and
       the start-ups that kept bias_start under 0.2 us failed the filter deck.
     - Reverted to the supply-scaled reference, with code 63 trimmed and the
       own row dac_reach; a stored code then moves +15 % from 1.71 V and
       -40 C to 1.89 V and 105 C, part of the preset_error miss.
   * - loop bench
     - After the tail mirror ratio became 38.6, the transistor run at tt
       stopped at 58 ns with the varactor model's cosh out of range under
       KLU, and at 16.6 ns with a 2 ps step. The default sparse solver and
       the former core both ran past 60 ns on the same deck.
     - The whole-deck runs used the default sparse solver until the core
       of ratio 44, which runs them on KLU at tt, ss and ff (Speed of the
       loop bench, section 3).
   * - noise stage
     - At ff and -40 C the kit model returned NaN channel noise for the
       pump's fully-on enable switches, and the model bench stopped on the
       non-finite table.
     - Those channel columns are named on stderr and left out, and any other
       non-finite column still fails the run.
   * - noise stage
     - The edge runs kept their own flat copy of the feedback divider, which
       lacked the two inverters that divchain gained in 8108798, so the
       divider's edge noise came from another chain than the one drawn
       (edge jitter 64.6 fs and PFD on-time 286.0 ps at ss, bench model in
       the CI run of fdc64d7).
     - The edge runs lay out divchain from pll_top.spice itself. At ss the
       edge jitter reads 63.5 fs, the on-time 284.8 ps and the jitter
       1.0308 ps in place of 1.0309 ps.
   * - preset stage
     - After the DAC settling deck changed its arguments, the model bench
       stopped at ss and ff with a TypeError.
     - The stage runs the dac bench's wake deck, which is the relock case now
       that the DAC is off outside preset.
   * - vco_core
     - With the tail mirror at ratio 38.6 and a 50 k gate filter, the whole
       deck ran 2116 ppm above the oscillator bench at tt at the release,
       twice the former offset, and the transistor run's error grew from
       -224 to -229 ps at tt and locked fell to 0 at ff (bench loop). Waiting
       40 ns before the request did not help, because the varactor gate bias
       keeps drifting for hundreds of ns.
     - The tail mirror and its gate filter went back to ratio 33.75 and 20 k,
       and the jitter row is listed again.

   * - cp, retime
     - The first two pump pulses after the release moved no charge, so the
       transistor run removed its phase error about half as fast as the
       linear model and model_error_pct read 34.1 % at tt, 36.6 % at ss and
       24.5 % at ff (bench loop, build/chk_loop3). cp_en switched the pump's
       sources at the release: the PMOS source node jumped 0.56 V, kicked
       vbp by 160 mV through the source's 2 pF gate, and the replica
       amplifier took over 100 ns to bring it back while the dump sat 75 mV
       below out (a 45 ns copy of the settling deck at tt).
     - The sources run whenever the loop is powered (the pump's en is
       pwr_en), and cp_en holds the PFD clear through a kit OR gate in the
       retiming block, so with cp_en low both currents go to the dump. The
       same copy then moved vctrl by 86 mV at the first pulse.
   * - loop bench
     - Once the pump acted from the first pulse, the loop at ff took vctrl
       from 0.85 to 0.59 V, where the band's gain falls to 93 to 129 MHz/V,
       while the settling run's oscillator kept the 150 MHz/V measured at
       lock. The two runs drifted 50.9 ps apart and locked read 0 (bench
       loop at ff, build/chk_loop4ff).
     - The settling run's oscillator follows the band's seven held points,
       joined by a monotone cubic and moved through the held frequency; the
       runs then stayed within 6.8 ps at ff (build/chk_loop5ff).

5. Oscillator core and its layout
=================================

The failures below were met while the oscillator core was repaired, drawn in
Magic and re-centred on its extracted netlist. Each was seen in the bench,
check or script run named in its cause.

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Part
     - Cause
     - Fix
   * - vco_core
     - The first supply-independent gate reference was a copy of the tail
       mirror through two resistors into a diode. The bias block's flicker
       reached the varactor gates through the resistors' drop, the pushing
       by the tail current grew from -136 to -200 MHz/mA and the jitter
       estimate at tt rose from 3.80 to 6.63 ps (bench model at tt,
       build/m1).
     - The gates hang on two stacked diodes fed by the mirror copy, so the
       current's flicker reaches them only through the diodes' gm, and the
       bias block's beta multiplier and its mirrors were drawn at twice the
       width and length (4.99 ps at tt with the resistor reference, build/m2tt).
   * - vco bench
     - With the gates on the current reference, plain Newton from zero sent
       the varactor model's log(cosh) out of range at the operating point
       (bench vco at ss and -40 C, build/v1, and bench bias).
     - The vco and bias decks start their operating point with gmin
       stepping (noopiter), as the loop decks already did.
   * - vco_core
     - The open bank plates, pulled to vga, still reached 1.95 V at ff and
       105 C because vga climbs to 1.2 V there with the reference current,
       and the varactor gate reached 2.02 V against its well (bench vco at
       ff, build/v2ff and build/v3ff).
     - The open plates sit at the lower diode, which stays at 0.77 to
       0.84 V over the corners, and the upper gate bias at 1.45 to 1.52 V.
   * - layout
     - Each finger and each varactor gate was extracted as its own device,
       325 devices against the schematic's 58, and the vco bench on the
       extracted core ran four to five times slower than on the schematic
       (bench vco at tt, run in a copy of the tree).
     - The tail mirror was redrawn with 24 um fingers, and make extract
       writes the extracted netlist with parallel fingers of one size and
       net merged into one device with m (layout/merge.py), which keeps
       every capacitor. signoff's pex check holds it to the schematic.
   * - vco_core
     - Extraction put about 210 fF on each tank node against the 6 fF
       assumed, so band 0 topped out at 4.97 GHz instead of 5.80 GHz at tt
       and -40 C, and adjacent bands no longer overlapped at ss (-8 %)
       (bench vco on the extracted core, build/e1). Most of it sits in the
       devices' own wiring: making the tank trunks narrower saved only
       25 fF.
     - The bands were re-centred on the extracted core: coil 2.0 to
       1.49 nH, varactors m = 26 to 36 with their coupling MIMs, bank units
       trimmed for equal steps, and the tail mirror ratio raised from 33.75
       to 44 to keep the swing with the smaller coil (build/e3).
   * - vco_core, lpf
     - The core's 1.0 pF well MIM and the larger varactors' wells added to
       the filter's C3, which the model bench measured as 1.67 pF of
       varactor load at ff against 0.8 pF planned. C2 and C3 together then
       stood at a ninth of C1 instead of a twentieth, and the phase margin
       fell from 59.5 to 48.0 deg at ff and 48.1 deg at tt (bench model at
       ff, build/m3ff, and bench loop at tt, build/l1tt).
     - C3 now lies in the core: the wells and a 0.16 pF MIM at them make
       the 0.8 pF, and the lpf draws no C3.
   * - loop bench
     - On the re-centred core the loop at ss took the x1 pump trim (gain at
       lock 125 to 130 MHz/V, just above the x1.4 boundary), so its bandwidth
       fell to 2.54 MHz. The settling run's 1.6 us ended inside the slow tail
       of the filter's int node, at -79 ppm, so it was run again twice as
       long and the bench passed its 30-minute limit in CI (bench loop at
       ss, clean-clone run of commit 9f30d00). A 2.4 us copy of the same
       deck, read with the bench's own settling rule, settled at 1.63 us.
     - The settling run lasts 2.0 us, and the loop bench is allowed 40
       minutes.
   * - pfdcp bench
     - At the crossing ss_passive_low the spur deck's operating point
       overflowed the varactor model's log(cosh) at the current-fed gate
       bias, and the crossing gave no spur figure (make crossings at
       c66717f). Its stand-in for the core's mirror diode was also still
       drawn with eight fingers.
     - The deck starts its operating point with gmin stepping, as the vco
       and bias decks do, and the stand-in has the core's two fingers. At ss
       the bench's figures are unchanged (24.0 ps, -76.1 dBc).
   * - layout
     - vm = 26 on a varactor cannot be matched by LVS, which multiplies only
       by m.
     - The schematic uses m = 26 (now 36). The model gives 3.75 fF more per
       varactor and slightly less series resistance with m.
   * - layout
     - xrf's body is vdd, and the generator's default p-tap guard ring, tied
       to that body, shorted vdd to vss through the substrate (lvs).
     - A resistor whose body is not vss gets the generator's n-well guard.
   * - layout
     - The filter that picked the top row of a MIM array compared shifted
       coordinates with unshifted ones, so no top plate reached its bus
       (lvs).
     - The comparison uses the cell's own coordinates.
   * - layout
     - Magic's smallest via boxes leave 0.055 um of metal where the kit's
       KLayout deck asks 0.085 um on two adjacent sides (m2.5, m3.4), and
       small trunk ends and layer-change stacks fell under the metal 3 area
       rule (drc).
     - Metals reach 0.03 um past each via, trunks run 0.2 um past their last
       via and stacks are 0.7 um long.
   * - layout
     - The kit generator leaves the varactor's n-well only 0.015 um past its
       gate-contact poly (varac.5, drc).
     - The generator is called with sub_surround 0.4.
   * - layout
     - The first floorplan put each device's top at its slot's top, so the
       buses above it ran into the straps of the slot above (drc and lvs).
     - Devices are placed below their own bus stack.
   * - make layout
     - Magic exits 0 after a script error, so a failed script left the old
       GDS in place.
     - make layout deletes the GDS first and fails when it is missing or the
       log shows an error. A size that a generator refuses writes no layout.

6. Bench run time
=================

The benches were cut to fit CI on a two-core machine. The table below lists
what the cuts showed and the failures met while timing the runs.

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Run
     - Cause
     - Fix
   * - settling run
     - ngspice's truncation check does not see a behavioural fb edge, so the
       fixed 50 ps largest step alone placed every edge. Its first phase
       errors were 6 to 12 ps off a run at 5 ps steps, and at ff a late
       10-cycle window read 61 ppm while the phase errors around it wandered
       by several ps, so settling was read at 1.17 us (CI run of 10ad9f5).
     - A step bound at each rising fb edge and at the release
       (benches/behavioural/fb_step.va) under the same 50 ps largest step.
   * - settling run
     - With the largest step raised to 1 ns between edges, vctrl fell 0.9 mV
       in one quiet cycle at ss 1.84 us after the release, so the run did
       not settle in 2 us (loop bench at ss of 5bebe80). The step bound's
       75 ps window ended inside the PFD reset pulse. When the fb edge came
       0.01 ps later, the window closed one step earlier, and the truncation
       check chose other steps through the reset pulse and the pump's
       switching, so the pump delivered about 0.6 fC more down charge a
       cycle and int fell 20 to 40 uV a cycle. The same happened at 50 ps:
       vctrl fell 2.5 mV at ss 1.23 us and 1.4 mV at tt 0.87 us in the CI
       run of d26dd91, whose settling times of 1.39 and 0.88 us were set by
       the step pattern.
     - The step bound holds 25 ps for 0.8 ns after each fb edge and while
       rst_fb_r is high, and the largest step is 1 ns. Run to 2 us at 1 ns,
       ss settles at 0.953 us, tt at 0.659 us and ff at 0.806 us with no late
       drift (scratch copies of the d26dd91 decks).
   * - settling run
     - The behavioural oscillator's phase integrator (1 nF) had a 1 Gohm
       leak for its operating point. By 4 us the phase reaches about 625 V
       and the leak draws 4 ppm of the integrated frequency, so at the end of
       a full-length settling run the frequency node reads about 4 ppm high
       while the fb edges hold the reference.
     - The leak is 1e13 ohm. In a deck of osc_divider alone with vctrl held
       and the frequency node at 5 GHz, the phase ran 4.04 ppm slow at 4 us
       before and 0.0004 ppm after, and tests/test_osc_divider.py holds that
       deck within 0.1 ppm. The tt settling deck of a262c98, run to
       4 us with each leak, ends at -0.15 ppm (3.79 ppm before), within the
       resolution of its 20-cycle window, and settles in 0.653 us (0.659 us
       before). The tt settling deck of b954616 with the new leak settles in
       0.659 us and also ends at -0.15 ppm.
   * - settling run
     - The load divider's CML stage had both clock inputs tied to one held
       voltage, which leaves its latches balanced between states.
     - Its inputs are held 0.3 V either side of the tank's common mode.
   * - signoff run
     - A bench that timed out under a row on signoff/pending ended SIGNOFF
       OPEN, so a time-out passed CI unseen (a scratch configuration whose
       one bench sleeps past its limit).
     - make signoff searches each run's output and report for a time-out and
       fails, naming the bench and corner.
   * - vco bench
     - Read on a sweep window ending at 2.0 ns, the largest device voltage at
       ff and 105 C came out 0.014 V low, because a bank switch node (band 1,
       vctrl 1.35 V) is still charging then and its peak rises about 9 mV a
       nanosecond to the end of the 3.6 ns run (CI run of d26dd91 against
       the cut sweep, build/vco_cut_ff_105).
     - The two sweep points of largest device voltage run again on the full
       1.6 to 3.6 ns window, which gives the full bench's figure exactly at
       all six conditions.
   * - divider bench
     - With the release after 8.3 oscillator cycles, the first fb edge at
       4.3 GHz and tt came two cycles late (28.07 against 30.07), because
       the CML stage had not settled and the release fell within a
       picosecond of one of its edges.
     - The release comes after 16.3 cycles, which gives every figure of
       the 24.3-cycle run at tt, ss and ff.
   * - bias bench
     - At 0.5 ns steps, trapezoidal ringing on ib_buf at ff and -40 C failed
       the bench's 1 % end check (build/bias_cut2_ff_-40).
     - The step stays at 0.25 ns and only the run's stop is cut, to 300 ns.
   * - dac bench
     - A DC sweep of the codes, even one that changed nothing, fell back to
       gmin stepping at every point (about 375 iterations a point), and
       plain Newton failed on every one of the 66 operating points.
     - The operating points are kept, in one deck with the code step, and
       go straight to gmin stepping.

7. Logic flow, driver and the logic in the loop
===============================================

The failures below were met while pll_ctrl was taken through the OpenROAD
flow, brought up under the C driver and placed in the loop bench's transistor
run. Each was seen in the run named in its cause.

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Part
     - Cause
     - Fix
   * - pll_lock
     - Four band-search windows at window phase 0.02 summed exactly to the
       lock target, so STATUS.locked rose during the re-measure of a cold
       start and the driver's cold start reported lock before calibration
       had run (logic testbench, the 16-phase relock cases).
     - The lock detector is cleared at the start of every open-loop counting
       window, so it only sums windows of the closed loop.
   * - flow
     - The first routed run of pll_ctrl took 13.7 minutes and 32 CPU
       minutes on three cores. Pin access ran three times (global route,
       detailed route, and the stock antenna loop's second detailed route),
       and the stock loop's reroute failed on its own new diodes (DRT-0218).
     - Detailed route reuses global route's pin access, the flow's own
       antenna loop reroutes only where check_antennas finds a violation,
       and a lower placement density with one site of padding halved the
       first pass's violations. The bench then took 11.4 minutes and 18.4
       CPU minutes on two cores.
   * - flow
     - Under signoff the flow ran on one thread, because signoff sets
       OMP_NUM_THREADS to 1 for its simulators and nproc follows it.
     - flow/run.sh counts the cores from the CPU affinity and sets the
       OpenMP thread count to match.
   * - loop bench
     - The XSPICE digital nodes of d_cosim start at 0 at the operating
       point, so the first deck with pll_ctrl in it powered pll_top down
       (pwr_en, preset and rst_fb low) until 0.1 ns (probe run at tt).
     - The bench top drives each logic output as its change from the preset
       state, and the deck inverts the lines that start high, so the
       operating point sees the preset state.

8. Steady start of the oscillator
=================================

The failures below were met while the oscillator runs were made to start at
the values that the core's slow nodes hold while it oscillates. Every run was
a deck of the core and bias with vctrl held through the loop filter, at ss and
-40 C on band 8 unless another bench is named.

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Part
     - Cause
     - Fix
   * - vco_core
     - Started from the operating point with the tank kicked, the frequency
       rose 520 ppm over 72 ns and was still moving 4 ppm/ns. The tail gate
       carries the wide tail device's gate behind its 20 k and settled with
       about 140 ns in that run, and 1 mV on it moves the frequency by about
       2.3 MHz (from the pushing failure below). The kick also leaves the AC-coupled varactor gates
       30 to 60 mV apart, and they return over tens of ns.
     - The slow nodes start at their oscillating values. A copy of the core
       with a conductance across each filter resistor finds them, and short
       plain runs take off the offset that the kick itself puts on the gates.
   * - steady start
     - A plain 1 mS bypass across the gate resistors carried the tank's
       current into the reference diodes and moved vga by 30 mV, and a start
       from its values ran 260 ppm below its released copy.
     - The bypass acts on each resistor's voltage through a 0.5 ns low-pass.
   * - steady start
     - The gate reference diodes have no resistor to bypass and settle with
       about 35 ns, so a single 24 ns bypassed run left vga 3 mV short, and a
       start from its values moved 77 ppm over the next 60 ns, corrected for
       vctrl.
     - Three averages of the first bypassed run, 23 ns apart, are
       extrapolated node by node, and a second bypassed run started there
       gives the start values and the drift reference. A start from those
       values then held within 15 ppm from 13 to 75 ns, corrected for vctrl.
   * - vco bench
     - With one set of start values for every held run, the pushing read
       -2468 MHz/V against -174 MHz/V at ss and -40 C, because the supply-stepped runs started
       their tail gate at the nominal supply's value.
     - Each supply step of the pushing starts from values found at that
       supply, in its own deck.
   * - loop bench
     - The varactor wells move vctrl off the DAC's level on int as the core
       starts (-1.0 mV at tt, -13.0 mV at ss and +14.4 mV at ff at the
       release), and it returns over more than 75 ns. With the settling
       run's curve anchored at the held vctrl, the stand-in started away from
       the transistor oscillator, and at ff the runs came 56.1 ps apart and
       lock was lost.
     - The curve stays anchored at the preset voltage, and the offset is
       printed as held_vctrl_offset_mv.

9. Oscillator tail over temperature and supply
==============================================

The review found that a stored band and code moved the oscillator about 3 %
between (1.71 V, -40 C) and (1.89 V, 105 C). Held runs of the vco bench's
deck on the extracted core of 5798dee read -2.91 % at tt (band 8, 0.70 V)
and -3.39 % at ss (band 9, 0.95 V), with the tail current rising from 2.65
to 4.53 mA and from 2.16 to 3.85 mA. The failures below were met while the
tail was made flat. Only the flat reference has landed, and the rest is
recorded in doc/attempts/tail_flat.md and doc/attempts/hold_ramp.md.

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Part
     - Cause
     - Fix
   * - bias reference
     - The tail followed the beta multiplier, which rises about 45 % from
       -40 to 105 C and with the supply.
     - ib_vco is a falling gate-source voltage over res_high_po plus a rising
       weak-inversion difference over res_high_po less a beta multiplier
       copy, so both terms follow the resistor corner. It spreads 0.52,
       0.88 and 0.33 % at tt, ss and ff (bench bias, branch ref at 0813fdf).
   * - bias reference
     - A plain beta multiplier copy as the rising term scaled with the
       threshold corner as well as the resistor's and left 2.73 % at ss and
       2.79 % at ff (bench bias, commit 1443a33 of branch ref).
     - The rising term became the weak-inversion difference over a resistor.
   * - tail mirror
     - Fed an ideal flat 100 uA, the x44 mirror at l = 0.5 still spread 27 to
       31 % over the four ends, because the tail keeps 0.16 to 0.25 V and
       runs in triode (diagnostic decks on the core of 5798dee).
     - Not fixed in the landed core. A mirror at l = 1 with its diode held at
       the tail's drain voltage by a replica read 3.3 % at ss, but 9.6 % at
       tt and 19.8 % at ff, where the tank is voltage-limited when cold.
   * - tail mirror
     - The drain-matched mirror holds its diode at the tail's few tens of mV
       when the tank is voltage-limited or not oscillating, so the diode's
       gate, which is ib_vco, fell to 0.50 V and the reference's output left
       compliance (bench bias at ss on the redesigned core: ib_vco 88 to
       73 uA after start-up).
     - Not landed. The mirror needs a floor on its diode's gate, or a tail
       that is not voltage-limited when cold.
   * - filter bypass
     - A PMOS bypass alone barely conducts where the tail gate sits near
       0.6 V at ss and -40 C, and left the gate 55 mV off its diode at the
       release (wake bench, branch tail).
     - An NMOS from an inverted ready beside it. The inverter must be as
       weak as the timer's, or its crowbar current on the slow ready edge
       moved the core's supply current by 0.2 % and delayed the wake figure.
   * - wake bench
     - The standby operating point overflowed the varactor model's
       log(cosh), because the varactor gate reference floats in standby.
     - In the redesign the reference is held at ground in standby. A deck
       string that lost its last newline also joined the tank kick onto the
       .options line, which dropped both the kick and noopiter without an
       error.
   * - vco and model benches
     - With the flat reference, steady starts with no start values and the
       counted deck overflowed the varactor model's log(cosh) (bench vco at
       ff and -40 C, counted deck at tt on the redesigned core).
     - Steady starts with no start values hold the varactor gates at their
       levels and take source stepping, and the counted deck starts them
       there.

10. Static phase and the reference drive
========================================

A review found that the static phase error depends on the reference edge.
The pfdcp bench drove fb through the same 50 ohm source and kit buf_2 as ref,
so both PFD inputs had one edge, and its worst sample read 26.5 ps at ss
(clean-clone CI of 30f38e6). In pll_top fb comes from div4's output NAND,
and in lock ref lags fb where its edge is faster than fb's and leads it
where its edge is slower. The failures below were met while the bench was
made to drive both pins as pll_top does. The figures are those of the
clean-clone CI run of f93c65b but where a row names its own run.

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Part
     - Cause
     - Fix
   * - pfdcp bench
     - fb came through the same kit buffer as ref, which hid the edge
       mismatch that sets the static phase.
     - fb comes from div4, clocked through the chain's inverter, and ref
       through a kit clkbuf_1, each with pll_top's loads. A phase run
       measures how early fb comes at the pins, the held runs take that off,
       and the
       null is the offset measured at the PFD pins. The worst samples read
       22.5 ps at tt, 37.5 ps at ss, 48.9 ps at ss and -40 C, 10.9 ps at
       ff and 12.3 ps at ff and 105 C against 60 ps.
   * - pfdcp bench
     - The review's fast case gave ref a 57 ps edge through a kit buf_2 and
       read ref 58.2 ps behind fb at ss. With pll_top's loads on ref (the
       PFD, the three retiming flip-flops and the reference divider) the
       same buffer gives a 0.13 ns edge, and the static phase moves with it.
     - The bench repeats its held runs once at ss with a kit buf_2, with no
       limit: ref lags fb by 22.7 ps there, where the clkbuf_1 leaves it
       26.0 ps ahead. A copy of the bench with the buf_2 as its drive, run
       outside CI with 16 samples (signoff sim at ss on the bench of
       f93c65b), read at worst 36.9 ps at ss and 37.3 ps at ss and -40 C.
   * - pfdcp bench
     - div4's first fb edge comes a reference period after the clear, so a
       ref edge in the first cycle left up on for a whole period, and the
       pump was still recovering in the measured cycles: the charge at zero
       offset read -56 fC at tt (first held run of the new bench).
     - ref starts one cycle after the clear, so the PFD's first cycle has
       both edges.
   * - pll_top reference load
     - The reference divider on ref is a TSPC stage, which slows ref's edge
       from 0.18 to 0.27 ns at tt and, as it toggles, moves ref's edge at the
       pins by about 13 ps every other cycle (held deck at tt with and
       without the divider).
     - Not changed: the two null cycles take one state each, so the null is
       the mean that the loop balances. The offset that alternates every
       other cycle disturbs the loop at half the reference frequency, which
       no row measures.
   * - pfdcp bench
     - A null line through three cycles, the zero one and one either side,
       took two cycles in one state of the reference divider and one in the
       other, so it leant to one state (ss and -40 C read 54.6 ps against
       48.9 ps with one cycle in each state, signoff sim of pfdcp with 16
       samples).
     - The null comes from the two cycles either side of zero, one in each
       state, and the charge at zero offset from their line.
   * - pfdcp bench
     - Mismatch samples ended on the last null window, and the run's last
       time point fell short of the window's end by a rounding, so every
       sample at tt failed (signoff sim of pfdcp with 16 samples at tt).
     - A held run ends one step after the last window it reads.
   * - pfdcp bench
     - With the dividers and flip-flops in the deck, gmin stepping
       overflowed the varactor model's log(cosh) in the free run at ff.
     - The free run gives the varactor gates their levels as a hint, as the
       vco bench does.
