# relock_time: attempts

The row holds relock from standby to 50 ppm at 2 us from the worst stored
code. From a code calibrated at the same temperature and supply the model
relocks in 1.17 us at tt, 1.48 us at ss and 1.01 us at ff (bias start,
DAC settling of the C1 plate, one reference period and the settling model
from the measured release phase). From a code calibrated at the other end of
temperature and supply the loop never settles.

## Attempt 1: settling from the cross-case preset error

The preset error of the cross cases is 5 to 7 % (see preset_error.md). The
band curve moved by that error does not reach 5.0 GHz inside the 0.35 to
1.35 V window, so vctrl rails and the settling model reports its run length
(2.56 us) as a lower bound. No pump trim or loop setting can recover a
frequency that the band does not cover.

## Attempt 2: faster parts of the relock

Bias start (0.07 to 0.08 us) and DAC settling (0.20 to 0.27 us) leave more
than 1.6 us for settling, which the own-condition case uses in 0.79 to
1.12 us. Shortening them would not help the cross case.

## Attempt 3: counting at relock

A band check at relock needs at least one 256-cycle window (3.3 us) and then
new calibration windows, so it cannot fit in 2 us.

## Result

The row fails for the same reason as preset_error and needs the same change
of the oscillator's drift with temperature and supply.

## Attempt 4: flat tail reference

With the flat reference of doc/attempts/tail_flat.md, the clean-clone CI run
of 4bd785c read relock_time 2.94 us at tt and 3.01 us at ss, both from a code
stored at the other end, which still does not settle within the model's 400
reference cycles, against 0.99 and 1.23 us at the own condition. On the
redesigned core that did not land, ff read 0.99 us and ss still 3.01 us from
the cold-stored code. The row stays on signoff/pending.
