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
| ref | in | 156.25 MHz reference, CMOS levels, driven by a kit clkbuf_1 (a 20-80 % edge of 0.23 to 0.41 ns at the pin). The static phase error holds for this drive. A faster edge leaves ref lagging fb by more: with a kit buf_2 (a 0.13 ns edge at ss) ref lags fb by 22.7 ps at ss with nominal devices, where the clkbuf_1 leaves it 26.0 ps ahead. CI holds no mismatch sample with the buf_2; one run outside it, with 16 samples, read at worst 36.9 ps at ss and 37.3 ps at ss and -40 C |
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

The figures below come from the clean-clone CI run of commit 3c369b9 on
2026-12-23 (.ci/run with an empty HOME, confined to two cores of the 8-core
machine, section 6), read row by row from its build/signoff/koupresetpll/spec
and build/signoff/vco_core/spec. The column before gives the figure of the
clean-clone CI run of 30f38e6 where it moved: only the rows of the pfdcp
bench moved, because that bench now drives ref through a kit clkbuf_1 and fb
from div4, each with pll_top's loads, and takes the static phase at the PFD
pins (design failures, section 10). Every bench of the PLL simulates the
drawn oscillator core as extracted from its layout (capacitance only,
parallel fingers merged, doc/layout.rst), and every other block from its
schematic (transistors with junction areas and estimated wire loads). A row
marked model comes from the loop equations fed by block simulations at the
same corner. The jitter figure is an estimate from simulated sensitivities
and device noise (doc/jitter.rst), because ngspice has no periodic noise
analysis and its devices are silent in transient. The datasheet
(doc/datasheet.rst) gives the least and greatest figure of every row over the
corners.

