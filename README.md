# koupresetpll

koupresetpll is a 5.0 GHz LC charge-pump PLL on SKY130 that clocks the
transmitter of a 10 Gb/s serial link. It multiplies a 156.25 MHz reference by
32 and drives a half-rate differential clock into the serializer, from one
1.8 V supply (1.71 to 1.89 V) over -40 to 105 C. Its technique is direct
frequency presetting, after *A fractional-N frequency synthesizer-based
multi-standard I/Q carrier generation system in 0.13 um CMOS* (Journal of
Semiconductors 32(6), 2011), section 2.2. A 4-bit MIM bank code and a 6-bit
preset DAC code put the oscillator within 1 % of 5.0 GHz before the loop
closes, and the feedback dividers and PFD are then released on a reference
edge, so the loop only removes the residual error.

## 1. Block diagram

Every analog block is a hand-written SPICE subcircuit in circuits/, one block
a file. The levels above the leaves (vco, divchain, pll_top) are in
circuits/pll_top.spice.

```
              +-----+ up,dn +----+ cp  +-----+ vctrl +------------+     +---------+
 ref -------->| pfd |------>| cp |---->| lpf |------>| vco_core   |====>| cml_buf |==> ck_p, ck_n
 156.25 MHz   +-----+       +----+     +-----+       | + coil_pi  |     +---------+    5.0 GHz
   |             ^ fb          ^ ib_cp    ^ int      +------------+
   |             |             |          |             ||     ^ b3..b0
   |          +------+     +------+    +-----+          ||     |
   |          | div4 |     | bias |    | dac |<-- code5..code0, preset
   |          +------+     +------+    +-----+          ||
   |             ^ 625 MHz                              ||
   |          +-----------+   +-----------+   +----------+
   |          | tspc_div2 |<--| tspc_div2 |<--| cml_div2 |
   |          +-----------+   +-----------+   +----------+
   |          fb --> div4 --> cnt_clk 39.0625 MHz
   +--> tspc_div2 --> clk 78.125 MHz (runs in standby too)
```

The ports of pll_top are listed below.

| Port | Direction | Description |
|---|---|---|
| ref | in | 156.25 MHz reference, CMOS levels |
| ck_p, ck_n | out | 5.0 GHz differential clock into the serializer (60 fF a side) |
| fb, cnt_clk, clk | out | feedback clock, count clock (fb/4), logic clock (ref/2) |
| vctrl | out | control voltage, for observation |
| b3..b0 | in | oscillator band, a 1 switches a MIM unit in (higher code, lower frequency) |
| code5..code0 | in | preset DAC code, 0.35 V (code 0) to 1.35 V (code 63) on the C1 plate |
| preset | in | DAC current and R_T onto the C1 plate |
| rst_fb | in | holds PFD, tspc_div2 and div4 in reset, outputs high |
| cp_en | in | enables the charge pump |
| pwr_en | in | bias, oscillator, CML divider and buffer on |
| icp1, icp0 | in | pump trim, 00 x0.7, 01 x1 (200 uA), 10 x1.4, 11 x2 |
| vdd, vss | supply | 1.8 V and ground |

## 2. Results

