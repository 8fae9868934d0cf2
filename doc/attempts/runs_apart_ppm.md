# Frequency agreement of the transistor and settling runs

The own row runs_apart_ppm holds the largest difference of the cycle-averaged
oscillator frequency of the loop bench's transistor run and settling run, at
most 100 ppm over their common cycles. Each cycle's frequency is N over the
fb period, and each cycle's vctrl is averaged over the same period
(runs_apart_mv). The settling run keeps the PFD, pump, filter and DAC as
transistors, with a behavioural oscillator that follows the band's measured
curve moved through the probe run's held frequency.

## Starting point

The review of the CI-time landing measured 611 ppm (tt) and 810 ppm (ss)
between the two oscillators at the same vctrl, with vctrl 22.7 and 25.6 mV
apart, while the held frequency was read on a core still drifting by about
3 ppm/ns.

## Attempt 1: steady start

The core's slow nodes start at their oscillating values in the probe and
transistor runs, so the held frequency is read on a settled core. The loop
bench at tt (first steady start, one 24 ns bypassed run) gave 566 ppm,
16.5 mV and 25.7 ps of runs apart in phase. At the same vctrl the two
oscillators then agree within 300 ppm in the first cycles and within 10 ppm
from the seventh, so most of the difference is vctrl.

## Attempt 2: anchor at the held vctrl

The varactor wells pull vctrl below the DAC's level on int while the core
starts (1.0 mV at tt, 13.0 mV at ss), and the settling run's curve had paired
the held frequency with the level on int. The curve is now anchored at the
preset voltage from the held vctrl along the band's gain. The table below
gives the loop bench with the final steady start.

| Corner | runs_apart_ppm | runs_apart_mv | runs_apart_ps | held vctrl offset |
|---|---|---|---|---|
| tt | 567 | 15.5 | 29.5 | -1.0 mV |
| ss | 469 | 18.0 | 14.2 | -13.0 mV |
| ff | FF_PPM | FF_MV | FF_PS | FF_OFFSET |

The tt figures come from the run before the final start values, whose held
drift was 48.5 ppm.

## Attempt 3: stand-in fb edge

In the tt runs the transistor divider's fb edge takes 302 ps from 10 to 90 %
and the stand-in's 78 ps, and the settling run's dn pulses are 35 to 40 ps
longer at the same measured phase error, which gives the settling run more
pump charge and the lower vctrl. A copy of the tt settling deck with the
stand-in's fb edge slowed to 357 ps (12 k into the fb load) read 975 ppm and
44.0 mV over the same cycles, so the edge's slew alone is not the cause, and
the change was not kept.

## Outcome

The row misses at every corner and is on signoff/pending with the best
figures. The remaining difference is the pump charge of the first cycles and
the wells' pull on vctrl, which recovers over more than 75 ns in the
transistor run and is absent from the settling run. Both lie in the settling
run's behavioural oscillator and divider, which this work did not change.