| Row | Limit | Figure | Before | Where | Source | Status |
|---|---|---|---|---|---|---|
| osc_fmin | at most 4.875 GHz | 4.671 GHz |  | ff, -40 C | extracted core, bench vco | met |
| osc_fmax | at least 5.125 GHz | 5.426 GHz |  | ff, 105 C | extracted core, bench vco | met |
| osc_overlap | at least 25 % | 62.4 % |  | ss, -40 C | extracted core, bench vco | met |
| core_swing (vco_core) | at least 0.9 V | 0.988 V |  | ss, 105 C | extracted core with the coil model, bench core | met |
| osc_device_voltage (own) | at most 1.95 V | 1.974 V |  | ff, -40 C | extracted core, bench vco | missed, on signoff/pending |
| osc_pushing (own) | at most 1 | 1.682 |  | ss, -40 C | extracted core, bench vco | missed, on signoff/pending |
| loop_bandwidth | 2 to 6 MHz | 2.64 MHz (3.35 at tt, 3.08 at ff) |  | ss | model with the extracted core, bench model | met |
| phase_margin | at least 50 deg | 57.3 deg |  | ff | model with the extracted core, bench model | met |
| jitter | at most 1.5 ps at ss | 0.49 ps (0.63 at tt, 1.03 at ff) |  | ss | model estimate with the extracted core, bench model | met |
| jitter_stretch | at most 1.1 ps at ss | 0.49 ps |  | ss | model estimate, bench model | met (stretch) |
| preset_error | at most 1 % | 1.49 % (1.19 at tt, 1.12 at ff; own condition -0.10, -0.04 and -0.22 %) |  | ss, calibrated at one end of temperature and supply and preset at the other | model with the extracted core, bench model | missed, on signoff/pending |
| relock_time | at most 2 us | 3.01 us, not settled (own condition 0.99 to 1.23 us) |  | ss, from codes stored at the other end | model with the extracted core, bench model | missed, on signoff/pending |
| osc_drift (own) | at most 0.5 % | 1.43 % (1.28 at tt, 0.88 at ff) |  | ss | model with the extracted core, bench model | missed, on signoff/pending |
| hold_ramp (own) | at least 50 mV | -803 mV (-400 at tt, -178 at ff) |  | ss | model with the extracted core, bench model | missed, on signoff/pending |
| jitter_corners (own) | at most 1.1 ps | 1.03 ps (0.63 at tt, 0.49 at ss) |  | ff | model estimate with the extracted core, bench model | met |
| cold_start_time | at most 100 us | 95.3 us (82.2 at ss and ff) |  | tt | model with the extracted core, bench model | met |
| reference_spur | at most -40 dBc at ss | -75.7 dBc | -78.2 dBc | ss | extracted core's gain, schematic, ref through a kit clkbuf_1, fb from div4, bench pfdcp | met |
| reference_spur_stretch | at most -45 dBc at ss | -75.7 dBc | -78.2 dBc | ss | extracted core's gain, schematic, ref through a kit clkbuf_1, fb from div4, bench pfdcp | met (stretch) |
| static_phase_error | at most 60 ps, 16 samples | 37.5 ps (22.5 at tt, 10.9 at ff) | 26.5 ps | ss, sample 1 | schematic, ref through a kit clkbuf_1, fb from div4, bench pfdcp | met |
| static_phase_temp_ends (own) | at most 60 ps, 16 samples | 48.9 ps | 29.7 ps | ss, -40 C, sample 14 | schematic, ref through a kit clkbuf_1, fb from div4, bench pfdcp | met |
| static_phase_temp_ends_hot (own) | at most 60 ps, 16 samples | 12.3 ps | 21.9 ps | ff, 105 C, sample 2 | schematic, ref through a kit clkbuf_1, fb from div4, bench pfdcp | met |
| power | at most 36 mW at tt | 19.23 mW |  | tt | extracted core, transistor run of bench loop | met |
| lock_typical | 1 at tt | 1 |  | tt | extracted core and pll_ctrl in Icarus, transistor and settling runs of bench loop | met |
| lock_corners | 1 at every corner | 1 |  | tt, ss, ff | extracted core and pll_ctrl in Icarus, transistor and settling runs of bench loop | met |
| model_agreement | at most 20 % | 15.3 % (5.3 at ss, 12.2 at ff) |  | tt | model against the transistor run, bench loop | met |
| held_drift_ppm (own) | at most 50 ppm | 67.8 ppm (16.8 at tt, 31.9 at ss) |  | ff | extracted core, bench loop | missed, on signoff/pending |
| runs_apart_ppm (own) | at most 100 ppm | 567 ppm (542 at ss, 476 at ff) |  | tt | transistor run against settling run, bench loop | missed, on signoff/pending |
| logic_bench | 0 failed cases | 0 of 25 |  | tt | pll_ctrl RTL, cocotb and Icarus, bench logic | met |
| logic_reset | 0 unknown outputs | 0 |  | tt | pll_ctrl RTL, Icarus, bench logic | met |
| logic_setup_slack | at least 0 ns | 0.487 ns |  | slow and fast corners, routed | OpenROAD flow on sky130hd, bench flow | met |
| logic_hold_slack | at least 0 ns | 0.102 ns |  | slow and fast corners, routed | OpenROAD flow on sky130hd, bench flow | met |
| logic_route | 0 violations | 0 |  | routed | OpenROAD flow on sky130hd, bench flow | met |
| divider_ratio_low (own) | exactly 32 at 4.3 GHz | 32 |  | every corner | schematic, bench divider | met |
| divider_ratio_high (own) | exactly 32 at 6.0 GHz | 32 |  | every corner | schematic, bench divider | met |
| bias_start (own) | at most 0.2 us | 0.112 us |  | ss, -40 C | schematic, bench bias | met |
| bias_vco_flat (own) | at most 3 % | 0.875 % (0.524 at tt, 0.329 at ff) |  | ss | schematic, bench bias | met |
| osc_startup (own) | at most 50 ns | 2.62 ns |  | ss, 105 C | extracted core, bench startup | met |
| dac_span_low (own) | at least 0.35 V | 0.364 V |  | ss, -40 C | schematic, bench dac | met |
| dac_span_high (own) | at most 1.35 V | 1.331 V |  | ff, 105 C | schematic, bench dac | met |
| dac_reach (own) | at least 1.14 V | 1.165 V |  | ss, -40 C | schematic, bench dac | met |
| dac_off (own) | at most 1 uA | 0.54 uA |  | ff, 105 C | schematic, bench dac | met |
| dac_monotonic (own) | at least 0.01 LSB | 0.94 LSB |  | ff, 105 C | schematic, bench dac | met |
| buf_swing (own) | at least 0.6 V | 0.896 V |  | ss | schematic, bench buf | met |
| buf_duty (own) | 48 to 52 % | 49.94 % |  | ss | schematic, bench buf | met |
| buf_tail_margin (own) | at least 0 mV | 143 mV |  | ss | schematic, bench buf | met |

