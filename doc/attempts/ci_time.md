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

## Shared runs removed and the quiet stop lengthened

The shared runs of attempts 1 and 3 were removed, because benches share no
results, and the settling run's quiet check was made to wait one natural
period of the loop. Each bench below was run alone with
`signoff sim signoff/koupresetpll.toml BENCH --corner C -j 2` on two cores
while other work ran on the remaining six, before (52a49f9) and after
(64e1167). The loop bench of 52a49f9 at tt ran after the model bench at tt,
so it copied the model stage and the probe run from it as CI did. Each
settling figure is ngspice's own CPU time of the deck as the bench prints it,
but the tt figure before, which is the deck of that run run again alone with
signoff's start-up file. Whole benches give user plus system time.

The settling runs' CPU time and length are given below.

| Corner | Before | After | Stop after the release, before and after | Quiet span after |
|---|---|---|---|---|
| tt | 82.6 s | 132.7 s | 1.071 us, 1.775 us | 140 cycles (natural frequency 1.12 MHz) |
| ss | 88.6 s | 179.0 s | 1.172 us, 2.164 us | 185 cycles (0.846 MHz) |
| ff | 98.1 s | 135.4 s | 0.968 us, 1.551 us | 121 cycles (1.30 MHz) |

The whole benches are given below.

| Bench | Before | After | Note |
|---|---|---|---|
| loop at tt | 281.7 s | 353.9 s | the model stage (19.0 s) and the probe run (44.0 s) now run in the bench |
| model at tt | 210.5 s | 203.8 s | every figure the same, nothing read from another bench |
| pfdcp at ss, 16 samples | 192.6 s | 276.4 s | signoff sim runs every row's conditions at the asked corner, so both runs hold a 105 C set at ss, copied before and simulated after (75.7 s of ngspice) |

CI runs the pfdcp bench's 105 C set only at ff and its -40 C set only at ss,
the ends other than the corners' own, so it runs the same decks as before.
Removing the shared runs therefore adds the loop bench's model stage and
probe run at each corner, about 1 CPU minute each, and the longer quiet
stop adds about 3 CPU minutes over the three corners.

## Clean-clone runs

The table below gives CI's time in the clean-clone runs of
`/usr/bin/time -v bash .ci/run` with an empty HOME on 2026-12-21. CPU time is
user plus system time. The first four runs were made on one 8-core machine.
Both runs of the second and third rows shared it with each other, and the
first with bench runs on the other six cores, so their CPU times are higher
than on an idle machine (the loop's ten-cycle transistor run took 605 s on a
core of its own and 1103 s in the run of fe6d1c4). The runs of f32afa0,
e109fba, fdc64d7, 0d5c6e0 and 0816b27 had their machine to themselves,
confined to two of its eight cores but for the first run of 0816b27, which
had all eight. The last five ran on another 8-core machine (AMD EPYC, 8 MB of
shared L3 cache). e109fba differs from f32afa0 only in the README, so the
drop from 134.1 to 76.5 CPU minutes is the machine's. fdc64d7 differs from
e109fba only in the solver of two decks and in its documents, yet every
bench that it left as it was (the pfdcp samples, divider, bias and dac)
took 50 to 60 % longer in its run, an hour later on the same machine, and
0d5c6e0, which adds two inverters to the model bench's edge runs, took 26 %
more CPU time again, two hours later. CPU time on this machine therefore
varies by that much from run to run: one short deck, run on each core in
turn while nothing else of this project ran, took from 3.2 to 13.4 CPU s
within one hour (section "The machine", below, with the speed before,
between and after the two runs of 0816b27).

