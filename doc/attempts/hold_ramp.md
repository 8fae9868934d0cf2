# Hold over a temperature ramp

The own row hold_ramp has the model lock at one temperature end, at the
worst lock point that band search allows, and follow the oscillator's drift
to the other end at 1.71 V and at 1.89 V. The control voltage must stay at
least 50 mV inside the 0.35 to 1.35 V window. Each ramp runs at a fixed
supply, so it sees the oscillator's move with temperature alone, while
osc_drift sees the diagonal from (1.71 V, -40 C) to (1.89 V, 105 C), where
the supply pushing cancels part of it.

The three attempts below were made on the redesigned core of the trial
merge 8d5aad2 (drain-matched tail mirror at ratio 34, flat reference), which
did not land because its mirror pulled the bias block's ib_vco out of
compliance (the flat tail record, section 4). The landed core keeps its
gate reference, and its figures are in section 6.

The held runs below are copies of the vco bench's deck (vctrl held through
the loop filter, the bench's loads, the extracted core), run through signoff
sim at one band and control voltage near the worst lock point of each corner:
band 6 at 1.1 V (ss), band 8 at 0.7 V (tt) and band 5 at 0.55 V (ff). Each
supply gets its own steady start. The move is the frequency at 105 C less
that at -40 C, in percent of 5.0 GHz.

## 1. Starting point

The model bench on the trial merge of the tail, reference, rows and layout
branches (commit 8d5aad2) read -315 mV at ss and -42 mV at ff. The table
below gives the held runs of that commit.

| Corner, supply | f at -40 C (GHz) | f at 105 C (GHz) | Move (%) | Swing (V) | vga (V) | vgb (V) | Tail (mA) |
|---|---|---|---|---|---|---|---|
| ss, 1.71 V | 5.06486 | 5.03334 | -0.63 | 1.622 / 1.202 | 0.828 / 0.772 | 1.568 / 1.424 | 3.011 / 3.127 |
| ss, 1.89 V | 5.04414 | 5.02974 | -0.29 | 1.673 / 1.221 | 0.812 / 0.766 | 1.539 / 1.414 | 3.201 / 3.151 |
| tt, 1.71 V | 4.91669 | 4.89068 | -0.52 | 1.608 / 1.199 | 0.805 / 0.762 | 1.517 / 1.396 | 3.335 / 3.483 |
| tt, 1.89 V | 4.89987 | 4.88478 | -0.30 | 1.643 / 1.227 | 0.799 / 0.761 | 1.506 / 1.395 | 3.484 / 3.566 |
| ff, 1.71 V | 5.00960 | 4.97974 | -0.60 | 1.629 / 1.298 | 0.794 / 0.764 | 1.485 / 1.387 | 3.535 / 3.933 |
| ff, 1.89 V | 4.97643 | 4.96749 | -0.18 | 1.701 / 1.353 | 0.793 / 0.764 | 1.483 / 1.386 | 3.839 / 4.166 |

Pairs are given as -40 C / 105 C. The tail figure is the core's supply
current less the reference, as the vco bench reports it.

## 2. Attempt 1: causes, with ideal sources

Held runs of commit 8d5aad2 at 105 C and 1.71 V had ideal sources placed on
the varactor gate references or on the tail gate (pg), as a diagnostic in a
scratch copy of the netlist. The table below gives the results.

| Case | vga (V) | vgb (V) | pg (V) | Tail (mA) | Swing (V) | f (GHz) |
|---|---|---|---|---|---|---|
| ss, as built | 0.772 | 1.424 | 0.961 | 3.127 | 1.202 | 5.03334 |
| ss, gates held at their own levels | 0.772 | 1.424 | 0.961 | 3.127 | 1.202 | 5.03328 |
| ss, gates held 0.1 V lower | 0.672 | 1.324 | 0.961 | 3.126 | 1.207 | 5.04050 |
| ss, gates held, tail gate at 0.88 V | 0.772 | 1.424 | 0.880 | 3.479 | 1.292 | 5.01432 |
| ss, gates held, tail gate at 0.80 V | 0.772 | 1.424 | 0.800 | 3.666 | 1.335 | 5.00562 |
| tt, gates held 0.1 V lower | 0.662 | 1.296 | 1.029 | 3.482 | 1.203 | 4.90387 (4.89068 as built) |
| ff, gates held 0.1 V lower | 0.664 | 1.287 | 1.070 | 3.933 | 1.300 | 4.99178 (4.97974 as built) |

Lowering both gates by 0.1 V raises the hot frequency by 7.2 MHz at ss,
13.2 MHz at tt and 12.0 MHz at ff. A larger swing when hot lowers the
frequency (about 210 MHz per volt of swing at ss), so the fall of the swing
with the coil's Q is not what slows the oscillator when hot. It offsets part
of the slowing instead, which rules out a tank limited by the supply at
every temperature (a larger tail ratio). That variant was not built.

## 3. Attempt 2: gate reference with a steeper fall (commit 9a62322)