The oscillator's tail now takes its reference from a flat ib_vco: a
gate-source voltage over res_high_po, which falls with temperature, plus a
weak-inversion gate-source difference over res_high_po less a beta
multiplier copy, which rises, so both terms follow the resistor corner. It
stays within 0.9 % over 1.71 to 1.89 V and -40 to 105 C at every corner
(bias_vco_flat) and carries about a fourteenth of the old reference's noise
into the core, which brought the jitter estimate from 1.64 to 0.63 ps at tt
and from 2.69 to 1.03 ps at ff. The tail mirror itself (x44, l = 0.5) still
runs in triode and spreads the flat current by 27 to 31 %, so the stored
codes still move 0.9 to 1.4 % between the ends (osc_drift, preset_error,
relock_time and hold_ramp unmet). A drain-matched mirror with a 5 kHz gate
filter and a wake-up bypass was built and measured, but it pulled the
reference's output out of compliance where the tank is voltage-limited when
cold, so it did not land (doc/attempts/tail_flat.md). The tail wake, the flat
tail and a core supply regulator stand on signoff/pending as parts not built.

Earlier, the oscillator rows moved because every held run of the vco bench now starts
with the core's slow nodes at their oscillating values (benches/steady.py),
and model_agreement because the transistor run does too. The per-band gains
rose 2 to 3 % at ss and -40 C (band 8 from 130.8 to 134.1 MHz/V), and the
gain at lock fell from 125.1 to 120.7 MHz/V there (bench vco at ss and -40 C
before and after the steady start, on the branch that brought it).
held_drift_ppm compares the transistor run's start with a copy whose slow
filters are bypassed until steady, and runs_apart_ppm shows that at the same
vctrl the settling run's behavioural oscillator still runs several hundred
ppm above the transistors, and the two runs differ mostly in vctrl
(runs_apart_mv 14.7, 13.4 and 20.5 mV at tt, ss and ff). Both rows are
on signoff/pending with three recorded attempts each (doc/attempts).

loop_bandwidth is the -3 dB frequency of the closed-loop phase transfer
H = N G / (1 + G), taken against N, which H reaches at low frequency. The
open-loop gain is G = Icp Kvco Z(s) / (N s), with Icp in A, Kvco in Hz/V,
the filter transimpedance Z from the pump current into cp to vctrl in ohm
and s = j 2 pi f. The 2 pi in the detector's gain (Icp / 2 pi in A/rad)
cancels the one in the oscillator's (2 pi Kvco / s). phase_margin is 180 deg
plus the phase of G at the crossover, where |G| falls through 1. The model
bench prints the crossover as crossover_mhz beside bw_mhz, and at tt it read
2.223 MHz for a loop_bandwidth of 3.475 MHz (`signoff sim
signoff/koupresetpll.toml model --corner tt` at b954616). The integrated
jitter document (doc/jitter.rst) gives the same definitions with the rules
of the model in section 3 and the figures of every corner in section 5. The
filter's parts map to the names of vendors' loop filter notes as below.

| circuits/lpf.spice | Between | Common name | Role |
|---|---|---|---|
| r1 | cp and int | R2 | resistor of the zero |
| c1 | int and vss | C2 | capacitor of the zero, driven by the preset DAC |
| c2 | cp and vss | C1 | shunt capacitor |
| r3 | cp and vctrl | R3 | resistor of the extra pole |
| c3 | vctrl and vss | C3 | capacitor of the extra pole, the varactor wells and the core's MIM (not drawn in lpf) |

The drawn core's own checks in signoff/vco_core.toml gave lvs and pex passed,
the planted layout slip caught by lvs, and drc open on the one tool row for
Magic's licon.16 on the varactor gates (the kit's KLayout deck finds no
violation). The faults lpf_r1_slip, cp_replica_slip and band_search_slip
were each caught in the PLL's run (faults check, 1049 s, spec check 3076 s).

