* =============================================================================
* tspc_div2.spice  TSPC divide-by-2, output held high in reset
* =============================================================================
.subckt tspc_div2 clk rst out vdd vss

* -----------------------------------------------------------------------------
* Reset and feedback
* -----------------------------------------------------------------------------
* The feedback is a NAND with rstb, so reset drives d high and a low without a
* fight, and the first toggle after release waits for a full low clock phase.
xmpr1 rstb rst  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xmnr2 rstb rst  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmpg1 d    out  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ d settles within the high clock phase
xmpg2 d    rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset path
xmng3 d    out  g1  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, twice the minimum
xmng4 g1   rstb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, twice the minimum

* -----------------------------------------------------------------------------
* Input stage, transparent while clk is low
* -----------------------------------------------------------------------------
xmp1 a1   d    vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1  ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two-high stack, a rises within the low phase at 3.2 GHz
xmp2 a    clk  a1  vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1  ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two-high stack
xmn3 a    d    vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ also clears a while clk is high

* -----------------------------------------------------------------------------
* Precharged stage
* -----------------------------------------------------------------------------
xmp4 b    clk  vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1  ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge within the low phase at 3.2 GHz
xmp5 b    rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds b high in reset, minimum
xmn6 b    a    b1  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1  ad=0.435 as=0.435 pd=3.58 ps=3.58 $ b falls early in the high phase
xmn7 b1   clk  vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1  ad=0.435 as=0.435 pd=3.58 ps=3.58 $ b falls early in the high phase

* -----------------------------------------------------------------------------
* Output stage, evaluates while clk is high
* -----------------------------------------------------------------------------
xmp8 qb   b    vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1    ad=0.58 as=0.58 pd=4.58 ps=4.58 $ loaded by the driver and the NAND
xmn9 qb   clk  q1  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1  ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stacked pull-down
xmn10 q1   b    vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1  ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stacked pull-down
xmn11 qb   rst  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds qb low in reset, minimum

* -----------------------------------------------------------------------------
* Driver
* -----------------------------------------------------------------------------
xmp12 out  qb   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1    ad=0.58 as=0.58 pd=4.58 ps=4.58 $ next stage clock, about 10 fF
xmn13 out  qb   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1    ad=0.29 as=0.29 pd=2.58 ps=2.58 $ next stage clock, about 10 fF

cw_out out vss 2f
.ends tspc_div2