The lower reference diode (xmnr) became a low-threshold device of 400 um by
1 um in weak inversion, with its drop multiplied 1.9 times by two kit
resistors (xrra, 279 k, and xrrb, 316 k, from gate to drain and gate to
ground). The gap diode (xmnr2) was widened from 16 to 48 um, so vgb stays
near its old level at ss, -40 C and 1.71 V, where xmpr has only 0.12 V
across it. The gates now fall by about 0.2 and 0.3 V from -40 to 105 C,
where they fell by 0.05 and 0.14 V. `make extract` is LVS clean. The table
below gives the held runs.

| Corner, supply | f at -40 C (GHz) | f at 105 C (GHz) | Move (%) | Swing (V) | vga (V) | vgb (V) | Tail (mA) |
|---|---|---|---|---|---|---|---|
| ss, 1.71 V | 5.06072 | 5.04266 | -0.36 | 1.620 / 1.210 | 0.898 / 0.681 | 1.591 / 1.263 | 3.018 / 3.124 |
| ss, 1.89 V | 5.04045 | 5.03904 | -0.03 | 1.671 / 1.232 | 0.894 / 0.670 | 1.584 / 1.243 | 3.204 / 3.151 |
| tt, 1.71 V | 4.91183 | 4.91018 | -0.03 | 1.607 / 1.204 | 0.859 / 0.645 | 1.527 / 1.203 | 3.343 / 3.481 |
| tt, 1.89 V | 4.89497 | 4.90673 | +0.24 | 1.642 / 1.235 | 0.852 / 0.638 | 1.518 / 1.191 | 3.488 / 3.566 |
| ff, 1.71 V | 5.00515 | 4.99725 | -0.16 | 1.629 / 1.298 | 0.826 / 0.621 | 1.473 / 1.164 | 3.537 / 3.937 |
| ff, 1.89 V | 4.97247 | 4.98749 | +0.30 | 1.700 / 1.354 | 0.820 / 0.617 | 1.466 / 1.154 | 3.839 / 4.166 |

The largest move falls from 0.63 to 0.36 %. The two supplies still differ
by 0.3 to 0.46 % at every corner, because the oscillator slows with supply
when cold (by 0.33 to 0.65 % from 1.71 to 1.89 V) and hardly when hot. A
gate level that follows temperature alone cannot remove that difference, so
any further fall would trade the 1.71 V ramps against the 1.89 V ones.

The bench figures of this commit are given in the table below.

| Bench, corner, temperature | Figure |
|---|---|
| vco, ff, -40 C | vmax_v 1.939, push_ratio 0.966, swing_v 1.630 |
| model, ss | hold_ramp -311.9 mV, osc_drift 0.062 %, preset_error 0.186 %, relock_time 1.432 us |
| model, ff | hold_ramp -80.0 mV, osc_drift 0.407 %, preset_error 0.524 %, relock_time 1.000 us |
| model, tt | no figures, the counted deck's operating point overflowed the varactor model's cosh at xvpb |

The model's four ramps at ss are given in the table below.

| Ramp | Lock (V) | End (V) | Margin (mV) |
|---|---|---|---|
| 1.71 V, cold to hot | 1.093 | 1.508 | -158.0 |
| 1.71 V, hot to cold | 0.506 | 0.292 | -57.9 |
| 1.89 V, cold to hot | 1.243 | 1.559 | -208.7 |
| 1.89 V, hot to cold | 1.662 | 1.293 | -311.9 |

At ff the worst ramp is at 1.89 V from hot to cold (band 6, lock at
1.140 V, end at 1.430 V), and the 1.71 V ramps keep 145 and 239 mV. The
gates now overcorrect at 1.89 V, where the oscillator speeds up by 0.30 %
from -40 to 105 C, and osc_drift turns from -0.37 to +0.41 %. The gate
change moves the band curve along vctrl, so its effect on frequency follows
the band's gain. It overcorrects at low vctrl, where the gain is high, and
undercorrects near the top of the window, where the curve flattens.

The worst ramp at ss starts outside the window. At 1.89 V and 105 C band 6
reads 4.9528 to 5.0526 GHz over the window and only 37 MHz/V between 1.225
and 1.35 V, so the upper lock target that band search accepts lies past the
window before any drift. That figure follows from the band step, the DAC's
mid-code level and the flat top of the hot band curve, and no change of
drift can move it.

## 4. Attempt 3: a milder fall (commit 661eb10)

The lower diode became a standard-threshold device of 100 um by 1 um in
weak inversion, multiplied 1.4 times (xrra 279 k, xrrb 698 k), which gives
about 60 % of the extra fall of attempt 2. The levels at 27 C move back
toward 0.8 and 1.5 V. `make extract` is LVS clean. The table below gives
the held runs.

