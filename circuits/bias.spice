* =============================================================================
* bias.spice  Beta multiplier, pump and DAC current references
* =============================================================================
.subckt bias en ib_cp ib_dac ib_vco ib_buf vdd vss

* -----------------------------------------------------------------------------
* Enable
* -----------------------------------------------------------------------------
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ standby clamp drive
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* -----------------------------------------------------------------------------
* Beta multiplier, 25 uA a branch
* -----------------------------------------------------------------------------
xmp1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ lvt, so the stack fits 1.71 V when cold
xmp2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2 vbp vbn rs vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 4
xrs   rs  vss vss sky130_fd_pr__res_high_po w=1.41 l=16.2 $ sets 25 uA at tt

* start-up
xsup st enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, about 1 uA while enabled
xsus st vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers the pull-up once the core runs
xsuk vbp st vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls vbp down from the zero state
xsuc st enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* standby clamps
xoffp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Oscillator and buffer references, 100 uA
* -----------------------------------------------------------------------------
xvco ib_vco vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ x4, Vdsat under 0.2 V for the tail diode's low pin
xbuf ib_buf vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 m=4 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ x4

* -----------------------------------------------------------------------------
* Supply over resistor, pump reference
* -----------------------------------------------------------------------------
* divider, vref = 2/9 vdd
xdivs dtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.3 % of the string, turned off in standby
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
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 25 uA from the beta multiplier
xina oa x tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ lvt for input range near 0.4 V
xinb og vref tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlda oa oa vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ x settles 1.0 % below vref at tt and 4.8 % below at ff, 105 C and 1.71 V
xldb og oa vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcc   og vdd sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ dominant pole, 60 deg with the pole at x
xoffg og en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffx x en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ with og, keeps the input pair from conducting in standby

* 40 uA through four segments
xref x og vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ wide, so og stays inside the amplifier's range at ss
xrb1  x    rb1 vss sky130_fd_pr__res_high_po w=1.41 l=8.56
xrb2  rb1  rb2 vss sky130_fd_pr__res_high_po w=1.41 l=8.56
xrb3  rb2  rb3 vss sky130_fd_pr__res_high_po w=1.41 l=8.56
xrb4  rb3  rbs vss sky130_fd_pr__res_high_po w=1.41 l=8.56
xrbs rbs en vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* 20 uA copy, sunk
xcopy nd og vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ half of xref
xnd nd nd vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xoffd nd enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp ib_cp nd vss vss sky130_fd_pr__nfet_01v8 w=15.2 l=4 nf=2 ad=2.204 as=4.408 pd=15.78 ps=31.56 $ trimmed to 20 uA at tt

* -----------------------------------------------------------------------------
* Bandgap current reference, DAC
* -----------------------------------------------------------------------------
* The core resistors are segments the size of the DAC's R_T, so the DAC
* output is a ratio of segments times a bandgap voltage and holds over
* supply, resistor corner and temperature. With equal branches the core could
* also rest with both PNPs off, where the loop has no gain, and a DC operating
* point would land there.
* core, 39 uA a branch at tt
xgpa ga  gb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 m=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xgpb gbn gb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 m=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xgpc gm  gb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 m=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xqa  vss vss ga sky130_fd_pr__pnp_05v5_W3p40L3p40 $ the 0.68 um device leaks tens of uA at 105 C in the kit's model
xqb  vss vss ge sky130_fd_pr__pnp_05v5_W3p40L3p40 m=7
xgr01  gbn   gr01  vss sky130_fd_pr__res_high_po w=1.41 l=7.0 $ 2 of 16 segments, PTAT and CTAT slopes cancel
xgr02  gr01  ge    vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xgra1  ga    gra1  vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xgra2  gra1  gra2  vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xgra3  gra2  gra3  vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xgra4  gra3  gra4  vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xgra5  gra4  gra5  vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xgra6  gra5  gra6  vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xgra7  gra6  gra7  vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xgra8  gra7  gra8  vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xgra9  gra8  gra9  vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xgra10 gra9  gra10 vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xgra11 gra10 gra11 vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xgra12 gra11 gra12 vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xgra13 gra12 gra13 vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xgra14 gra13 gra14 vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xgra15 gra14 gra15 vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xgra16 gra15 gra16 vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xgran gra16 gsa   vss sky130_fd_pr__res_high_po w=1.41 l=1.5 $ 2 % more on the ga side, so the branches differ while both PNPs are off
xgrb1  gbn   grb1  vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xgrb2  grb1  grb2  vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xgrb3  grb2  grb3  vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xgrb4  grb3  grb4  vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xgrb5  grb4  grb5  vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xgrb6  grb5  grb6  vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xgrb7  grb6  grb7  vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xgrb8  grb7  grb8  vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xgrb9  grb8  grb9  vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xgrb10 grb9  grb10 vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xgrb11 grb10 grb11 vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xgrb12 grb11 grb12 vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xgrb13 grb12 grb13 vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xgrb14 grb13 grb14 vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xgrb15 grb14 grb15 vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xgrb16 grb15 gsb   vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xgsa gsa en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgsb gsb en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* amplifier, two stages
xgt  gt  vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xgia gd  ga  gt  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ wide, so the tail keeps its Vsd with 0.86 V inputs when cold
xgib gn  gbn gt  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xgla gd  gd  vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xglb gn  gd  vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgcs gb  gn  vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load density, so gn sits near gd and the offset stays under 1 mV
xgld gb  vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xgcc gb  gz  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xgrz gz  gn  vss sky130_fd_pr__res_high_po w=1.41 l=14.0 $ 3.5 k, puts the zero in the left half plane

* start-up
* Until xgsp carries more than xgsn sinks, ga is lifted and gb is pulled down.
xgsp gsx gb  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA once the core runs
xgsn gsx vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.7 uA from the beta multiplier
xgsh gsx en  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgsk ga  gsx vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgsq vss gsx gb  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a follower that stops about one Vtp above vss, higher than the working gb, so it cannot overdrive the core

* standby clamps
xgof gb  en  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgnf gn  enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ else the second stage conducts into the gb clamp

* 28 uA copy, sunk through a cascode
xgmd gm  gm  vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xgmf gm  enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgpk gk  gb  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgkd gk  gk  vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgkf gk  enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdcc ib_dac gk dcs vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xdac dcs gm vss vss sky130_fd_pr__nfet_01v8 w=24.6 l=8 nf=4 ad=3.567 as=5.35 pd=28.48 ps=42.72 $ sets code 63 near 1.32 V

cw_og  og  vss 2f
cw_x   x   vss 3f
cw_vbp vbp vss 3f
cw_vbn vbn vss 3f
cw_gb  gb  vss 3f
cw_ga  ga  vss 3f
.ends bias
