* =============================================================================
* cp.spice  Current-steering charge pump with replica amplifier
* =============================================================================
.subckt cp up upb dn dnb out en icp1 icp0 ibias vdd vss

* -----------------------------------------------------------------------------
* Reference current and trim
* -----------------------------------------------------------------------------
xmpb0 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10 $ 20 uA input, 2 uA a unit
xmpb1 vbn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=7 $ x0.7 always
xmpb2 trim0 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 $ +0.3 with icp0
xmpb3 trim1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=7 $ +0.7 with icp1
xmpb4 trim2 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 $ +0.3 with both
xmnb5 vbn icp0 trim0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low Vt, its source sits at vbn
xmnb6 vbn icp1 trim1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnb7 trim3 icp1 trim2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnb8 vbn icp0 trim3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS reference, one finger of the pump source
xmnb9  vbn vbn nbs vss sky130_fd_pr__nfet_01v8 w=15 l=3 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmnb10 nbs vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies the enable switch drop

* -----------------------------------------------------------------------------
* Enable
* -----------------------------------------------------------------------------
xmne1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpe2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* -----------------------------------------------------------------------------
* Pump
* -----------------------------------------------------------------------------
* Both sources run all the time and their switches sit in the drains, so the
* source nodes pd and nd stay put. Each current goes to out or to the dump,
* and the dump is held at out, so steering moves no charge through out.
xmpp1 pe enb vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ off with en low, out then floats
xmpp2 pd vbp pe vdd sky130_fd_pr__pfet_01v8 w=300 l=1.5 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3 $ regular Vt and 450 um2, so it matches the replica to 0.5 %
xmpp3 out upb pd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ 50 mV at x1, so the source stays saturated at out = 1.35 V
xmpp4 dump up pd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xmnn4 out dn nd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnn3 dump dnb nd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnn2 nd vbn ne vss sky130_fd_pr__nfet_01v8 w=150 l=3 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.5 $ ten reference fingers
xmnn1 ne en vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* Dummy switches on the replica source nodes give dn and dnb the PMOS gate
* load that up and upb see, and up and upb the NMOS one. Each pair switches in
* opposite directions, so their channel charge cancels in the replica.
xmnd1 rnd up rnd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnd2 rnd upb rnd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpd3 rpd dn rpd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xmpd4 rpd dnb rpd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* -----------------------------------------------------------------------------
* Replica branch, half scale, switches always on
* -----------------------------------------------------------------------------
xmpr1 rpe vss vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xmpr2 rpd vbp rpe vdd sky130_fd_pr__pfet_01v8 w=150 l=1.5 nf=15 ad=23.2 as=23.2 pd=164.6 ps=164.6
xmpr3 rep vss rpd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmnr3 rep vdd rnd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnr2 rnd vbn rne vss sky130_fd_pr__nfet_01v8 w=75 l=3 nf=5 ad=13.05 as=13.05 pd=91.74 ps=91.74
xmnr1 rne vdd vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* -----------------------------------------------------------------------------
* Replica amplifier
* -----------------------------------------------------------------------------
* Two symmetrical OTAs, one per input polarity, share the output vbp, so the
* replica node follows out over the whole control window.
* NMOS input half
xmna0 tn vbn vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=3 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 10 uA tail
xmna1 na1 rep tn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt so the pair still works at out = 0.65 V
xmna2 na2 out tn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa3 na1 na1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpa4 na2 na2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpa5 vbp na1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpa6 nm na2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmna7 nm nm vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmna8 vbp nm vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PMOS input half
xmpc0 tp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 $ 10 uA tail
xmpc1 nc1 rep tp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low Vt so the pair still works at out = 0.95 V
xmpc2 nc2 out tp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnc3 nc1 nc1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc4 nc2 nc2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc5 vbp nc1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc6 pm nc2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc7 pm pm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpc8 vbp pm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* compensation
* The source gates put about 6 pF on vbp, which sets the second pole. The
* tails are cut to 10 uA to keep the crossover below it.
xcc repz vbp sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=3 $ Miller, 1.5 pF
xrz rep repz vss sky130_fd_pr__res_high_po w=0.69 l=20 $ about 10 k, moves the Miller zero into the left half-plane
xcbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ holds vbn against switch kick

* -----------------------------------------------------------------------------
* Dump buffer
* -----------------------------------------------------------------------------
* The same two-half OTA as a unity-gain follower from out to the dump. At
* rest the two dumped currents cancel, so it only carries their mismatch.
* An offset of the dump from out moves pd and nd at every switching and
* spills their charge into out (0.3 fC a millivolt), so its tails are 20 uA
* and its mirrors long.
* NMOS input half
xmnf0 tf vbn vss vss sky130_fd_pr__nfet_01v8 w=15 l=3 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 20 uA tail
xmnf1 nf1 out tf vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnf2 nf2 dump tf vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpf3 nf1 nf1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpf4 nf2 nf2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpf5 dump nf1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice the branch current
xmpf6 fm nf2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnf7 fm fm vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnf8 dump fm vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* PMOS input half
xmpg0 tg ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10 $ 20 uA tail
xmpg1 ng1 out tg vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmpg2 ng2 dump tg vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmng3 ng1 ng1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmng4 ng2 ng2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmng5 dump ng1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmng6 gm ng2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpg7 gm gm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpg8 dump gm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcdump dump vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF, sets the follower's pole and limits the swing of long one-sided pulses

* wire loads
cw_out  out  vss 5f
cw_pd   pd   vss 4f
cw_nd   nd   vss 3f
cw_dump dump vss 6f
cw_vbp  vbp  vss 5f
cw_vbn  vbn  vss 5f
cw_rep  rep  vss 2f
.ends cp
