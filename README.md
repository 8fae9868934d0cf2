# koupresetpll

koupresetpll is a 5.0 GHz LC charge-pump PLL on SKY130 that clocks the
transmitter of a 10 Gb/s serial link. It multiplies a 156.25 MHz reference by
32 and drives a half-rate differential clock into the serializer, from one
1.8 V supply (1.71 to 1.89 V) over -40 to 105 C. Its technique is direct
frequency presetting, after *A fractional-N frequency synthesizer-based
multi-standard I/Q carrier generation system in 0.13 um CMOS* (Journal of
Semiconductors 32(6), 2011), section 2.2. A 4-bit MIM bank code and a 6-bit
preset DAC code put the oscillator near 5.0 GHz before the loop closes, and
the feedback dividers and PFD are then released on a reference edge, so the
loop only removes the residual error. The control logic pll_ctrl finds the
codes by counting the oscillator, keeps them in a table across standby, and
detects lock and loss of lock.

## 1. Block diagram

Every analog block is a hand-written SPICE subcircuit in circuits/, one block
a file. The levels above the leaves (vco, divchain, retime, pll_top) are in
circuits/pll_top.spice. The control logic is SystemVerilog in rtl/.

```
              +-----+ up,dn +----+ cp  +-----+ vctrl +------------+     +---------+
 ref -------->| pfd |------>| cp |---->| lpf |------>| vco_core   |====>| cml_buf |==> ck_p, ck_n
 156.25 MHz   +-----+       +----+     +-----+       | + coil_pi  |     +---------+    5.0 GHz
   |             ^ fb          ^ ib_cp    ^ int      +------------+
   |             |             |          |             ||     ^ b3..b0
   |          +------+     +------+    +-----+          ||     |
   |          | div4 |     | bias |    | dac |<-- code5..code0, preset_r
   |          +------+     +------+    +-----+          ||
   |             ^ 625 MHz                              ||
   |          +-----------+   +-----------+   +----------+
   |          | tspc_div2 |<--| tspc_div2 |<--| cml_div2 |
   |          +-----------+   +-----------+   +----------+
   |          fb --> div4 --> cnt_clk 39.0625 MHz ---------------+
   |                                                             v
   +--> tspc_div2 --> clk 78.125 MHz (runs in standby too) --> pll_ctrl <--> APB (pclk)
   |                                                             |
   +--> retime (kit flip-flops on ref) <-- rst_fb, preset, cp_en +
```

The ports of pll_top are listed below. pll_ctrl drives band, code, preset,
rst_fb, cp_en, pwr_en and the pump trim, and its own ports are in the control
logic document (doc/control_logic.rst).