| Corner, supply | f at -40 C (GHz) | f at 105 C (GHz) | Move (%) | Swing (V) | vga (V) | vgb (V) | Tail (mA) |
|---|---|---|---|---|---|---|---|
| ss, 1.71 V | 5.06099 | 5.03822 | -0.46 | 1.621 / 1.206 | 0.892 / 0.745 | 1.586 / 1.333 | 3.018 / 3.126 |
| ss, 1.89 V | 5.03808 | 5.03466 | -0.07 | 1.669 / 1.227 | 0.872 / 0.737 | 1.561 / 1.318 | 3.209 / 3.151 |
| tt, 1.71 V | 4.91061 | 4.89719 | -0.27 | 1.607 / 1.199 | 0.867 / 0.727 | 1.535 / 1.294 | 3.344 / 3.485 |
| tt, 1.89 V | 4.88896 | 4.89313 | +0.08 | 1.641 / 1.228 | 0.850 / 0.722 | 1.516 / 1.286 | 3.491 / 3.568 |
| ff, 1.71 V | 5.00234 | 4.98407 | -0.37 | 1.629 / 1.297 | 0.849 / 0.719 | 1.497 / 1.272 | 3.536 / 3.938 |
| ff, 1.89 V | 4.96530 | 4.97300 | +0.15 | 1.699 / 1.351 | 0.835 / 0.716 | 1.479 / 1.266 | 3.836 / 4.165 |

The model bench's ramps are given in the table below.

| Corner, ramp | Band | Lock (V) | End (V) | Margin (mV) |
|---|---|---|---|---|
| ff, 1.71 V, cold to hot | 6 | 0.491 | 0.590 | 140.8 |
| ff, 1.71 V, hot to cold | 6 | 0.565 | 0.458 | 108.3 |
| ff, 1.89 V, cold to hot | 5 | 0.624 | 0.502 | 151.6 |
| ff, 1.89 V, hot to cold | 6 | 1.081 | 1.313 | 37.2 |
| ss, 1.71 V, cold to hot | 6 | 1.094 | 1.514 | -164.2 |
| ss, 1.71 V, hot to cold | 6 | 0.507 | 0.198 | -151.9 |
| ss, 1.89 V, cold to hot | 6 | 1.245 | 1.551 | -201.4 |
| ss, 1.89 V, hot to cold | 6 | 1.481 | 1.205 | -131.5 |

The model bench's rows on this commit are given in the table below. At tt
the counted deck's operating point again overflowed the varactor model's
cosh, so tt gave no figures.

| Corner | hold_ramp (mV) | osc_drift (%) | preset_error (%) | relock_time (us) |
|---|---|---|---|---|
| ss | -201.4 | 0.099 | 0.378 | 1.528 |
| ff | 37.2 | 0.073 | 0.339 | 0.981 |

At ss the hot lock point at 1.89 V comes down from 1.662 to 1.481 V, since
the band curve shifts less when hot, but it still lies past the window.

## 5. Outcome

The vco bench figures of this commit are given in the table below.

| Bench, corner, temperature | vmax_v | push_mhz_per_v | kvco_lock_mhz_per_v | push_ratio |
|---|---|---|---|---|
| vco, ff, -40 C | 1.938 | -193.6 | 135.8 | 1.425 |
| vco, ss, -40 C | 1.842 | -180.6 | 104.2 | 1.732 |
| vco, ss, 105 C | 1.797 | -24.5 | 142.0 | 0.173 |
| vco, ss, -40 C, commit 8d5aad2 | 1.831 | -191.3 | 89.7 | 2.132 |

The vco bench at ss and 105 C reads a swing of 0.969 V. Pushing at ss and
-40 C was already unmet before the change and improves from 2.132 to
1.732. At ff and -40 C attempt 2 read vmax_v 1.939 and push_ratio 0.966.

The vco bench of commit 8d5aad2 at ff and -40 C gave no figures, because
its steady start overflowed the varactor model's cosh, and the model bench
of that commit at tt failed in the counted deck in the same way. Neither
failure comes from the gate reference.

Attempt 3 was the best of the three on that core. It raises hold_ramp from -42 to 37.2 mV at ff and from
-315 to -201.4 mV at ss, and osc_drift stays under 0.1 % at both. It
costs osc_pushing at ff and -40 C, which reads 1.425 against 0.966 for
attempt 2 (the value before the change could not be measured). The row
stays unmet for three reasons that a gate level cannot remove:

- The oscillator slows with supply when cold and hardly when hot, so the
  moves at 1.71 and 1.89 V differ by 0.3 to 0.4 % at every corner. The tail
  current rises 4 to 8.5 % from 1.71 to 1.89 V at -40 C and only 1 to 6 %
  at 105 C, and more tail current slows the oscillator.
- The gate levels shift the band curve along vctrl, so the correction is
  large where the gain is high and small near the top of the window, where
  the ramps toward the upper edge need it most.
- At ss and 1.89 V the hot lock point lies past the window before any
  drift, which depends on the band step, the DAC's mid-code level and the
  hot band curve.

A correction that does not follow the band's gain, such as a small varactor
or the bank's plate bias on a level that falls with temperature, and a tail
that stays flat with supply when cold are the next steps.

## 6. Landed core

The landed core has the flat reference in the bias block and its earlier
tail mirror and gate reference. Its figures are those of the clean-clone CI
run given in the README, section 6.