The table below is signoff's spec/table.md from the signoff run that .ci/run
made on a clean clone on 2026-12-20, which ended SIGNOFF OPEN. A row marked
model comes from the loop equations fed by block simulations at the same
corner. Every other figure comes from the schematic (transistors with junction
areas and estimated wire loads). Nothing comes from an extracted layout yet.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Oscillator lowest frequency | at most 4.875 GHz | 4.482 GHz | tt, -40 C | schematic | met |
| Oscillator highest frequency | at least 5.125 GHz | 5.362 GHz | ff, 105 C | schematic | met |
| Adjacent band overlap | at least 25 % | 38.3 % | ss, -40 C | schematic | met |
| Loop bandwidth | 2 to 6 MHz | 2.86 MHz (to 3.50) | ff | model | met |
| Phase margin | at least 50 deg | 58.8 deg | ff | model | met |
| Integrated jitter at ss | at most 1.5 ps (1.1 stretch) | | | model | not built yet |
| Preset error | at most 1 % | | | model | not built yet |
| Relock time | at most 2 us | | | model | not built yet |
| Cold start time | at most 100 us | | | model | not built yet |
| Reference spur at ss | at most -40 dBc (-45 stretch) | -71.8 dBc | ss | schematic | met |
| Static phase error, 16 mismatch samples a corner | at most 60 ps | 51.6 ps | ss, sample 5 | schematic | met |
| Power in lock at tt | at most 36 mW | 18.5 mW | tt | schematic | met |
| Lock at tt | 1 | 1 | tt | schematic | met |
| Lock at every corner | 1 | 1 | tt, ss, ff | schematic | met |
| Model against transistors | at most 20 % | | | model | not built yet |
| Logic bench, reset test, slack, routing | | | | | not built yet |
| Divider chain at 4.3 and 6.0 GHz | ratio 32 | 32 | every corner | schematic | met |
| Bias start from standby | at most 0.2 us | 0.086 us | ss, -40 C | schematic | met |
| DAC code 0 and code 63 | 0.35 to 1.35 V | 0.361 V, 1.323 V | ss -40 C, ff 105 C | schematic | met |
| DAC smallest step | above 0.01 LSB | 0.944 LSB | ff, 105 C | schematic | met |
| Buffer swing, duty cycle, tail margin | 0.6 V, 48 to 52 %, 0 mV | 0.897 V, 49.94 %, 143 mV | ss | schematic | met |

The last five rows are the project's own block budgets. The closed loop of the
same run is summarised below for each corner. The transistor run starts in
open loop on the band and DAC code nearest lock, releases the dividers and
the PFD just after a reference edge and lasts ten reference cycles. The
settling run keeps the PFD, pump, filter and DAC as transistors, with the
oscillator and dividers behavioural and fitted to that corner.

| Corner | First phase error | After 10 cycles | Settled in | Final error | Power |
|---|---|---|---|---|---|
| tt | 412 ps | 105 ps | 0.71 us | 0.6 ppm | 18.5 mW |
| ss | 840 ps | 341 ps | 0.92 us | -2.5 ppm | 15.4 mW |
| ff | 240 ps | 40 ps | 0.57 us | -2.3 ppm | 21.8 mW |

The first phase error is the divider chain's latency plus a 48 ps lag of the
release, larger than the 200 ps planned, because a reference edge placed
before the release would be paired with the first fb edge. The figures that
miss a budget of the plan (DAC settling at ss, the oscillator tail current,
the PFD reset pulse in some samples, the pump mismatch at ss) are listed with
their values in signoff/pending.

## 3. Use

Two commands do the whole set-up on a fresh machine and run the design.

```
make loop CORNER=tt     # 40 reference cycles on transistors, then the settling run
make test               # unit tests, then signoff run on every configuration, then signoff/pending
```

Until the model's comparison with the transistor run is built, `make loop`
prints its figures and then exits non-zero with a note, because `signoff sim`
holds the loop bench's model_agreement row as not measured.

Other targets serve block work. Each bench runs through `signoff sim` at one
corner.

| Target | What it runs |
|---|---|
| `make bench BLOCK=vco CORNER=ss TEMP=-40` | one bench (vco, pfdcp, model, loop, divider, bias, dac, buf) at one corner |
| `make model CORNER=ff` | the block measurements and the linear loop figures |
| `make loop CORNER=tt STANDINS=vco_core,cml_div2` | the loop with the named leaves swapped for their behavioural stand-ins in benches/behavioural |
| `make plots CORNER=tt` | the oscillator band plots in doc/plots |
| `make unit` | the pytest suite of the measurement code and the loop model |

The plots in doc/plots are generated files. vco_tuning_tt_*.png comes from
`make plots CORNER=tt` (benches/vco.py) and lock_transient_tt.png from
`make loop CORNER=tt` (benches/loop.py).

## 4. Sign-off

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`). signoff/koupresetpll.toml includes the locked limits in
signoff/koupresetpll.limits.toml, lists the ten leaf cells and adds the
benches, the block budget rows and the faults. Only a run whose last line is
SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failing
item on signoff/pending, which is the one list of what is not met or not
built yet, with a reason each.

## 5. Verification

.ci/run installs what it uses and calls `make test`. The CI wall time of the
named run was 666 s (11 minutes) on 8 cores. The design review's findings and the test or
run that covers each are in doc/design_review.rst, the design failures met
while building are in doc/failures.rst, and the rules that the control logic
must keep are in doc/control_logic.rst.