| Port | Direction | Description |
|---|---|---|
| ref | in | 156.25 MHz reference, CMOS levels |
| ck_p, ck_n | out | 5.0 GHz differential clock into the serializer (60 fF a side) |
| fb, cnt_clk, clk | out | feedback clock, count clock (fb/4), logic clock (ref/2) |
| vctrl | out | control voltage, for observation |
| b3..b0 | in | oscillator band, a 1 switches a MIM unit in (higher code, lower frequency) |
| code5..code0 | in | preset DAC code on the C1 plate, 0.36 to 1.17 V at 1.71 V and up to 0.42 to 1.34 V at 1.89 V (the span follows vdd) |
| preset | in | DAC current and R_T onto the C1 plate; the DAC draws no current while it is low |
| rst_fb | in | holds PFD, tspc_div2 and div4 in reset |
| cp_en | in | lets the charge pump drive vctrl; while it is low the PFD is held clear and vctrl holds (the pump's currents run whenever pwr_en is high) |
| pwr_en | in | bias, pump currents, oscillator, CML divider and buffer on |
| icp1, icp0 | in | pump trim, 00 x0.7, 01 x1 (200 uA), 10 x1.4, 11 x2 |
| vdd, vss | supply | 1.8 V and ground |

rst_fb, preset and cp_en enter reset, preset or pump-off at once and leave it
on the next reference edge, through kit flip-flops clocked by ref. The
divider's reset state makes the first feedback period 6 oscillator cycles
short, which offsets the flop delay and the divider latency at tt.

## 2. Results

The figures below come from the clean-clone CI run of commit 0816b27 on
2026-12-21 (.ci/run with an empty HOME on 2 cores of an otherwise idle 8-core
machine, 3369 s, ending SIGNOFF OPEN for both configurations with every
failing item on signoff/pending), read from its build/signoff/koupresetpll/spec
and build/signoff/vco_core/spec, whose values are those of the run of 0d5c6e0
line for line. They are those of the CI runs of f32afa0,
e109fba and fdc64d7 but the jitter, which moved in its fourth digit when the
edge runs took the divider chain as drawn (doc/failures.rst). Every row keeps the verdict it had in the CI runs of fe6d1c4 and
d26dd91, and the figures that the cuts for CI time moved are listed in
section 5. Every bench of the PLL simulates the drawn
oscillator core as extracted from its layout (capacitance only, parallel
fingers merged, doc/layout.rst), and every other block from its schematic
(transistors with junction areas and estimated wire loads). A row marked
model comes from the loop equations fed by block simulations at the same
corner. The jitter figure is an estimate from simulated sensitivities and
device noise (doc/jitter.rst), because ngspice has no periodic noise analysis
and its devices are silent in transient.

| Row | Limit | Figure | Where | Source | Status |
|---|---|---|---|---|---|
| osc_fmin, osc_fmax, osc_overlap | at most 4.875 GHz, at least 5.125 GHz, at least 25 % | 4.700 GHz, 5.381 GHz, 65.0 % | worst at tt and -40 C, ff and 105 C, ss and -40 C | extracted core, bench vco | met |
| core_swing (vco_core) | at least 0.9 V | 1.032 V | ss and 105 C | extracted core with the coil model, bench core | met |
| osc_device_voltage (own) | at most 1.95 V | 1.970 V | ff and -40 C | extracted core, bench vco | missed, on signoff/pending |
| osc_pushing (own) | at most 1 | 1.67 (1.30 to 1.67) | ss and 105 C | extracted core, bench vco | missed, on signoff/pending |
| loop_bandwidth, phase_margin | 2 to 6 MHz, at least 50 deg | 2.54 to 3.55 MHz, 57.8 deg or more | tt, ss, ff | model with the extracted core, bench model | met |
| jitter, jitter_stretch | at most 1.5 ps at ss (1.1 stretch) | 1.03 ps (1.64 ps at tt, 2.69 ps at ff) | ss | model estimate with the extracted core, bench model | met |
| preset_error | at most 1 % | own condition -0.14 %, +0.11 %, -0.22 % (tt, ss, ff); calibrated at one temperature and supply end and preset at the other, 2.0 % (ff) to 3.3 % (ss) | tt, ss, ff | model with the extracted core, bench model | missed, on signoff/pending |
| relock_time | at most 2 us | across the ends not settled, lower bounds 2.86 to 3.02 us; own condition 0.98 to 1.36 us | tt, ss, ff | model with the extracted core, bench model | missed, on signoff/pending |
| cold_start_time | at most 100 us | 95.3 us (82.2 us at tt and ff) | ss | model with the extracted core, bench model | met |
| reference_spur, reference_spur_stretch | at most -40 dBc at ss (-45 stretch) | -76.1 dBc | ss | extracted core's gain, bench pfdcp | met |
| static_phase_error | at most 60 ps with mismatch | 24.0 ps | ss, sample 3 | schematic, bench pfdcp | met |
| static_phase_temp_ends, static_phase_temp_ends_hot (own) | at most 60 ps, 16 samples, ss at -40 C and ff at 105 C | 27.1 ps | ss at -40 C, sample 5 | schematic, bench pfdcp | met |
| power | at most 36 mW at tt | 19.2 mW | tt | extracted core, transistor run of bench loop | met |
| lock_typical, lock_corners | 1 | 1 | tt, ss, ff | extracted core, transistor and settling runs of bench loop | met |
| model_agreement | at most 20 % | 9.0 %, 4.8 %, 14.6 % (tt, ss, ff) | tt, ss, ff | model against the transistor run, bench loop | met |
| logic_bench, logic_reset | 0 failed cases, 0 unknown outputs | 0 of 22, 0 | tt | cocotb and Icarus, bench logic | met |
| logic_setup_slack, logic_hold_slack, logic_route | | | | OpenROAD flow | not built yet |
| dac_span_low, dac_span_high, dac_reach, dac_off, dac_monotonic (own) | 0.35 to 1.35 V, code 63 at least 1.14 V, at most 1 uA off, steps above 0.01 LSB | 0.364 V, 1.331 V, 1.165 V, 0.54 uA, 0.94 LSB | every corner at both temperature ends | schematic, bench dac | met |
| divider_ratio_low, divider_ratio_high, bias_start, buf_swing, buf_duty, buf_tail_margin (own) | ratio 32, at most 0.2 us, at least 0.6 V, 48 to 52 %, at least 0 mV | 32, 0.106 us, 0.896 V, 49.9 %, 143 mV | every corner (bias at both temperature ends) | schematic, benches divider, bias and buf | met |

The drawn core's own checks in signoff/vco_core.toml gave lvs and pex passed,
the planted layout slip caught by lvs, and drc open on the one tool row for
Magic's licon.16 on the varactor gates (the kit's KLayout deck finds no
violation). The faults lpf_r1_slip, cp_replica_slip and band_search_slip
were each caught in the PLL's run (faults check, 691 s).

