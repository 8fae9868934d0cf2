# CI time

CI was to spend under 110 CPU minutes (user plus system time of
`/usr/bin/time -v bash .ci/run` on a clean clone) before the OpenROAD flow
exists, under 150 with it, and to finish within 120 minutes when confined to
two cores. The specification aims CI at 30 minutes. Every run below is a
clean-clone run with an empty HOME, and every one ended SIGNOFF OPEN on both
configurations with every fault caught.

## Starting point

The two-core run of 10ad9f5 (`taskset -c 0,1`) took 170.9 minutes and 250.1
CPU minutes, and the loop bench at tt ran past its 40-minute limit
(SIGNOFF FAIL).

## Attempts

| Attempt | Runs | Wall time | CPU time | Kept |
|---|---|---|---|---|
| 1. Shared runs between benches, the settling run at the feedback rate that ends once quiet, the vco, core, divider, bias and DAC benches in fewer decks, the model bench's stages cut, the pfdcp runs shortened, time-outs set from the two-core run (commit f32afa0) | f32afa0, two cores | 69.8 min | 134.1 min | yes |
| 2. KLU in place of the sparse solver in the settling run and the model bench's edge runs, about 15 % less CPU time in those decks (commits fdc64d7 and 0d5c6e0) | e109fba (code of f32afa0), fdc64d7 and 0d5c6e0, two cores, the same day | 40.1, 56.4 and 69.9 min | 76.5, 107.4 and 135.0 min | yes |
| 3. The pfdcp held run shared, so that the 32 temperature-end samples of the slow and fast corners, which run at those corners' own temperatures, reuse the corner's samples (commit 0816b27) | 0816b27, all eight cores, then two cores | 29.5 and 56.3 min | 140.7 and 108.2 min | yes |

Runs of the same code differ by nearly a factor of two in CPU time, so the
attempts cannot be ranked by these figures. On eight cores up to sixteen
ngspice runs share the 8 MB cache, and the same code spent 30 % more CPU time
than on two cores an hour later. Attempt 3 removes 32 of the 113
pfdcp runs and moves no figure (values.csv of the run of 0816b27 is that of
0d5c6e0, line for line).

## Tried and not kept

- A longer largest step in the pfdcp held run. The tt mismatch sample 1
  deck of the CI run of 0d5c6e0, run again with 50, 100 and 200 ps in place
  of 20 ps, took 13.9, 9.6 and 11.0 s against 24.4 s, but its static phase
  moved from 12.00 ps to 7.98, 10.23 and 9.26 ps.
- Reuse of the model bench's decks under the lpf_r1_slip fault. Every deck
  of that bench depends on the filter: the vco decks drive vctrl through it,
  so the lock voltage moves (0.6917 V to 0.6941 V at tt), and the isf, edge
  and counted decks take that voltage or hold the filter.
- Deck keys over only the subcircuits that a deck reaches, so that benches
  with other cell lists share their vco and bias decks. Computed over the
  decks of the CI run of 0d5c6e0, it would save 52 s of the 155 minutes that
  its ngspice runs summed, and was not built.

## Outcome

The two-core run of 0816b27 met the 110 CPU minutes (108.2) and the eight-core
run of the same commit did not (140.7). A two-core run of 855e30a, which
changes only documents, took 39.1 minutes and 75.1 CPU minutes, with the short
deck below at 3.2 to 3.4 CPU s on cores 0 and 1 before and after it. No run
met the 30 minutes of the specification, so the row ci_time stays on
signoff/pending with these figures.

## The machine

The machine of these runs is an 8-core AMD EPYC virtual machine with 8 MB
of shared L3 cache, and its speed changes by more than the attempts do. A
copy of the tt mismatch sample 1 held deck (100 ps largest step) was run on
each core in turn, one core at a time, with nothing else of this project
running but where stated. The table gives its CPU seconds.

| When (2026-12-21) | core 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| about 22:02, with the settling deck below on core 2 | 12.11 | 12.36 | 8.91 | 11.98 | 5.88 | 7.72 | 11.46 | 11.83 |
| about 22:05 | 11.26 | 12.44 | 8.49 | 13.23 | 8.17 | 12.56 | 11.63 | 13.39 |
| about 22:06 | 13.25 | 12.75 | 8.58 | 11.53 | 12.68 | 7.98 | 12.48 | 11.66 |
| 22:10, before the run of 0816b27 on eight cores | 3.25 | 3.35 | 3.16 | 3.32 | 3.26 | 3.32 | 3.70 | 3.45 |
| 22:40, after it | 5.04 | 10.01 | 7.09 | 4.69 | 9.72 | 11.82 | 8.04 | 4.07 |
| 23:37, after the two-core run of 0816b27 | 3.32 | 3.36 | 3.34 | 3.19 | 3.21 | 3.36 | 3.38 | 3.46 |

The tt settling deck of the CI run of 0d5c6e0 took 318.7 CPU s alone on
core 2 at 21:39, 306.5 and 208.6 s when run on cores 2 and 3 at once at
21:45, and 242.5 s on core 2 at 21:58, against 159.8 s in the rusage runs
behind the settling-speed attempts earlier the same day.
