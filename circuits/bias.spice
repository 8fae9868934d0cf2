* =============================================================================
* bias.spice  Beta multiplier and supply-over-resistor current references
* =============================================================================
.subckt bias en ib_cp ib_dac ib_vco ib_buf vdd vss

* -----------------------------------------------------------------------------
* Enable
* -----------------------------------------------------------------------------
xmpinv enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ standby clamp drive
xmninv enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* -----------------------------------------------------------------------------
* Beta multiplier, 25 uA a branch
* -----------------------------------------------------------------------------
xmp1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ lvt, so the stack fits 1.71 V when cold
xmp2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2 vbp vbn rs vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ K = 4
xrs   rs  vss vss sky130_fd_pr__res_high_po w=1.41 l=15.3 $ sets 25 uA at tt

* start-up
xmpsup st enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, about 3 uA while enabled
xmnsus st vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers the pull-up once the core runs
xmnsuk vbp st vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pulls vbp down from the zero state, weak so that the core overshoots little
xmnsuc st enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* standby clamps
xmpoff vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnoff vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Buffer reference, 100 uA
* -----------------------------------------------------------------------------
xmpbuf ib_buf vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 m=4 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ x4

* -----------------------------------------------------------------------------
* Oscillator reference, flat 100 uA
* -----------------------------------------------------------------------------
* xmnvo holds va at the gate-source voltage of xmnvs and carries every current
* drawn from va, so its drain is the output and acts as its own cascode. xrvt
* turns that voltage into a current that falls with temperature. xrvq carries
* the difference of the gate-source voltages of xmnvq and the wide xmnvw, which
* rises with absolute temperature, less the beta multiplier copy of xmpvp.
* A plain beta multiplier copy in place of the xrvq term scales with the
* threshold corner as well as the resistor's and left 2.7 % at ss and 2.8 % at
* ff (bench bias, commit 1443a33). The rising terms cancel in part, so xmpvp,
* xmnvw and xrvq keep their ratios to each other.
xmpvb   vb     vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16   l=2   nf=2  ad=2.32   as=4.64   pd=16.58   ps=33.16   $ 25 uA, as xmp2
xmnvs   vb     va  vss vss sky130_fd_pr__nfet_01v8_lvt w=20   l=1   nf=2  ad=2.9    as=5.8    pd=20.58   ps=41.16   $ near weak inversion, va 0.53 to 0.58 V
xmnvo   ib_vco vb  va  vss sky130_fd_pr__nfet_01v8_lvt w=100  l=0.5 nf=10 ad=14.5   as=17.4   pd=102.9   ps=123.48  $ wide, so vb stays low enough for xmpvb at 1.71 V
xrvt    va     vss vss     sky130_fd_pr__res_high_po   w=1.41 l=30                                               $ 76 uA at tt, drawn as xrs
xmpvq   vq     vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16   l=2   nf=2  ad=2.32   as=4.64   pd=16.58   ps=33.16   $ 25 uA, as xmp2
xmnvq   vq     vq  vss vss sky130_fd_pr__nfet_01v8_lvt w=20   l=2   nf=2  ad=2.9    as=5.8    pd=20.58   ps=41.16
xmnvw   va     vq  vqs vss sky130_fd_pr__nfet_01v8_lvt w=1470 l=0.5 nf=24 ad=213.15 as=230.91 pd=1476.96 ps=1600.04 $ 294 times the width over length of xmnvq at the same current, weak inversion
xrvq    vqs    vss vss     sky130_fd_pr__res_high_po   w=1.41 l=8.15                                             $ 85 uA at tt, 0.13 to 0.26 V across it
xmpvp   vqs    vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=37.2 l=2   nf=2  ad=5.394  as=10.788 pd=37.78   ps=75.56   $ 60 uA returned, sets the slope against xrvt
xmnvsb  vb     enb vss vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58    ps=2.58
xmnvqsb vq     enb vss vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58    ps=2.58

* -----------------------------------------------------------------------------
* Supply over resistor, pump and DAC references
* -----------------------------------------------------------------------------
* divider, vref = 2/9 vdd
xmpdivs dtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.7 % of the string, turned off in standby
xdiv1  dtop  d8    vss sky130_fd_pr__res_high_po w=0.35 l=12.6
xdiv2  d8    d7    vss sky130_fd_pr__res_high_po w=0.35 l=12.6
xdiv3  d7    d6    vss sky130_fd_pr__res_high_po w=0.35 l=12.6
xdiv4  d6    d5    vss sky130_fd_pr__res_high_po w=0.35 l=12.6
xdiv5  d5    d4    vss sky130_fd_pr__res_high_po w=0.35 l=12.6
xdiv6  d4    d3    vss sky130_fd_pr__res_high_po w=0.35 l=12.6
xdiv7  d3    vref  vss sky130_fd_pr__res_high_po w=0.35 l=12.6
xdiv8  vref  d1    vss sky130_fd_pr__res_high_po w=0.35 l=12.6
xdiv9  d1    vss   vss sky130_fd_pr__res_high_po w=0.35 l=12.6

* amplifier
xmptail tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 25 uA from the beta multiplier
xmpina oa x tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ lvt for input range near 0.4 V
xmpinb og vref tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmnlda oa oa vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ x settles 1.0 % below vref at tt and 5.2 % below at ff, 105 C and 1.71 V
xmnldb og oa vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcc   og vdd sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ dominant pole, 60 deg with the pole at x
xmpoffg og en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpoffx x en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ with og, keeps the input pair from conducting in standby

* 43 uA through four segments drawn like the DAC's R_T, so the resistor's
* spread and temperature coefficient cancel in the DAC output
xmpref x og vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ wide, so og stays inside the amplifier's range at ss
xrb1  x    rb1 vss sky130_fd_pr__res_high_po w=1.41 l=8.56 $ each segment equals R_T
xrb2  rb1  rb2 vss sky130_fd_pr__res_high_po w=1.41 l=8.56
xrb3  rb2  rb3 vss sky130_fd_pr__res_high_po w=1.41 l=8.56
xrb4  rb3  rbs vss sky130_fd_pr__res_high_po w=1.41 l=8.56
xmnrbs rbs en vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same on-resistance ratio as the DAC's R_T switch

* 20 uA copies, sunk
xmpcopy nd og vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ half of xmpref, 21.5 uA
xmnnd nd nd vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmnoffd nd enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmncp ib_cp nd vss vss sky130_fd_pr__nfet_01v8 w=15.2 l=4 nf=2 ad=2.204 as=4.408 pd=15.78 ps=31.56 $ trimmed to 20 uA at tt
* The DAC output rises about 1.5 % from -40 to 105 C at a fixed code, 1.240 to
* 1.260 V at tt and 1.312 to 1.331 V at ff (bench dac, commit 38abdb7)
xmndac ib_dac nd vss vss sky130_fd_pr__nfet_01v8 w=16.15 l=4 nf=2 ad=2.342 as=4.684 pd=16.73 ps=33.46 $ code 63 near 1.33 V at 1.89 V

cw_og  og  vss 2f
cw_x   x   vss 3f
cw_vbp vbp vss 3f
cw_vbn vbn vss 3f
cw_vb  vb  vss 3f
cw_va  va  vss 5f
cw_vq  vq  vss 10f
cw_vqs vqs vss 10f
.ends bias
