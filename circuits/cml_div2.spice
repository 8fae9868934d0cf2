* =============================================================================
* cml_div2.spice  Tail-less CML divide-by-2 with CMOS outputs
* =============================================================================
.subckt cml_div2 inp inn outp outn en vdd vss

* -----------------------------------------------------------------------------
* Enable
* -----------------------------------------------------------------------------
xmpen  enb  en  vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xmnen  enb  en  vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmphead vl   enb vdd vdd sky130_fd_pr__pfet_01v8     w=24 l=0.15 nf=8   ad=3.48 as=4.35 pd=26.32 ps=32.9 $ about 0.2 V drop at tt

* -----------------------------------------------------------------------------
* Master latch, transparent while inp is high
* -----------------------------------------------------------------------------
* The clock devices take the tank directly and have no tail source. They are
* low-threshold so that 0.45 V of swing on a 0.6 V common mode still steers
* the latch at ss, and they stay within 20 fF a tank node.
xmnmc  ma   inp vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2    ad=0.87 as=1.74 pd=6.58 ps=13.16 $ clock, shares inp with the slave hold
xmnm1  mn   sn  ma  vss sky130_fd_pr__nfet_01v8     w=3 l=0.15 nf=2    ad=0.435 as=0.87 pd=3.58 ps=7.16 $ track pair
xmnm2  mp   sp  ma  vss sky130_fd_pr__nfet_01v8     w=3 l=0.15 nf=2    ad=0.435 as=0.87 pd=3.58 ps=7.16 $ track pair
xmnmk  mb   inn vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2    ad=0.87 as=1.74 pd=6.58 ps=13.16 $ clock
xmnm3  mn   mp  mb  vss sky130_fd_pr__nfet_01v8     w=5 l=0.15 nf=2    ad=0.725 as=1.45 pd=5.58 ps=11.16 $ hold pair, loop gain above 1 at ss
xmnm4  mp   mn  mb  vss sky130_fd_pr__nfet_01v8     w=5 l=0.15 nf=2    ad=0.725 as=1.45 pd=5.58 ps=11.16 $ hold pair
xrm1   vl mp vss sky130_fd_pr__res_high_po w=1.41 l=6 $ 1.65 k, 1.2 V single-ended swing at tt
xrm2   vl mn vss sky130_fd_pr__res_high_po w=1.41 l=6 $ 1.65 k

* -----------------------------------------------------------------------------
* Slave latch, transparent while inn is high
* -----------------------------------------------------------------------------
xmnsc  sa   inn vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2    ad=0.87 as=1.74 pd=6.58 ps=13.16 $ clock, shares inn with the master hold
xmns1  sn   mp  sa  vss sky130_fd_pr__nfet_01v8     w=3 l=0.15 nf=2    ad=0.435 as=0.87 pd=3.58 ps=7.16 $ track pair
xmns2  sp   mn  sa  vss sky130_fd_pr__nfet_01v8     w=3 l=0.15 nf=2    ad=0.435 as=0.87 pd=3.58 ps=7.16 $ track pair
xmnsk  sb   inp vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2    ad=0.87 as=1.74 pd=6.58 ps=13.16 $ clock
xmns3  sn   sp  sb  vss sky130_fd_pr__nfet_01v8     w=5 l=0.15 nf=2    ad=0.725 as=1.45 pd=5.58 ps=11.16 $ hold pair
xmns4  sp   sn  sb  vss sky130_fd_pr__nfet_01v8     w=5 l=0.15 nf=2    ad=0.725 as=1.45 pd=5.58 ps=11.16 $ hold pair
xrs1   vl sp vss sky130_fd_pr__res_high_po w=1.41 l=6 $ 1.65 k
xrs2   vl sn vss sky130_fd_pr__res_high_po w=1.41 l=6 $ 1.65 k

* -----------------------------------------------------------------------------
* Level restore to CMOS
* -----------------------------------------------------------------------------
* The latch outputs sit too close to vdd for a differential pair to reach a
* CMOS low, so each side is AC-coupled into an inverter biased at its own
* threshold. The first two inverters are low-threshold to keep gain at ss and
* -40 C. The footer and pull-up hold every stage static while en is low.
xcp    gp sp sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF, 80 % of the swing reaches gp
xrp    gp hp vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 53 k self-bias
xmpp1  hp   gp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1    ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lvt pfet minimum length
xmnp2  hp   gp  fp  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1    ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 70 uA at the threshold, tt
xmnp3  fp   en  vss vss sky130_fd_pr__nfet_01v8     w=2 l=0.15 nf=2    ad=0.29 as=0.58 pd=2.58 ps=5.16 $ footer, small drop
xmpp4  hp   en  vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ standby pull-up, minimum
xmpp5  kp   hp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1    ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same ratio, so same threshold
xmnp6  kp   hp  vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1    ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same ratio, so same threshold
xmpp7  outp kp  vdd vdd sky130_fd_pr__pfet_01v8     w=3 l=0.15 nf=2    ad=0.435 as=0.87 pd=3.58 ps=7.16 $ drives the next TSPC clock, about 10 fF
xmnp8  outp kp  vss vss sky130_fd_pr__nfet_01v8     w=1.5 l=0.15 nf=2  ad=0.2175 as=0.435 pd=2.08 ps=4.16 $ drives the next TSPC clock

xcn    gn sn sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ matches the sp side
xrn    gn hn vss sky130_fd_pr__res_high_po w=0.35 l=50 $ matches the sp side
xmpn1  hn   gn  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1    ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches the sp side
xmnn2  hn   gn  fn  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1    ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the sp side
xmnn3  fn   en  vss vss sky130_fd_pr__nfet_01v8     w=2 l=0.15 nf=2    ad=0.29 as=0.58 pd=2.58 ps=5.16 $ footer
xmpn4  hn   en  vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ standby pull-up
xmpn5  kn   hn  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1    ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches the sp side
xmnn6  kn   hn  vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1    ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the sp side
xmpn7  outn kn  vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load, wire only
xmnn8  outn kn  vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load, wire only

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
* sp and sn are routed to unequal lengths. The imbalance also moves a
* simulation off the balanced state that the latches start from.
cw_mp   mp   vss 2f
cw_mn   mn   vss 2f
cw_sp   sp   vss 3f
cw_sn   sn   vss 2f
cw_outp outp vss 3f
cw_outn outn vss 1f
.ends cml_div2