The closed loop of each corner is summarised below, from the clean-clone CI run of a3e7f7c
(bench loop), with the figures of the CI run of 0816b27 in brackets. The
transistor run starts on the band and DAC code nearest lock, with pll_ctrl in
its last preset cycle and the core's slow nodes at their oscillating values.
The logic releases the dividers and PFD through the retiming flip-flops on a
reference edge, the reference steps 200 ps with the sign of the release
error, and the run lasts ten reference cycles. The settling run keeps the
PFD, pump, filter and DAC as transistors, with the oscillator and dividers
behavioural: the oscillator follows the band's curve measured on the
extracted core at that corner, moved through the transistor run's held
frequency.

| Corner | First phase error | After 10 cycles | Settled in | Runs apart | Frequency apart | Power |
|---|---|---|---|---|---|---|
| tt | -329 ps (-336) | -169 ps (-182) | 0.69 us (0.66) | 30.9 ps (8.6) | 635 ppm | 19.15 mW |
| ss | 375 ps (364) | 262 ps (237) | 0.86 us (0.95) | 4.5 ps (23.9) | 406 ppm | 16.09 mW |
| ff | -731 ps (-738) | -401 ps (-424) | 0.79 us (0.81) | 39.9 ps (29.2) | 863 ppm | 22.25 mW |

The first phase error is the release error left by the divider's reset state
plus the 200 ps reference step. The phase errors come from the transistor run,
the settling time from the settling run, and runs apart is the largest
difference between the two over their common cycles, which lock holds within
50 ps. The settling run's time step is held to 25 ps at each behavioural
feedback edge, over the PFD reset pulse after it and at the release, and may
grow to 1 ns between, and the run ends once the loop has been quiet for one
natural period of the loop (section 6). With a 50 ps
largest step and a shorter hold, the steps chosen in the reset pulse had set
the settling times (0.88, 1.39 and 0.79 us in the CI run of d26dd91,
doc/failures.rst), and at tt the settling time still carries about 0.13 us
of step noise (section 6).

## 3. Use

Two commands do the whole set-up on a fresh machine and run the design.

```
make loop CORNER=tt     # 40 reference cycles on transistors, then the settling run
make test               # unit tests, then signoff run on every configuration, then signoff/pending
```

The transistor run sets the loop's speed, which is 11.5 CPU seconds a
simulated reference cycle at tt with pll_ctrl in the run. That figure comes
from `make loop CORNER=tt` at 1816773, run on two cores (`taskset -c 2,3`) of
the 8-core AMD EPYC machine on 2026-12-22 with nothing else of this project
running, where the 40-cycle transistor run (41.6 reference cycles) took 479 s
and the whole target 9.9 minutes (595 s), just within the 10 minutes aimed
at. The model stage took 19 s and the probe run 81 s, with the steady start
of the core's slow nodes, and the settling run (145 s) and the held drift run
(22 s) ran beside the transistor run. In that run locked read 1, runs apart
40.8 ps and the model error 18.4 % over the 40 cycles. Without the logic and
the steady start the transistor run took 10.8 CPU seconds a cycle with KLU at
b6eadd7 (Speed of the loop bench). It holds 3613 equations on 4 ps steps,
which the tank's frequency needs. It takes about 3.5 Newton iterations a
step, and loading the BSIM4 devices takes 70 % of the time. KLU took about
15 % off it and d_cosim with Icarus adds about 15 % (20.5 CPU s on the
ten-cycle run at tt). Looser tolerances took no fewer iterations, and bypass
or a longer step moved the held frequency by 100 ppm or more (Speed of the
loop bench, sections 2 and 3). The machine's speed varies by up to a factor
of two, and at its slowest, as on 2026-12-21, `make loop` will take about 18
minutes. The loop bench is allowed 80 minutes. It prints each stage's start
and elapsed time in its progress log, whose path it names, and a time-out is
reported as a time-out.

Other targets serve block work. Each bench runs through `signoff sim` at one
corner.

