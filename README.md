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

RESULTS_TABLE

## 3. Use

Two commands do the whole set-up on a fresh machine and run the design.

```
make loop CORNER=tt     # 40 reference cycles on transistors, then the settling run
make test               # unit tests, then signoff run on every configuration, then signoff/pending
```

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
named run was CI_TIME on 8 cores. The design review's findings and the test or
run that covers each are in doc/design_review.rst, the design failures met
while building are in doc/failures.rst, and the rules that the control logic
must keep are in doc/control_logic.rst.