The closed loop of each corner is summarised below, from the same CI run
(bench loop). The transistor run starts on the band and DAC code nearest
lock, releases the dividers and PFD on a reference edge, steps the reference
200 ps with the sign of the release error and lasts ten reference cycles. The
settling run keeps the PFD, pump, filter and DAC as transistors, with the
oscillator and dividers behavioural: the oscillator follows the band's curve
measured on the extracted core at that corner, moved through the transistor
run's held frequency.

| Corner | First phase error | After 10 cycles | Settled in | Runs apart | Power |
|---|---|---|---|---|---|
| tt | -336 ps | -182 ps | 0.66 us | 8.6 ps | 19.2 mW |
| ss | 364 ps | 237 ps | 0.95 us | 23.9 ps | 16.1 mW |
| ff | -738 ps | -424 ps | 0.81 us | 29.2 ps | 22.2 mW |

The first phase error is the release error left by the divider's reset state
plus the 200 ps reference step. The phase errors come from the transistor run,
the settling time from the settling run, and runs apart is the largest
difference between the two over their common cycles, which lock holds within
50 ps. The settling run's time step is held to 25 ps at each behavioural
feedback edge, over the PFD reset pulse after it and at the release, and may
grow to 1 ns between, and the run ends once the loop has been quiet for one
natural period of the loop (section 5). With a 50 ps
largest step and a shorter hold, the steps chosen in the reset pulse had set
the settling times (0.88, 1.39 and 0.79 us in the CI run of d26dd91,
doc/failures.rst), and at tt the settling time still carries about 0.13 us
of step noise (section 5).

## 3. Use

Two commands do the whole set-up on a fresh machine and run the design.

```
make loop CORNER=tt     # 40 reference cycles on transistors, then the settling run
make test               # unit tests, then signoff run on every configuration, then signoff/pending
```