| Target | What it runs |
|---|---|
| `make bench BLOCK=vco CORNER=ss TEMP=-40` | one bench (vco, pfdcp, model, loop, divider, bias, dac, buf) at one corner, at any TEMP from -40 to 105 C |
| `make model CORNER=ss` | the block measurements, the loop figures, preset, relock, cold start and jitter, and doc/plots/phase_noise_ss.png |
| `make loop CORNER=tt STANDINS=vco_core,cml_div2` | the loop with the named leaves swapped for their behavioural stand-ins in benches/behavioural |
| `make logic` | the cocotb testbench of pll_ctrl under Icarus, with the reset test |
| `make flow` | pll_ctrl through the stock OpenROAD flow on sky130hd to detailed routing, timed at the slow and fast corners (section 4) |
| `make bringup` | the C driver built as a shared library and run under cocotb and Icarus against pll_ctrl and the oscillator model (section 4) |
| `make cases` | rewrites the oscillator curves and DAC levels in tests/cases from a tt run of the vco and dac benches |
| `make crossings` | each block's shortest bench at the corner crossings, written to doc/crossings.rst (outside CI) |
| `make plots CORNER=tt` | the oscillator band plots in doc/plots |
| `make unit` | the pytest suite of the measurement code, the model and the testbench helpers |
| `make layout` | draws the oscillator core in Magic (layout/vco_core.tcl) into build/layout, checks its taps and redraws doc/plots/vco_core_layout.png |
| `make extract` | `make layout`, then signoff's extraction of the core and its netlist with parallel fingers merged (build/layout/vco_core_merged.spice), which every bench of the PLL simulates |
| `make datasheet RUN_NAME="CI run of 1a2b3c4 on 2026-12-22"` | doc/datasheet.rst from the sign-off run in RUN (build/signoff unless given), named as RUN_NAME says |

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

The lock transient below comes from the same run of `make loop CORNER=tt` at
1816773, with the 40 cycles of the transistor run and the settling run on
one time axis. Note that the transistor run's vctrl rises above the settling
run's after the first swing, because at the same vctrl the transistor
oscillator runs several hundred ppm below the settling run's stand-in
(runs_apart_ppm, on signoff/pending).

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

## 4. Control logic, driver and flow

pll_ctrl is synthesisable SystemVerilog in rtl/, with its rules in the
control logic document (doc/control_logic.rst) and its registers in the
register map (doc/registers.rst). The logic bench (`make logic`, bench logic)
runs 25 self-checking cases under cocotb and Icarus around the oscillator
model, with the count cases over 16 window phases and a reset test that fails
on any unknown output. A relock releases from the stored codes. Where lock is
not declared within four lock groups after the release, the logic runs the
band search and calibration of a cold start, rewrites the table entry and
sets STATUS.fell_back.

The host driver is plain C11 in driver/. It reaches the registers only through
two accessors in `struct pll_handle`, a 32-bit read and a 32-bit write at a
byte address, each passed a context pointer. Addresses, field bits, states
and poll bounds are defined once in driver/pll_driver.h, and a unit test
checks them against the register block's RTL. The calls are listed below.

| Call | Action |
|---|---|
| `pll_cold_start(pll)` | Puts the loop in standby, writes start and waits for lock |
| `pll_relock(pll, band, &fell_back)` | Relocks from TABLE[band] and tells whether the logic fell back to a band search |
| `pll_read_status(pll, &status)` | Reads locked, lol, cal_done, cal_fail, ref_dead, fell_back and state |
| `pll_table_save(pll, table)` | Reads the 16 TABLE entries into the caller's array |
| `pll_table_restore(pll, table)` | Checks all 16 entries, then writes them |

Every call returns one of the codes below.

| Code | Value | Meaning |
|---|---|---|
| PLL_OK | 0 | Done |
| PLL_ERR_ARG | -1 | Null handle, accessor or array, a band of 16 or more, or a table entry with bits outside valid, icp and code; the bus is not touched |
| PLL_ERR_TIMEOUT | -2 | A poll bound ran out |
| PLL_ERR_REF_DEAD | -3 | STATUS.ref_dead was seen |
| PLL_ERR_CAL_FAIL | -4 | The logic set cal_fail, or TABLE[band] is not valid for a relock |

Every wait is bounded by a number of STATUS reads, never by time: 64 reads to
reach idle, 64 for the command to be taken, 16384 for a cold start and 24576
for a relock, which covers a relock that falls back to a cold start.
`make bringup` builds the driver with `-std=c11 -Wall -Wextra -Werror -O2` as
build/driver/libpll_driver.so and runs it under cocotb with Icarus on
pll_ctrl. The driver is loaded with ctypes, each driver call runs in a cocotb
bridge thread, and each accessor resumes into the simulator for one APB
transfer. The oscillator model and clocks of the logic testbench close the
loop. The run prints a line a case and a closing line `N passed, N failed`,
and it fails on a failed case unless that case is listed on signoff/pending
as `bringup:CASE`. Its cases are cold_start (ends locked with the code and
trim stored), relock_from_stored_codes, relock_after_table_restore,
relock_falls_back (curves 3 % off the stored entry), reference_dead_in_cold_start
(the driver returns PLL_ERR_REF_DEAD and all 16 entries are untouched),
calibration_failure, lock_timeout and bad_arguments. All eight passed in 35 s
at 2bb819a.

