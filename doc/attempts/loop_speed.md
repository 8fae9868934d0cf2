# Speed of the loop bench

`make loop CORNER=tt` draws and extracts the oscillator core, then runs the
loop bench with 40 reference cycles on transistors. The bench runs its model
stage, then the probe run, then the transistor run beside the settling run.
The transistor run simulates pll_top with every analog block as transistors
and the extracted core (546 MOSFETs and 4 varactors, 50 more MOSFETs in the
bench's kit buffers, 3433 equations) on 4 ps steps for 266.4 ns, which is
41.6 reference cycles. The aim is `make loop CORNER=tt` in under 10 minutes
on an idle 8-core machine. Every run below was made on 2 cores of the 8-core
machine of 2026-12-22 while other work ran on the rest, and each candidate
was timed back to back with its baseline or beside it.

## 1. Starting point

The ten-cycle run of the starting point is `LOOP_CYCLES=10 signoff sim
signoff/koupresetpll.toml loop --corner tt --out build/loop_tt -j 2` at
commit ee82fc9, which took 200 s and 285 CPU s. Its stages, read from the
bench's progress log, are given below.

| Stage | Wall time | ngspice runs |
|---|---|---|
| signoff's extraction and LVS of the core | 5 s | none |
| model stage | 21 s | 11, one after the other |
| probe run | 33 s | 1 (15.2 ns) |
| transistor run, with the settling run beside it | 140 s (settling run 84 s) | 2 (74.4 ns and 1.07 us) |
| model comparison and the bench's own Python | about 1 s | none |

## 2. Where the time goes

### 2.1 Stages

The transistor run is the only stage that grows with the cycle count. In the
40-cycle run of ee82fc9 (`LOOP_CYCLES=40 signoff sim
signoff/koupresetpll.toml loop --corner tt --out build/base_tt40 -j 2`) it
took 471 CPU s of the bench's 529 s, so it holds 89 % of the wall time. The
model stage took 19 s, the probe run 31 s and the settling run 88 s beside
the transistor run. `make loop` adds the package check, the layout and the
extraction (10 s together).

Only the model stage holds runs that could go side by side. Its two probe
bands, the DAC levels beside the gain pair, and the pump beside the filter
deck would save about 6 s, because each of those runs takes 1 to 6 s. The
probe run needs the code, trim and tank common mode of the whole model
stage, and the transistor run needs the sign of the probe's release error,
so these stages must run one after the other. The settling run already runs
beside the transistor run and ends first. No scheduling change was made.

### 2.2 Inside the transistor run

Copies of the tt transistor deck of the starting point were run with
ngspice's `rusage everything` and signoff's start-up file
(SPICE_USERINIT_DIR set to a copy of the spice folder of build/loop_tt). The
table below gives a 20 ns copy on the sparse solver and on KLU, run side by
side.

| Figure | Sparse solver | KLU |
|---|---|---|
| Time points, rejected | 5044, 0 | 5044, 0 |
| Newton iterations | 17908 (3.55 a point) | 17911 |
| Transient time | 36.07 s | 30.95 s |
| Device load | 24.86 s (69 %) | 22.05 s (71 %) |
| Matrix factor | 5.61 s (16 %) | 3.51 s (11 %) |
| Matrix solve | 2.50 s (7 %) | 1.05 s (3 %) |
| Truncation error check | 0.83 s (2 %) | 0.86 s (3 %) |
| Parsing, subcircuit expansion and operating point | 3.3 s | 2.9 s |

Every step is the 4 ps largest step. The run takes 1600 time points a
reference cycle, plus about three after each breakpoint of the sources, and
the truncation check never rejects a point. Device load costs about 2.3 us a
transistor and iteration.

### 2.3 Blocks

The transistors of each part of the deck are listed below. Copies of the
20 ns deck with one part removed were run beside the full copy, only as a
diagnostic.

| Part | MOSFETs | Device load saved without it |
|---|---|---|
| feedback divider chain (cml_div2, two tspc_div2, div4) | 127 | |
| retiming flops and gates | 104 | |
| charge pump | 67 | |
| DAC | 63 | 8 % |
| PFD | 54 | |
| count divider (div4) and reference divider (tspc_div2) | 54 and 19 | 16 to 23 % |
| bench buffers (five buf_4) | 50 | |
| bias | 29 | |
| oscillator core | 22 and 4 varactors | |
| output buffer (cml_buf) | 7 | within the noise |

The same copy varied by 5 % or more between runs, so the shares can only be
read as following the transistor count. No single block dominates.

## 3. Attempts

Each attempt was judged against the ten-cycle run: the held frequency must
move by less than 20 ppm, the phase errors by less than 1 ps, and every
printed figure by no more than the noise of its last digit.

| Attempt | Runs | Time | Figures | Kept |
|---|---|---|---|---|
| 1. KLU in the probe and transistor runs (commit b6eadd7) | the 20 ns copy on two cores, swapped between two pairs, and ten-cycle benches at tt, ss and ff and a 40-cycle bench at tt, each back to back with ee82fc9 | 14 % less CPU in the copies, the factor and solve times halved, and 15, 27, 1 and 18 % less in the transistor runs of the benches | held frequency 0.003 ppm, last phase error 0.003 ps, runs apart 0.004 ps, settling run's final frequency error 0.005 ppm and final phase error 0.002 ps (ss), model error 0.002 %, no cycle of any sequence by 0.1 ps | yes |
| 2. Largest step of 5 ps, or of 20 ps with the truncation check choosing the step | 20 ns copies of the tt deck | 20 % and 71 % fewer time points, 15 % and 62 % fewer iterations | held frequency -683 ppm and -22900 ppm | no |
| 3. ngspice's bypass with reltol 1e-4 | 20 ns copy of the tt deck | 4 % more time points (123 rejected), 13 % more iterations | held frequency -108 ppm (bypass alone -246 ppm) | no |

The benches of attempt 1 were `LOOP_CYCLES=10 signoff sim
signoff/koupresetpll.toml loop --corner CORNER --out build/klu_CORNER10 -j 2`
at b6eadd7 and the same command into build/base_CORNER10 at ee82fc9, at tt,
ss and ff, and the same pair with LOOP_CYCLES=40 at tt (build/klu_tt40 and
build/base_tt40). The copies of attempts 2 and 3 are the transistor deck of
build/loop_tt cut to 20 ns, with `tran 4p 2e-8 0 5p` or `tran 4p 2e-8 0
20p`, or with `bypass=1 reltol=1e-4` added to its options line.

KLU left every other printed figure unchanged at every corner, and a
known-answer test in tests/ holds the eight runs. The model bench reads its
release phase from the same probe run, and it printed the same 54 figures at
tt on both solvers (`signoff sim signoff/koupresetpll.toml model --corner tt
--out build/model_klu -j 2` with the bench of b6eadd7, and into
build/model_base with the bench of ee82fc9). At ss the two benches took
233 s and 157 s back to back, and at ff 198.5 s and 198.3 s, so the time of
a single run carries the machine's drift.

The step cannot grow. The trapezoidal rule lowers a simulated LC frequency
by about (2 pi f h)^2/12, which is 1300 ppm at 5 GHz and 4 ps, so any other
largest step moves the held frequency by hundreds of ppm. Because no point
is rejected at 4 ps, the truncation settings (trtol, reltol, chgtol) do not
set the step either.

## 4. Outcome

The 40-cycle bench took 529 s at ee82fc9 and 437 s with KLU (build/base_tt40
and build/klu_tt40, back to back), with transistor runs of 471 and 388 CPU s.
The KLU run costs 9.3 CPU s a simulated reference cycle. `make loop
CORNER=tt` was then run twice at b6eadd7, each time with an empty
build/spice-shared. The table below gives both runs.

| Run | Wall time | CPU time | Transistor run, CPU time | CPU s a reference cycle |
|---|---|---|---|---|
| first, from 03:37 UTC | 538 s (9.0 min) | 642 s | 476 s | 11.4 |
| second, from 03:50 UTC | 527 s (8.8 min) | 622 s | 451 s | 10.8 |

Both runs meet the 10-minute aim, and the 40-cycle bench of ee82fc9 would
have met it too on the same day, so the machine's speed counts for more than
the cut. The transistor run bounds `make loop`. At 1600 steps a cycle, 3.55
Newton iterations a step and about 600 transistors, the load of the BSIM4
devices takes 70 % of its time, and no option left lowers a count without
moving the figures. On the 8-core machine idle, `make loop` is expected to
take 7.5 to 9 minutes at the speeds measured here. When that machine ran
twice as slowly as the fastest runs here, as it did on 2026-12-21, `make
loop` will take about 15 minutes.