The transistor run sets the loop's speed. Its 74.4 ns (ten cycles after the
release, 11.6 reference cycles in all) took 263 s at tt in `make bench
BLOCK=loop CORNER=tt` on two cores of an otherwise idle 8-core AMD EPYC
machine, with the settling run on the other core (at e109fba with the
settling run on KLU), so it costs about 23 CPU seconds a simulated reference
cycle. In the two-core CI run of f32afa0 on another machine, beside other
runs, it took 493 s, at most about 42 CPU seconds a cycle. Its 3433
equations take about 3.5 Newton iterations at each 4 ps step, and loading
the BSIM4 devices takes three quarters of the time (ngspice's rusage of a
12 ns copy of the tt deck). Looser tolerances (reltol 2e-3 or vntol 1e-5)
took no fewer iterations. The settling run beside it took 164 s.
`make loop CORNER=tt` with 40 cycles took 25.7 minutes on two cores of the
same machine at e79db74 (its transistor run 1412 s, about 34 CPU seconds a
cycle, with a model bench on two other cores for part of the time), and the
loop bench is allowed 80. It prints each stage's start
and elapsed time in its progress log, whose path it names, and a time-out is
reported as a time-out. The 10-minute aim for `make loop` is not met
(signoff/pending, loop_speed).

Other targets serve block work. Each bench runs through `signoff sim` at one
corner.

| Target | What it runs |
|---|---|
| `make bench BLOCK=vco CORNER=ss TEMP=-40` | one bench (vco, pfdcp, model, loop, divider, bias, dac, buf) at one corner |
| `make model CORNER=ss` | the block measurements, the loop figures, preset, relock, cold start and jitter, and doc/plots/phase_noise_ss.png |
| `make loop CORNER=tt STANDINS=vco_core,cml_div2` | the loop with the named leaves swapped for their behavioural stand-ins in benches/behavioural |
| `make logic` | the cocotb testbench of pll_ctrl under Icarus, with the reset test |
| `make cases` | rewrites the oscillator curves and DAC levels in tests/cases from a tt run of the vco and dac benches |
| `make crossings` | each block's shortest bench at the corner crossings, written to doc/crossings.rst (outside CI) |
| `make plots CORNER=tt` | the oscillator band plots in doc/plots |
| `make unit` | the pytest suite of the measurement code, the model and the testbench helpers |
| `make layout` | draws the oscillator core in Magic (layout/vco_core.tcl) into build/layout, checks its taps and redraws doc/plots/vco_core_layout.png |
| `make extract` | `make layout`, then signoff's extraction of the core and its netlist with parallel fingers merged (build/layout/vco_core_merged.spice), which every bench of the PLL simulates |
| `make datasheet RUN_NAME="CI run of 1a2b3c4 on 2026-12-22"` | doc/datasheet.rst from the sign-off run in RUN (build/signoff unless given), named as RUN_NAME says |

`make bringup` is not built yet and exits with an error that says so.

doc/datasheet.rst is generated by doc/datasheet.py and is committed with it.
It takes the design text, block diagram and pin table from section 1 of this
file and the register table from doc/registers.rst, and every figure from the
values.csv and table.md that signoff writes for each configuration in
RUN/koupresetpll/spec and RUN/vco_core/spec. The reason of each unmet row
comes from signoff/pending. A missing or garbled input stops the build with
its path, and the old datasheet is kept.

The plots in doc/plots are generated files, redrawn at commit 4efe56a on the
extracted core. The tuning curves below come from benches/vco.py at tt
(`VCO_PLOT=doc/plots/vco_tuning_tt.png signoff sim signoff/koupresetpll.toml
vco --corner tt`, run build/plot_vco, the bench that `make plots CORNER=tt`
runs).

![Oscillator bands at tt and -40 C](doc/plots/vco_tuning_tt_-40C.png)
![Oscillator bands at tt and 105 C](doc/plots/vco_tuning_tt_105C.png)

The lock transient below comes from benches/loop.py at tt with the sign-off
length of ten transistor cycles (`LOOP_PLOT=doc/plots/lock_transient_tt.png
signoff sim signoff/koupresetpll.toml loop --corner tt`, run build/plot_loop_tt
at commit 4efe56a), with the transistor run and the settling run on one time
axis. `make loop CORNER=tt` draws the same plot from 40 transistor cycles; it
was not run for this one.

![Lock transient at tt](doc/plots/lock_transient_tt.png)