The loop bench's transistor run takes its controls from pll_ctrl itself, run
in Icarus inside ngspice through d_cosim under a bench top
(benches/loop_logic.sv). For the first 0.8 ns a fast bench pclk clocks every
domain of the logic, and the top resets pll_ctrl, writes TABLE for the run's
band with its code and trim, and relocks from it as after a standby, so the
logic sits in its last preset cycle. pll_top's own clk (ref/2 from its
tspc_div2) and cnt_clk then take over. The logic's outputs reach pll_top
through dac_bridge and kit buffers on the bench supply, buf_4 for rst_fb,
preset and cp_en and buf_1 for the static codes. The bench fails unless each
of rst_fb, preset and cp_en changes once, within 1 ns of one clk edge, and
rst_fb_r falls on the next reference edge. The settling run keeps PWL
controls, switched at the time read from the probe run.

`make flow` runs the bench flow (flow/run.sh). It takes pll_ctrl through the
stock OpenROAD-flow-scripts flow for sky130hd up to detailed routing and then
times the routed block in OpenROAD with OpenRCX parasitics. Both library
corners are repaired and timed in one run (ss at 100 C and 1.60 V, ff at
-40 C and 1.95 V) with a 5 % early and late derate. clk is timed at
78.125 MHz, cnt_clk at 21.25 ns (just above its 47 MHz open-loop maximum) and
pclk at 50 MHz. The two-flop synchronisers, the handshake data and the reset
synchronisers are bounded to 12.8 ns without clock latency and have no hold
check. rst_fb, preset and cp_en are retimed on ref by kit flip-flops in
pll_top and are held to 5.0 ns from the clk edge, and the quasi-static band,
code and icp to 12.8 ns. Nothing the flow builds is committed, and its
`make lvs` is not used. In `signoff sim signoff/koupresetpll.toml flow` at
23a1442 on two cores the worst setup slack was 0.487 ns and the worst hold
slack 0.102 ns, and detailed routing ended with no violation, in 11.0 minutes
and 19.1 CPU minutes. The bench is allowed 40 minutes.

## 5. Sign-off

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

## 6. Verification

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

The last clean-clone run, of commit 3c369b9 on 2026-12-23, confined to two
cores (`taskset -c 0,1`) of the 8-core AMD EPYC machine with an empty HOME,
took 65.8 minutes of wall time (CI wall time 3948 s) and 128.8 CPU minutes
(7548.4 s user and 178.6 s system), exit status 0, and ended SIGNOFF OPEN on
both configurations with every failing row on signoff/pending, no bench timed
out and every fault caught. The spec check of the PLL took 2837 s and its
faults 885 s. The other cores ran no bench of this project during the run. It
fits the 120 minutes a landing gets on two cores and the 150 CPU minutes.
Against the run of a3e7f7c it adds the pfdcp bench's div4, reference loads
and phase runs: that bench's ngspice runs took 17.3 CPU minutes over its 81
runs and 9.8 under the cp_replica_slip fault's 48 (rusage of each run). Its
values.csv equals that of the run of f93c65b on the same machine earlier that
day, which took 72.8 minutes and 142.0 CPU minutes. The code of the two
differs in the fast reference's held runs alone, about 10 CPU s, so most of
the 13 CPU minutes between them is the machine's speed. Only the pfdcp rows
moved against the run of 30f38e6, and the drawn core's configuration passed
lvs, pex, spec and faults with drc open on its one tool row. The commit after
it changes only documents.

The clean-clone run of commit f70e585 on 2026-12-22, on all eight
cores of the 8-core machine with an empty HOME, took 23.2 minutes of wall
time (CI wall time 1388 s) and 118.3 CPU minutes (6945.9 s user and 149.2 s
system), exit status 0, and ended SIGNOFF OPEN on both configurations with
every failing row on signoff/pending, no bench timed out and every fault
caught. Its spec figures equal those of 30f38e6 below, and the drawn core's
configuration passed lvs, pex, spec and faults with drc open on its one tool
row. The commits after it change only documents.

