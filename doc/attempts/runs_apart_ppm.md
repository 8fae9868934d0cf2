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
16.5 mV and 25.7 ps of runs apart in phase.

## Attempt 2: anchor at the held vctrl

The varactor wells move vctrl off the DAC's level on int as the core starts
(-1.0 mV at tt, -13.0 mV at ss, +14.4 mV at ff at the release), and the
settling run's curve pairs the held frequency with the level on int. The
curve was anchored at the preset voltage from the held vctrl along the
band's gain (commit a373abd). The table below gives the loop bench with it.

| Corner | runs_apart_ppm | runs_apart_mv | runs_apart_ps | locked |
|---|---|---|---|---|
| tt | 567 | 15.5 | 29.5 | 1 |
| ss | 469 | 18.0 | 14.2 | 1 |
| ff | 1171 | 19.2 | 56.1 | 0 |

The wells' offset returns over more than 75 ns in the transistor run, and
the settling run has no wells, so the moved anchor started the stand-in
away from the transistor oscillator. At ff it lost lock, and the change was
not kept (commit 3fa4433).

## Attempt 3: stand-in fb edge

In the tt runs the transistor divider's fb edge takes 302 ps from 10 to 90 %
and the stand-in's 78 ps, and the settling run's dn pulses are 35 to 40 ps
longer at the same measured phase error, which gives the settling run more
pump charge and the lower vctrl. A copy of the tt settling deck with the
stand-in's fb edge slowed to 357 ps (12 k into the fb load) read 975 ppm and
44.0 mV over the same cycles, so the edge's slew alone is not the cause, and
the change was not kept.

## Outcome

The table below gives the loop bench with the final steady start and the
anchor at the preset voltage (signoff sim signoff/koupresetpll.toml loop at
each corner, commit 3fa4433 for tt and ff and 5f0c503 for ss).

| Corner | runs_apart_ppm | runs_apart_mv | runs_apart_ps |
|---|---|---|---|
| tt | 635 | 14.7 | 30.9 |
| ss | 406 | 13.4 | 4.5 |
| ff | 863 | 20.5 | 39.9 |

The row misses at every corner and is on signoff/pending with these
figures. In the tt run of attempt 2, at the same vctrl the two oscillators
agree within about 300 ppm in the first cycles and within 10 ppm from the
eighth, so the difference is mostly vctrl. It comes from the pump charge of the first cycles and the
wells' offset on vctrl, both of which lie in the settling run's behavioural
oscillator and divider, which this work did not change.