The phase noise by source below comes from benches/noise.py at ss
(`JITTER_PLOT=doc/plots/phase_noise_ss.png signoff sim
signoff/koupresetpll.toml model --corner ss`, run build/plot_model_ss, the
bench that `make model CORNER=ss` runs). It is an estimate from simulated sensitivities and device
noise, because ngspice has no periodic noise analysis and its devices are
silent in transient.

![Phase noise by source at ss](doc/plots/phase_noise_ss.png)

The layout plot below is drawn from build/layout/vco_core.gds by
layout/plot.py with the KLayout module (`make layout`), turned by 90 degrees
with the tank ports at the left. doc/layout.rst describes the floorplan, the
checks, the extracted parasitics and the re-centring on them.

![Oscillator core layout](doc/plots/vco_core_layout.png)

## 4. Sign-off

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`). signoff/koupresetpll.toml includes the locked limits in
signoff/koupresetpll.limits.toml and the cells and benches in
benches/benches.toml, and adds the logic bench, the block budget rows and the
faults. signoff/vco_core.toml holds the drawn oscillator core to the locked
row in signoff/vco_core.limits.toml (bench core, the tank swing of the
extracted core with the coil model) and runs the kit's DRC, LVS and
extraction on it, with the planted layout slip. Only a run whose
last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has
every failing item on signoff/pending, which is the one list of what is not
met or not built yet, with a reason each. crossings/crossings.toml holds the
corner crossings, which `make crossings` runs outside CI.

## 5. Verification

.ci/run installs what it uses and calls `make test`, which runs the unit
tests, draws and extracts the oscillator core (`make extract`), runs
`signoff run` on every configuration in signoff/ and prints signoff/pending.
CI's time is measured in a clean-clone run of `/usr/bin/time -v bash .ci/run`
with an empty HOME, confined to two cores (`taskset -c 0,1`) of an otherwise
idle machine. CPU time is user plus system time. CI must finish within 120
minutes on two cores and stay under 150 CPU minutes once the OpenROAD flow
runs in it. The specification aims at 30 minutes, which no run has met
(signoff/pending, ci_time). The speed of the machine changes by nearly a
factor of two from run to run, so each figure names its run. Earlier runs and
the time of each part are kept in the CI time record (doc/attempts/ci_time.md).

The last clean-clone run will be given here after the final CI run.

The cuts below shorten the runs without moving any figure beyond the noise
stated for it, which the known-answer test of each cut in tests/ holds (cut
run against the full run at one corner, and at tt and ss for the settling
run, whose cases include the tt loop with its oscillator gain divided by 8,
which must never be judged settled early). KLU has no such test, and its row
gives what the CI runs of e109fba and fdc64d7 showed. A cut that shared runs
between benches was removed, because benches share no results.

| Cut | Figures moved, largest over the conditions |
|---|---|
| Settling run. It ends once the loop is quiet: ngspice halts every 8 reference cycles, the first halt coming at least one natural period of the loop after the release, and ends the run when every 10-cycle frequency window over the last natural period lies within 20 ppm (4 us at most). The natural period comes from the open loop of the model stage at the settling run's own oscillator gain, and the span is never shorter than 30 cycles. The bench's own decision then judges the run, and its largest step is 1 ns because the feedback edge's step bound holds 25 ps over the PFD reset pulse. | settling time and runs apart, below |
| vco bench. The 64 band points run in one deck on a 1.2 to 2.0 ns window, and the pushing and the two points of largest device voltage run again on the full 1.6 to 3.6 ns window. | fmin and fmax 0.8 MHz, overlap 0.8 %, band gains 1.8 MHz/V, pushing ratio 0.005, device voltage none |
| core bench. The extracted core runs with its parallel fingers merged (layout/merge.py), as every PLL bench does, and both edge bands run in one deck. | none |
| divider bench. Both drives run in one deck, the release comes after 16.3 oscillator cycles (the model bench's edge runs use the same) and two whole feedback cycles are counted. | none |
| bias and dac benches. The bias start-up run stops at 300 ns and the DAC wake at 650 ns, also in the model bench's preset stage, and the DAC's sweep and step share one deck. | bias start 0.25 ns, relock at ss 0.25 ns, one unit of the last digit of two bias currents |
| KLU. The settling run and the model bench's edge runs, which hold no varactor, use KLU in place of the sparse solver. Over the first 250 ns of the tt settling run it moved no fb edge by more than 1e-6 ps and vctrl by less than 1 nV. | the frequency and phase errors where the settling run stops, 0.006 ppm and 0.002 ps at ss (CI runs of e109fba and fdc64d7), nothing else |

The settling times moved by more, because the old 50 ps steps had set them.
The step bound's window ended inside the PFD reset pulse, and the steps
that the truncation check chose there moved the pump's charge by a fraction
of a fC a cycle, which the loop integrated as a drift of vctrl
(doc/failures.rst). Settled in reads 0.66, 0.95 and 0.81 us at tt, ss and ff
(0.88, 1.39 and 0.79 us before), and runs apart reads 8.6, 23.9 and 29.2 ps
(10.3, 18.5 and 39.1 ps before). At tt the frequency error stays between 44
and 52 ppm from 0.67 to 0.8 us after the release, so the settling time there
carries about 0.13 us of step noise (a 50 ps run with the same step bound
read 0.79 us).

The quiet check's span of one natural period moved no settling time and no
runs apart (loop bench of 64e1167 against 52a49f9 at tt, ss and ff, run by
`signoff sim`). It moved the errors where the run stops, because the run
now stops later. These read 1.74, 1.62 and 1.30 ppm and 1.31, 5.19 and
-6.44 ps at tt, ss and ff, where the 30-cycle span had stopped at 12.6,
-10.7 and -5.3 ppm and 3.47, 0.82 and -6.68 ps. The same decks run to 4 us
end at 3.79 and 3.85 ppm and 1.27 and 5.33 ps at tt and ss.

The settling run was to become five times faster. Rerun with ngspice's rusage
on the AMD EPYC machine, two decks at a time on two cores, the tt settling
deck of fdc64d7 takes 159.8 CPU s and that of 10ad9f5 (the oscillator at the
tank's frequency, 50 ps steps, 2 us) 574.5 s, so it is 3.5 times faster
(signoff/pending, settle_speed, with its attempts in
doc/attempts/settle_speed.md).

Each bench's time-out is about twice its longest wall time in the two-core
run of 10ad9f5: the model bench 40 minutes, the logic bench 10 and every
other bench signoff's 30. The loop bench ran past its 40 minutes at tt in
that run and is now allowed 80. Over the two-core runs of f32afa0, fdc64d7,
0d5c6e0 and 0816b27 the longest model bench took 13.0 minutes (at ss in the
lpf_r1_slip fault, run of f32afa0), the longest loop bench 11.7 (at tt, run
of 0d5c6e0), the logic bench 3.9 (run of 0d5c6e0) and every other bench 3.8
or less (the vco bench at ff and -40 C, run of 0816b27), so each limit holds
at least 2.5 times the bench's longest time (the logic bench's 10 minutes
against 3.9). A bench that times out fails
`make test` with its name and corner, even under a row of signoff/pending,
where signoff alone would end SIGNOFF OPEN.

The control logic's rules and ports are in the control logic document
(doc/control_logic.rst) and its registers in the register map
(doc/registers.rst). The model's methods are in doc/jitter.rst (jitter from
device noise), doc/preset.rst (counted frequency, preset, relock and cold
start) and doc/agreement.rst (the model's agreement with the transistor run).
doc/crossings.rst holds each block's shortest bench at the corner crossings,
run by `make crossings` outside CI on the extracted core at c66717f, with the
pfdcp bench run again at 8fe1a8e. Every row held there but the two own rows
of the core already on signoff/pending (osc_pushing at every crossing,
osc_device_voltage at 1.956 V at ff with the passives high). The design reviews'
findings and the test or run that covers each are in doc/design_review.rst,
the design failures met while building are in doc/failures.rst, and the
recorded attempts at the rows still missed are in doc/attempts.