The clean-clone run of commit 30f38e6 on 2026-12-22, on all eight cores of
the 8-core machine with an empty HOME, took 22.9 minutes of wall time and
118.2 CPU minutes (6935.3 s user and 158.4 s system). Its PLL configuration
ended SIGNOFF FAIL on the one stale pending row of jitter_corners, with every
other failing row on signoff/pending, no bench timed out and every fault
caught, and make stopped before the drawn core's configuration. Against the
run of cfb6714 it adds the start-up bench (6 runs), the model's hold ramp and
the flat reference's four ends in the bias bench, 4.7 CPU minutes in all.
No run of this commit was confined to two cores, so its two-core time is not
measured; the run of a3e7f7c below took 56.3 minutes there with 107.9 CPU
minutes, and the added CPU time would put this one near 60 minutes.

The clean-clone run of a3e7f7c on 2026-12-22, confined to two
cores (`taskset -c 0,1`) of an 8-core AMD EPYC machine with an empty HOME,
took 56.3 minutes of wall time (CI wall time 3377 s) and 107.9 CPU minutes
(6337.7 s user and 136.2 s system), and ended SIGNOFF OPEN on both
configurations with no bench timed out and every fault caught. The spec check
of the PLL took 2550 s and its faults 614 s. The other six cores ran no bench
of this project during the run. It fits the 120 minutes a landing gets on two
cores and the 150 CPU minutes.

Commit cfb6714, which moves the register addresses into the control package
and shares the model's normalisation to N, was run the same way on all eight
cores: 20.6 minutes of wall time (CI wall time 1230 s) and 113.5 CPU minutes
(6658.0 s user and 150.0 s system), SIGNOFF OPEN on both configurations, no
bench timed out, every fault caught, and its values.csv equal to that of
a3e7f7c line for line.

The runs added since the CI run of 0816b27 cost the CPU time below, each
measured in the run named on one of the project's branches before they were
merged, so each is an estimate of what it adds to CI.

| Run added | CPU time it adds | Measured in |
|---|---|---|
| flow bench (OpenROAD flow of pll_ctrl) | 19.1 min | `signoff sim ... flow` at 23a1442 on two cores, 11.0 minutes of wall time |
| steady start in the loop bench (two bypassed runs, six short runs and the 75 ns drift run) | about 73 s a corner | /usr/bin/time of each run at ss, at 3fa4433 |
| steady start in the vco bench | 121 s at ss and -40 C (55.5 to 176.7 s) | `signoff sim ... vco --corner ss --at temp=-40`, before and after |
| steady start in the core bench | 94 s for its two temperatures at ss (13.6 to 107.4 s) | `signoff sim signoff/vco_core.toml core --corner ss`, before and after |
| steady start of the model bench's probe run | about 51 s a corner (estimated from the loop bench's, not run alone) | |
| the loop bench's own model stage and probe run, taken from the model bench before | 19.0 and 44.0 s at tt | `signoff sim ... loop --corner tt` at 64e1167 |
| the settling run's quiet span of one natural period | 50.1, 90.4 and 37.3 s at tt, ss and ff | settling runs at 64e1167 against 52a49f9 |
| d_cosim with Icarus in the probe and transistor runs | 20.5 s on the ten-cycle transistor run at tt | ngspice's rusage on copies of the tt deck at 764f48b |
| logic bench with the relock fall-back cases | 51 s (50.9 to 102.2 s) | `signoff sim ... logic` at a262c98 and f0c3067 |
| make bringup | 35 s | `make bringup` at 2bb819a |

The cuts below shorten the runs without moving any figure beyond the noise
stated for it, which the known-answer test of each cut in tests/ holds (cut
run against the full run at one corner, and at tt and ss for the settling
run, whose cases include the tt loop with its oscillator gain divided by 8,
which must never be judged settled early). KLU has no such test, and its row
gives what the CI runs of e109fba and fdc64d7 showed. KLU in the loop bench's probe and transistor runs is tested against the sparse solver at tt, ss and ff. A cut that shared runs
between benches was removed, because benches share no results.