| Commit | Cores | Wall time | CPU time | Verdict |
|---|---|---|---|---|
| 10ad9f5 | 2 (taskset -c 0,1) | 170.9 min | 250.1 min | SIGNOFF FAIL, the loop bench at tt past its 40-minute limit |
| fe6d1c4 | 6 (taskset -c 2-7) | 71.2 min (CI wall time 4269 s) | 283.1 min | SIGNOFF OPEN on both configurations |
| d26dd91 | 2 (taskset -c 0,1) | 129.7 min (CI wall time 7777 s) | 241.0 min | SIGNOFF OPEN on both configurations, no bench timed out, every figure as in the run of fe6d1c4 |
| f32afa0 | 2 (taskset -c 0,1), machine otherwise idle | 69.8 min (CI wall time 4183 s) | 134.1 min | SIGNOFF OPEN on both configurations, no bench timed out, every fault caught |
| e109fba | 2 (taskset -c 0,1) of the AMD EPYC machine, otherwise idle | 40.1 min (CI wall time 2401 s) | 76.5 min | SIGNOFF OPEN on both configurations, no bench timed out, every fault caught, every figure as in the run of f32afa0 |
| fdc64d7 | 2 (taskset -c 0,1) of the AMD EPYC machine, otherwise idle | 56.4 min (CI wall time 3382 s) | 107.4 min | SIGNOFF OPEN on both configurations, no bench timed out, every fault caught, every figure as in the run of e109fba but two final errors of the settling run at ss |
| 0d5c6e0 | 2 (taskset -c 0,1) of the AMD EPYC machine, otherwise idle | 69.9 min (CI wall time 4187 s) | 135.0 min | SIGNOFF OPEN on both configurations, no bench timed out, every fault caught, every figure as in the run of fdc64d7 but the jitter in its fourth digit |
| 0816b27 | all 8 of the AMD EPYC machine, otherwise idle | 29.5 min (CI wall time 1766 s) | 140.7 min | SIGNOFF OPEN on both configurations, no bench timed out, every fault caught, every figure as in the run of 0d5c6e0 |
| 0816b27 | 2 (taskset -c 0,1) of the AMD EPYC machine, otherwise idle, run after the one above | 56.3 min (CI wall time 3369 s) | 108.2 min | SIGNOFF OPEN on both configurations, no bench timed out, every fault caught, every figure as in the run of 0d5c6e0 |
| 855e30a (0816b27 with documents only changed) | 2 (taskset -c 0,1) of the AMD EPYC machine, otherwise idle, the short deck at 3.2 to 3.4 CPU s on both cores before and after | 39.1 min (CI wall time 2345 s) | 75.1 min | SIGNOFF OPEN on both configurations, no bench timed out, every fault caught, every figure as in the run of 0816b27 |
| a3e7f7c (the OpenROAD flow, the C driver's bring-up, the logic in the transistor run, the steady start, the quiet span of one natural period, no shared runs) | 2 (taskset -c 0,1) of the AMD EPYC machine, nothing else of this project running | 56.3 min (CI wall time 3377 s) | 107.9 min | SIGNOFF OPEN on both configurations, no bench timed out, every fault caught; the flow rows met and the rows that moved are given in the README's results |
| cfb6714 (a3e7f7c with the register addresses in the control package) | all 8 of the AMD EPYC machine, nothing else running | 20.6 min (CI wall time 1230 s) | 113.5 min | SIGNOFF OPEN on both configurations, no bench timed out, every fault caught, values.csv equal to that of a3e7f7c |

The time that the ngspice runs of each part took, summed over its runs, is
given below for the runs of f32afa0, e109fba, fdc64d7, 0d5c6e0 and 0816b27
(8 and 2 cores). The PLL's spec check took 48.3, 26.6, 37.7, 51.5, 13.7 and
43.1 minutes and its faults 19.8, 12.3, 17.0, 17.0, 14.4 and 11.5. The sums
exceed the CPU time, because up to four runs shared two cores, and up to
sixteen shared eight.

| Part | f32afa0 | e109fba | fdc64d7 | 0d5c6e0 | 0816b27, 8 cores | 0816b27, 2 cores |
|---|---|---|---|---|---|---|
| loop bench, 3 corners: transistor runs | 27.4 | 18.3 | 22.8 | 31.8 | 24.0 | 19.2 |
| loop bench, 3 corners: settling runs | 20.8 | 14.3 | 19.0 | 21.5 | 17.9 | 13.2 |
| model bench, 3 corners | 36.5 | 12.7 | 18.2 | 28.0 | 29.9 | 29.2 |
| lpf_r1_slip fault (the model bench at every corner) | 24.9 | 15.2 | 21.4 | 21.2 | 25.0 | 14.7 |
| pfdcp bench (113 runs, 81 of them simulated from 0816b27 on) | 22.5 | 13.2 | 21.5 | 27.4 | 23.3 | 19.7 |
| cp_replica_slip fault | 11.4 | 7.1 | 9.2 | 9.7 | 10.3 | 6.8 |
| vco bench, 6 conditions | 9.7 | 5.0 | 6.4 | 11.8 | 15.5 | 16.4 |
| divider, dac, bias, buf and core benches | 5.6 | 3.9 | 6.6 | 5.8 | 9.5 | 3.3 |

CI finishes within the 120 minutes a landing gets on two cores, with 50
minutes to spare in the slowest of the four two-core runs on the AMD EPYC
machine, and within the 150 CPU minutes aimed at with the flow in every run
but the one of 0816b27 on eight cores (140.7 minutes), where sixteen runs
shared the 8 MB cache. It met the 110 CPU minutes aimed at before the flow
in the two-core runs of e109fba, fdc64d7, 0816b27 (108.2 minutes) and
855e30a (75.1 minutes) and
missed it in that of 0d5c6e0 and in the eight-core run of 0816b27, and it
misses the 30 minutes that the specification aims at (signoff/pending,
ci_time, with its three attempts above). The model bench alone took 4.93, 4.75 and 4.81
CPU minutes at tt, ss and ff on two cores of the idle machine (`make bench
BLOCK=model` at e109fba, and at ff again with the edge runs on KLU, which
took 12 s off), within the 5 aimed at. Every row kept its verdict.

## Flat tail reference

The clean-clone run of 30f38e6 on 2026-12-22, on all eight cores with an
empty HOME, took 22.9 minutes of wall time and 118.2 CPU minutes (6935.3 s
user and 158.4 s system), against 20.6 and 113.5 for cfb6714 on the same
machine. It adds the start-up bench, the model's hold-ramp bench points and
the bias bench's four ends of the flat reference. It ended SIGNOFF FAIL on
one stale pending row, which the next commit removed.

## Reference and feedback drive in the pfdcp bench

The pfdcp bench now drives fb from div4 and ref through a kit clkbuf_1, with
the count divider, the three retiming flip-flops and the reference divider as
loads, and a short phase run before its held runs. Its decks hold about 400
transistors against about 170 before. Run alone with `signoff sim
signoff/koupresetpll.toml pfdcp --corner tt --samples 16` on all eight cores,
the bench took 5.9 CPU minutes at 7bed7f3 (6.7 s a sample) and 18.2 at the
first version of the new bench (21.3 s a sample). Two cuts took that to 13.0
(about 15 s a sample): mismatch samples run without the solo cycles, which
only the nominal run's pump currents read, and the null comes from two
cycles either side of zero in place of three. The second cut moved the worst
samples from 21.3, 36.8, 54.6, 13.6 and 12.2 ps to 22.5, 37.5, 48.9, 10.9 and
12.3 ps at tt, ss, ss and -40 C, ff and ff and 105 C, because the line now
takes one cycle in each state of the reference divider on ref, where it took
two in one state (design failures, section 10). A larger step in the phase run was
tried and not kept: 50 ps in place of 20 ps moved fb's measured advance on
ref by 22 ps. The fast reference's held runs take the null cycles alone.

The clean-clone run of f93c65b on 2026-12-23, confined to two cores
(`taskset -c 0,1`) of the AMD EPYC machine with an empty HOME, took 72.8
minutes of wall time and 142.0 CPU minutes (8329.8 s user and 192.9 s
system), SIGNOFF OPEN on both configurations, no bench timed out and every
fault caught. The spec check took 3076 s and the faults 1049 s. The ngspice
runs of the pfdcp bench took 19.6 CPU minutes over 81 runs and those of the
cp_replica_slip fault 11.3 over 48, by each run's rusage. It is within the
120 minutes and the 150 CPU minutes, with 8 CPU minutes to spare.

The clean-clone run of 3c369b9, which takes the fast reference's held runs
over the null cycles alone, run the same way later that day, took 65.8
minutes and 128.8 CPU minutes (7548.4 s user and 178.6 s system), with the
spec check at 2837 s and the faults at 885 s, and its values.csv equals that
of f93c65b. Its pfdcp runs took 17.3 CPU minutes and those of the fault 9.8.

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
