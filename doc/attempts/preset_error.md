# preset_error: attempts

The row holds the worst preset error of every case at 1 %. The own-condition
case meets it at every corner (-0.19 % at tt, +0.15 % at ss, -0.23 % at ff).
Calibrating at one end of temperature and supply and presetting at the other
misses it by four to seven times (-5.20 and +5.81 % at tt, -5.70 and +6.70 %
at ss, -3.83 and +4.02 % at ff).

## Attempt 1: counted frequency instead of the oscillator bench

The stage was changed to scale every oscillator bench point by the ratio of
the counted frequency (oscillator in preset with vctrl fed through the loop
filter, read after 25 ns) to the bench point at the same code. The ratio is
+378 ppm at tt, -1 ppm at ss and +495 ppm at ff. One ratio scales both ends,
so the deck difference could only explain the cross cases through different
ratios at the two ends. Runs of the counted deck at both ends at tt gave
-42 ppm (1.71 V, -40 C) and +826 ppm (1.89 V, 105 C), less than 0.1 % apart,
against the 5 % to be explained.

## Attempt 2: search and interpolation

The own-condition error stays within one count of a 1024-cycle window
(0.2 %) over 16 window phases at every corner, so the band search and the
interpolation do what the rules allow. In the cross cases the stored code is
correct where it was calibrated, and the error equals the oscillator's drift
at a fixed band and code between the two ends. A relock has no count and no
temperature reading, so no rule in pll_ctrl can remove it. A 256-cycle check
of the band at relock would take 3.3 us, beyond the 2 us of relock_time.

## Attempt 3: split of the drift

Held runs of the oscillator bench at tt, band 6 and 0.75 V, with the tail
mirror fed from a fixed current, gave 5.165 and 4.975 GHz (86 uA, 1.71 V and
-40 C against 1.89 V and 105 C) and 5.048 and 4.888 GHz (128 uA). The tail
current, which the bias block raises by half from -40 to 105 C, accounts for
about 2 % through the swing-dependent capacitance of the cross-coupled pairs.
Temperature and supply at a fixed tail current account for 3.2 to 3.7 %. The
DAC level of a code rises about 0.1 V from the cold end to the hot end and
recovers 0.3 %. A DAC shift that recovered 5 % would need more than the whole
0.35 to 1.35 V window.

## Result

The row is out of reach of the model and the logic. It needs an oscillator
whose frequency at a fixed band and code moves by less than about 0.85 %
between 1.71 V and -40 C and 1.89 V and 105 C, about six times less than now.
A tail current held over temperature removes about a third of the drift.

## Attempt 4: flat tail reference

The bias block's ib_vco now stays within 0.9 % over temperature and supply
at every corner (doc/attempts/tail_flat.md). The clean-clone CI run of
4bd785c read preset_error 1.19 % at tt (-1.19 % calibrated cold and preset
hot, +1.18 % the reverse) and 1.49 % at ss (-1.45 and +1.49 %), against 2.8
and 3.3 % before, with the own condition at -0.10 and -0.04 %. The landed
tail mirror still runs in triode and spreads the flat current by 27 to 31 %,
so the drift at a stored code stays near 1.3 to 1.4 % (osc_drift). A
redesigned mirror on a branch that did not land read 0.37 to 0.72 % at ss
and ff. The row stays on signoff/pending.
