* =============================================================================
* cp.spice  Source-switched charge pump with replica amplifier
* =============================================================================
.subckt cp up upb dn dnb out en icp1 icp0 ibias vdd vss

* -----------------------------------------------------------------------------
* Reference current and trim
* -----------------------------------------------------------------------------
xmb0 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10 $ 20 uA input, 2 uA a unit
xmb1 vbn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=7 $ x0.7 always
xmb2 trim0 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 $ +0.3 with icp0
xmb3 trim1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=7 $ +0.7 with icp1
xmb4 trim2 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 $ +0.3 with both
xmb5 vbn icp0 trim0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low Vt, its source sits at vbn
xmb6 vbn icp1 trim1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb7 trim3 icp1 trim2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb8 vbn icp0 trim3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS reference, one tenth of the pump source with its two switches
xmb9 vbn vbn nbs1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the pump source
xmb10 nbs1 vdd nbs2 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ copies the dn switch drop
xmb11 nbs2 vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies the enable switch drop

* -----------------------------------------------------------------------------
* Enable
* -----------------------------------------------------------------------------
xme1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xme2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* -----------------------------------------------------------------------------
* Pump
* -----------------------------------------------------------------------------
xmp1 pe enb vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=2 ad=6.96 as=13.92 pd=48.58 ps=97.16 $ off with en low, out then floats
xmp2 ps upb pe vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ up switch in the source, far from out
xmp3 vss up vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ up sees the gate that dn drives
xmp4 out vbp ps vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ 200 uA, low Vt keeps it saturated at out = 1.35 V
xmn4 out vbn ns vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48 $ ten units of the reference
xmn3 vdd dnb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ dnb sees the gate that upb drives
xmn2 ns dn ne vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ dn switch in the source
xmn1 ne en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* -----------------------------------------------------------------------------
* Replica branch, half scale, switches always on
* -----------------------------------------------------------------------------
xmr1 rpe vss vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmr2 rps vss rpe vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmr3 rep vbp rps vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xmr4 rep vbn rns vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
xmr5 rns vdd rne vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmr6 rne vdd vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* -----------------------------------------------------------------------------
* Replica amplifier
* -----------------------------------------------------------------------------
* Two symmetrical OTAs, one per input polarity, share the output vbp, so the
* replica node follows out over the whole control window.
* NMOS input half
xma0 tn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA tail
xma1 na1 rep tn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt so the pair still works at out = 0.65 V
xma2 na2 out tn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma3 na1 na1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma4 na2 na2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma5 vbp na1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma6 nm na2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma7 nm nm vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xma8 vbp nm vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PMOS input half
xmc0 tp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10 $ 20 uA tail
xmc1 nc1 rep tp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low Vt so the pair still works at out = 0.95 V
xmc2 nc2 out tp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmc3 nc1 nc1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc4 nc2 nc2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc5 vbp nc1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc6 pm nc2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc7 pm pm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc8 vbp pm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* compensation
xcc repz vbp sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ Miller, splits the vbp and replica poles
xrz rep repz vss sky130_fd_pr__res_high_po w=0.69 l=20 $ about 10 k, moves the Miller zero into the left half-plane
xcbp vdd vbp sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=3 $ holds vbp against switch kick
xcbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2 $ holds vbn against switch kick

* wire loads
cw_out out vss 5f
cw_ps ps vss 2f
cw_ns ns vss 2f
cw_vbp vbp vss 5f
cw_vbn vbn vss 5f
cw_rep rep vss 2f
.ends cp
