===================================
koupresetpll model agreement figure
===================================

The loop bench compares the linear loop model with the transistor run on the
loop's response to the phase step at the release. The figure is
model_error_pct, held to at most 20 % by the model_agreement row.

1. Runs compared
================

The transistor run closes the whole pll_top deck on the reference edge that
releases rst_fb_r. Every later reference edge comes 200 ps early or late,
with the sign of the release phase error that a probe run of the same deck
measures without the step. Its phase error e_t(k) is the time of the k-th fb
rising edge after the release minus the nearest reference rising edge, so a
late fb edge is positive. The first error e_t(0) is the release phase error
plus the reference step, so the loop always has at least 200 ps to remove.

The model is the linear loop of model/loop_model.py with the pump current, the
oscillator gain at the lock voltage and the filter that the bench measured at
the same corner. The filter enters through R1, C1, C2, R3 and C3 fitted to the
measured transimpedance from 10 kHz to 100 MHz, varactor load included. The
model starts from e_t(0) and from the drift of the held oscillator, which is
the transistor run's own held frequency f_h against the reference:

.. math::

   x(t) = e_t(0) + \left(\frac{N}{f_h T_{ref}} - 1\right) t

The model's error e_m(k) is x(t) through the sensitivity 1 / (1 + G(s)),
sampled at t = k T_ref.

2. Figure
=========

The figure is the peak difference over the cycles that both sequences hold,
in percent of the step:

.. math::

   \mathrm{model\_error\_pct} = 100 \, \frac{\max_k |e_m(k) - e_t(k)|}{|e_t(0)|}

Every cycle of the transistor run is compared (10 in the sign-off run, 40
under make loop). The first cycle agrees by construction.

The difference is scaled by the step because the step sets how much the loop
has to correct. A gain or filter error in the model then shows as the same
percentage at every corner, while the release phase error itself moves from
corner to corner. The sequences must hold at least 3 cycles, be finite, and
start from an error of at least 1 ps. Anything else fails the bench.

3. Known answers
================

The table below gives the cases that tests/test_release.py checks.

.. list-table::
   :header-rows: 1

   * - Model against transistors
     - model_error_pct
   * - Identical sequences
     - 0
   * - Every error 1.1 times the measured one, step at the peak
     - 10
   * - Sign swapped
     - 200
   * - One cycle 20 ps off with a 400 ps step
     - 5
   * - Fewer than 3 cycles, NaN, text, or a zero first error
     - fails
