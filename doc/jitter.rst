======================================
koupresetpll integrated jitter (model)
======================================

The model bench estimates the integrated jitter of the locked loop from 10 kHz
to 20 MHz, with the reference noise left out. ngspice has no periodic noise
analysis, and its devices are silent in a transient, so no simulation shows
random jitter directly. The figure is built instead from simulated
sensitivities and from .noise of each block at its operating point, then
shaped by the loop transfer measured at the same corner. benches/noise.py
runs the decks and model/jitter.py holds the equations. The stage runs in
the model bench only, and ``make model`` draws the phase noise by source in
doc/plots/phase_noise_CORNER.png.

1. Oscillator
=============

1.1 Impulse sensitivity
-----------------------

One transient of the oscillator (vco_core with coil_pi, the bias block, the
CML divider and buffer on the tank, as the vco bench loads it) runs at the
lock band and lock vctrl. A bench current source between the tank nodes puts
16 charge kicks of 5 fC into tankp and takes them out of tankn. Each kick lasts
4 ps and follows the last by 7 cycles and 1/16 of a cycle, so the kicks cover
the cycle. At tt the RMS of the normalised ISF from 16 kicks lies 1.8 % above
that from 24 (model bench runs at tt before and after the cut, recorded in
tests/cases/model_cuts_tt.json), and tests/test_model_cuts.py holds it within
2.5 %. The zero crossings of the differential tank voltage in the 3 cycles
before each kick are fitted with one period, a cubic drift and one delay step
per kick. The drift term takes up the slow frequency change of the varactor
and tail bias nodes, which are still settling during the run. Each delay step
gives the phase step of one kick, and a Fourier series of 6 harmonics through
the steps gives the sensitivity s(x) in rad/C at any phase x of the cycle.

The normalised ISF is Gamma(x) = s(x) q_max, with q_max = V / (w0^2 L) the
charge swing of the tank, V the differential peak and L = 1.49 nH, the
series inductance of the coil model.

1.2 Device noise
----------------

The tank voltages of the kicked run's first cycles are frozen at 12 phases by
voltage sources, and .noise runs at each of these bias points, all in one deck,
with the default sparse solver. Each group's phase noise from 12 phases lies
within 0.3 dB of that from 24 on the same tt run (tests/test_model_cuts.py). The output is the differential short-circuit current
(i_p - i_n) / 2 into the frozen tank, read through two current-controlled
sources. ngspice reports every device's noise and its flicker part. The white
density of each device is taken at 5 GHz and its flicker density on the loop
grid. The devices fall into four groups: the cross-coupled pairs, the tail
(mirror, filter resistor and tail device), the tank (coil, varactor and bank
resistors and devices, divider and buffer inputs) and the bias block.

1.3 Phase noise from the ISF
----------------------------

Following Hajimiri and Lee (A General Theory of Phase Noise in Electrical
Oscillators, the treatment of cyclostationary sources), the one-sided phase PSD of a free-running oscillator
is

.. math::

   S_\phi(f) = \frac{\langle s^2 w \rangle + \sum_d \langle s \sqrt{F_d} \rangle^2}{(2 \pi f)^2}

where the brackets take the mean over the cycle, w is the white current
density of a group at each phase and F_d the flicker density of device d.
L(f) = S_phi(f) / 2. For a sinusoidal ISF and white noise this reduces to the
closed form of the paper,
:math:`L = \Gamma_{rms}^2 \overline{i_n^2} / (2 q_{max}^2 (2 \pi f)^2)` with the
noise density in A^2/Hz. The flicker sum covers only the devices on a tank
node (the cross-coupled pairs and the tank group), whose noise enters the tank
with one sign over the whole cycle.

1.4 Slow noise of the tail current
----------------------------------

Slow noise of the tail current moves the amplitude and the common mode of
the tank, and the MOS varactors and junctions turn both into a frequency
shift. A differential kick does not reach this path, so the flicker of the
tail and bias groups is taken from a pushing measurement instead. Two
transients of the oscillator at lock push the reference current by 4 uA
either way with a bench source on ibias, and the frequency change over the
change of the core's supply current gives the pushing gain K (Hz/A). .noise
of the oscillator at its balanced operating point gives the slow noise S_i of
the core's supply current from each of the two groups, and

.. math::

   S_\phi(f) = \frac{K^2 S_i(f)}{f^2}

is added to their ISF white noise. The same sum over the flicker part of S_i
alone gives jitter_osc_tail_flicker_ps and jitter_osc_bias_flicker_ps, so the
flicker and white shares of the tail-fed path are known apart.

2. Loop sources
===============

Each loop source is taken from a .noise run of its block at lock:

* Pump: the output current noise of cp with both sources on and out held at
  the lock voltage by a source. The pump conducts only while the PFD's reset
  pulse holds both sources on, for a duty d = t_on f_ref, where t_on is the
  shorter of the up and dn pulses in the edge run. White noise keeps d of its
  density, because each harmonic of the gate folds its own band down. Flicker
  is slow against the reference period and is only scaled in amplitude, so
  it keeps d^2.
* Filter resistors: the open-loop voltage noise on vctrl from R1 and R3,
  with the cp node open and the varactor load of the filter bench as a
  capacitor.
* Bias: the devices of the bias block in the oscillator and pump decks.
  Their noise reaches the tail through ib_vco and the pump through ib_cp.
* PFD and dividers: the divider chain driven at 5 GHz, as the divider bench
  drives it, into the PFD and the pump. In the second fb cycle after the
  release, one rising edge of each stage output (d2p, d4, d8, fb) and of up
  and dn gets a 1 fC kick, at an edge that starts no other kicked edge. The
  drive is strictly periodic, so the same edge one fb cycle earlier is the
  reference, and the fb shift is taken off the dn edge that follows it. The
  kick moves the edge by dt, which gives the node capacitance
  C = q / (dt slew). The timing noise of the edge is the kT/C noise of its
  node over its slew, sigma_t^2 = kT dt / (q slew). This samples the full
  thermal noise of the node and is an upper estimate, more so on dn, whose
  weak cross-coupled pair regenerates the kick. The edges are
  independent, so their variances add, and the PFD sees a white phase noise
  of one-sided density 2 (2 pi f_ref sigma_t)^2 / f_ref.

3. Loop gain, bandwidth and phase margin
========================================

The open-loop gain of the loop is

.. math::

   G(s) = \frac{I_{cp} K_{vco} Z(s)}{N s}

with the pump current I_cp in A (the mean of the up and dn currents at the
lock voltage), the oscillator gain K_vco in Hz/V, the filter transimpedance
Z(s) from the pump current into cp to vctrl in ohm, N = 32 and
s = j 2 pi f in rad/s, so G has no unit. The factor 2 pi enters twice and
cancels. The phase detector and pump give I_cp / (2 pi) in A/rad, and the
oscillator gives 2 pi K_vco / s in rad/(V s). Where K_vco is taken in
rad/(s V), the gain becomes I_cp K_vco Z(s) / (2 pi N s).

The closed-loop phase transfer from the reference phase to the output phase
is H = N G / (1 + G). The loop is of type 2, so :math:`|H|` tends to N at
low frequency. The loop figures are defined in the table below.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Figure
     - Definition
   * - loop_bandwidth (bw_mhz)
     - Frequency at which :math:`|H|` falls through N / sqrt(2), the -3 dB
       frequency of the closed-loop phase transfer
   * - crossover_mhz
     - Frequency at which :math:`|G|` falls through 1, the open-loop
       unity-gain frequency
   * - phase_margin (pm_deg)
     - 180 deg plus the phase of G at the crossover
   * - Peaking
     - Largest :math:`|H|` over N, in dB

Both closed-loop figures are taken against N. The model refuses a frequency
grid whose first point gives a :math:`|H|` more than 0.1 % from N, because a
grid that starts inside the loop's band reads a wider loop with less peaking.

The model bench measures Z(s) with an .ac run of the filter, the pump and
the oscillator's varactor load at the lock voltage, from 10 kHz to 1 GHz.
The filter of circuits/lpf.spice is a third-order passive filter. Its parts
carry the names below, beside the names that vendors' loop filter notes
commonly use (as in *PLL Performance, Simulation, and Design*, Banerjee,
5th edition).

.. list-table::
   :header-rows: 1
   :widths: 12 18 14 36 20

   * - Project
     - Between
     - Common name
     - Role
     - Value
   * - r1
     - cp and int
     - R2
     - Resistor of the zero
     - 14 k
   * - c1
     - int and vss
     - C2
     - Capacitor of the zero, driven by the preset DAC
     - 20 pF
   * - c2
     - cp and vss
     - C1
     - Shunt capacitor at the pump output
     - 0.3 pF
   * - r3
     - cp and vctrl
     - R3
     - Resistor of the extra pole
     - 3 k
   * - c3
     - vctrl and vss
     - C3
     - Capacitor of the extra pole, the varactor wells and the core's MIM
       (not drawn in lpf)
     - about 0.8 pF

4. Loop shaping and integration
===============================

The loop gain G comes from the oscillator gain, the pump current and the
filter transimpedance that the model bench measures at the same corner. The
pump, PFD and divider noise reach the output through N G / (1 + G), the pump
current as a phase error of i_n 2 pi / I_cp. The oscillator's own noise is
high-passed by 1 / (1 + G). A voltage on vctrl is the oscillator's FM, so its
output phase PSD is :math:`(K_{vco} / f)^2 S_v / |1 + G|^2`.