| Cut | Figures moved, largest over the conditions |
|---|---|
| Settling run. It ends once the loop is quiet: ngspice halts every 8 reference cycles, the first halt coming at least one natural period of the loop after the release, and ends the run when every 10-cycle frequency window over the last natural period lies within 20 ppm (4 us at most). The natural period comes from the open loop of the model stage at the settling run's own oscillator gain, and the span is never shorter than 30 cycles. The bench's own decision then judges the run, and its largest step is 1 ns because the feedback edge's step bound holds 25 ps over the PFD reset pulse. | settling time and runs apart, below |
| vco bench. The 64 band points run in one deck on a 1.2 to 2.0 ns window, and the pushing and the two points of largest device voltage run again on the full 1.6 to 3.6 ns window. | fmin and fmax 0.8 MHz, overlap 0.8 %, band gains 1.8 MHz/V, pushing ratio 0.005, device voltage none |
| core bench. The extracted core runs with its parallel fingers merged (layout/merge.py), as every PLL bench does, and both edge bands run in one deck. | none |
| divider bench. Both drives run in one deck, the release comes after 16.3 oscillator cycles (the model bench's edge runs use the same) and two whole feedback cycles are counted. | none |
| bias and dac benches. The bias start-up run stops at 300 ns and the DAC wake at 650 ns, also in the model bench's preset stage, and the DAC's sweep and step share one deck. | bias start 0.25 ns, relock at ss 0.25 ns, one unit of the last digit of two bias currents |
| KLU. The settling run and the model bench's edge runs, which hold no varactor, use KLU in place of the sparse solver. Over the first 250 ns of the tt settling run it moved no fb edge by more than 1e-6 ps and vctrl by less than 1 nV. From b6eadd7 the loop bench's probe and transistor runs use it too, which takes about 15 % off the transistor run. | the frequency and phase errors where the settling run stops, 0.006 ppm and 0.002 ps at ss (CI runs of e109fba and fdc64d7); with the probe and transistor runs on KLU, the held frequency 0.003 ppm, the last phase error 0.003 ps, runs apart 0.004 ps and the model error 0.002 % (ten-cycle loop benches at tt, ss and ff at b6eadd7 against ee82fc9) |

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

Each bench's time-out holds at least 2.4 times its longest wall time in a
two-core CI run: the model bench 40 minutes, the loop bench 80, the flow
bench 40, the logic bench 10 and every other bench signoff's 30. In the run
of 3c369b9 the flow bench took about 14.3 minutes beside the other benches
(11.0 minutes alone on two cores), the longest loop bench about 6.7 (tt), the
longest model bench about 10.5 (in the lpf_r1_slip fault), the longest pfdcp
run 1.2 (ss) and the logic bench about 1.7, read from the first and last
files of each bench's run folder. In the run of f93c65b the flow bench took
about 15.5 minutes, and the 35 minutes it was allowed then were only 2.3
times that, so it is allowed 40. Over the two-core runs of f32afa0, fdc64d7,
0d5c6e0 and 0816b27 the longest model bench took 13.0 minutes (at ss in the
lpf_r1_slip fault, run of f32afa0), the longest loop bench 11.7 (at tt, run
of 0d5c6e0) and the logic bench 3.9 (run of 0d5c6e0). A bench that times out
fails `make test` with its name and corner, even under a row of
signoff/pending, where signoff alone would end SIGNOFF OPEN.

The control logic's rules and ports are in the control logic document
(doc/control_logic.rst) and its registers in the register map
(doc/registers.rst). The model's methods are in doc/jitter.rst (jitter from
device noise), doc/preset.rst (counted frequency, preset, relock and cold
start) and doc/agreement.rst (the model's agreement with the transistor run).
doc/crossings.rst holds each block's shortest bench at the corner crossings,
run by `make crossings` outside CI on the extracted core at c66717f, with the
pfdcp bench run again at 8fe1a8e, before that bench drove ref through a kit
clkbuf_1 and fb from div4, so its pfdcp figures are not those of the present
bench. Every row held there but the two own rows
of the core already on signoff/pending (osc_pushing at every crossing,
osc_device_voltage at 1.956 V at ff with the passives high). The design reviews'
findings and the test or run that covers each are in doc/design_review.rst,
the design failures met while building are in doc/failures.rst, and the
recorded attempts at the rows still missed are in doc/attempts.