The output L(f) of every source is integrated from 10 kHz to 20 MHz over
both sidebands, as power laws between grid points:

.. math::

   \sigma_t = \frac{\sqrt{2 \int L(f)\, df}}{2 \pi f_0}

with f0 = 5 GHz. The jitter of each source follows from its own L(f), and
the shares are those of the variance.

5. Results
==========

The table below gives the figures of the model bench on the extracted
oscillator core (re-centred, coil 1.49 nH, tail mirror ratio 44, gate bias on
two diodes, bias block's beta multiplier at twice its size) at each corner,
from ``signoff sim signoff/koupresetpll.toml model --corner C`` with the run
folders build/m4ss, build/m4tt and build/m4ff. Only the slow corner is held
to the specification's 1.5 ps (stretch 1.1 ps).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss (1.71 V, 105 C)
     - tt (1.80 V, 27 C)
     - ff (1.89 V, -40 C)
   * - jitter_ps
     - 1.032
     - 1.647
     - 2.693
   * - jitter_bias_ps (share)
     - 0.938 (82 %)
     - 1.545 (88 %)
     - 2.541 (89 %)
   * - jitter_osc_ps (share)
     - 0.326 (10.0 %)
     - 0.540 (10.8 %)
     - 0.883 (10.8 %)
   * - jitter_cp_ps (share)
     - 0.272 (6.9 %)
     - 0.174 (1.1 %)
     - 0.124 (0.2 %)
   * - jitter_filter_ps
     - 0.082
     - 0.054
     - 0.041
   * - jitter_div_ps
     - 0.014
     - 0.012
     - 0.010
   * - Free-running L at 1 MHz, all groups (dBc/Hz)
     - -91.8
     - -84.6
     - -79.8
   * - Same without the bias block (dBc/Hz)
     - -101.3
     - -94.4
     - -89.9
   * - Pushing (MHz/mA)
     - -88
     - -94
     - -101
   * - Gamma_rms, Gamma_dc
     - 0.740, 0.015
     - 0.783, -0.016
     - 0.830, -0.027
   * - Loop bandwidth (MHz), phase margin (deg)
     - 2.54, 61.6
     - 3.47, 59.9
     - 3.55, 57.8

The noise of the bias block's beta multiplier still dominates at every
corner. It reaches the tank through the 100 uA reference, the tail mirror
and the pushing of the tail current. Three changes made with the drawn core
lowered it from the schematic core's 1.944 ps at ss (3.803 ps at tt,
5.942 ps at ff). The beta multiplier and its mirrors were drawn at twice
their width and length, which quarters their flicker density. The smaller
coil and larger varactors of the re-centred core lower the pushing by the
tail current from -136 to -173 MHz/mA to -88 to -101 MHz/mA. The varactor
gates hang on two diodes instead of resistors, so the reference current's
flicker hardly reaches them. A first gate reference through resistors had
raised the estimate at tt to 6.63 ps (doc/failures.rst). The jitter row,
held at ss, is met at 1.03 ps, inside the stretch of 1.1 ps.

The loop figures defined in section 3 are given below for each corner,
from ``signoff sim signoff/koupresetpll.toml model --corner C -j 1`` at
b954616 (run folders build/model_final_tt, build/model_final_ss and
build/model_final_ff). The bandwidth lies 1.53 to 1.56 times above the
crossover.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss (1.71 V, 105 C)
     - tt (1.80 V, 27 C)
     - ff (1.89 V, -40 C)
   * - crossover_mhz
     - 1.659
     - 2.223
     - 2.281
   * - bw_mhz
     - 2.542
     - 3.475
     - 3.547
   * - pm_deg
     - 61.6
     - 59.9
     - 57.8

6. Limits of the estimate
=========================

The estimate rests on a linear, quasi-static picture of each block. Every
frozen bias point of the oscillator is a DC solution, so the tail node does
not follow the cycle, and the common-mode injection into the tank is left
out of the ISF. The pushing gain is measured at DC, which holds well below
the tank's amplitude bandwidth of several hundred MHz. The noise of the
varactor gate reference's own diodes reaches the frequency in the same way
as vctrl noise and is not counted. Its share through the reference current
is in the pushing gain, which the pushing run measures with the reference
current stepped. The CML buffer lies outside the loop and its noise
is not in the figure.

At ff and -40 C the kit model returns NaN channel noise for the pump's
fully-on enable switches (xmnn1 and xmnr1), and ngspice leaves it out of
their device totals, so the pump share there is low by their channel noise.
The bench names such devices on stderr, and any other non-finite noise
column fails the run.
