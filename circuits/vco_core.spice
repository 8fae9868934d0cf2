* =============================================================================
* vco_core.spice  Complementary LC oscillator core with varactors and MIM bank
* =============================================================================
.subckt vco_core outp outn vctrl b3 b2 b1 b0 ibias en vdd vss

* -----------------------------------------------------------------------------
* Tail mirror, ratio 44
* -----------------------------------------------------------------------------
xmpd  ibias ibias vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=48  l=0.5  nf=2
+ ad=6.96  as=13.92 pd=48.58 ps=97.16 $ two 24 um fingers, as the tail's
xrf   ibias pg    vdd        sky130_fd_pr__res_high_po w=0.35 l=21.5 $ 20 k
xcf   pg    vdd              sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 16 ns with xrf, filters mirror noise
xmpen pg    en    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29  as=0.29  pd=2.58  ps=2.58  $ pulls the tail gate up in standby
xmpt  tail  pg    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=528 l=0.5 nf=22 m=4
+ ad=76.56 as=83.52 pd=534.4 ps=583   $ ratio 44, so 3.5 mA at the tail's lower Vds

* -----------------------------------------------------------------------------
* Cross-coupled pairs
* -----------------------------------------------------------------------------
* Both pairs are low-threshold so that the tail keeps 0.2 V or more at 1.71 V.
xmp1  outp  outn  tail  vdd  sky130_fd_pr__pfet_01v8_lvt w=95  l=0.35 nf=19
+ ad=14.5  as=14.5  pd=105.8 ps=105.8 $ wide, so the tail keeps its headroom
xmp2  outn  outp  tail  vdd  sky130_fd_pr__pfet_01v8_lvt w=95  l=0.35 nf=19
+ ad=14.5  as=14.5  pd=105.8 ps=105.8
xmn1  outp  outn  vss   vss  sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8
+ ad=5.8   as=7.25  pd=42.32 ps=52.9  $ sets the tank common mode near 0.7 V
xmn2  outn  outp  vss   vss  sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8
+ ad=5.8   as=7.25  pd=42.32 ps=52.9

* -----------------------------------------------------------------------------
* Varactors
* -----------------------------------------------------------------------------
* The gates are AC-coupled and split into two groups biased 0.7 V apart, so the
* gain is spread over the 0.35 to 1.35 V window instead of peaking near 0.4 V.
* A short gate (l = 0.18) gives the varactor a Q of 6 to 15 at 5 GHz, against
* 1 to 3 for the default l = 0.5.
xccpa outp  gpa              sky130_fd_pr__cap_mim_m3_1 w=15.3 l=15.3
xccna outn  gna              sky130_fd_pr__cap_mim_m3_1 w=15.3 l=15.3
xvpa  gpa   vct   vss        sky130_fd_pr__cap_var_lvt w=2 l=0.18 m=36
xvna  gna   vct   vss        sky130_fd_pr__cap_var_lvt w=2 l=0.18 m=36
xrgpa gpa   vga   vss        sky130_fd_pr__res_high_po w=0.35 l=20 $ 19 k, 8 ns with the gate
xrgna gna   vga   vss        sky130_fd_pr__res_high_po w=0.35 l=20

xccpb outp  gpb              sky130_fd_pr__cap_mim_m3_1 w=15.3 l=15.3
xccnb outn  gnb              sky130_fd_pr__cap_mim_m3_1 w=15.3 l=15.3
xvpb  gpb   vct   vss        sky130_fd_pr__cap_var_lvt w=2 l=0.18 m=36
xvnb  gnb   vct   vss        sky130_fd_pr__cap_var_lvt w=2 l=0.18 m=36
xrgpb gpb   vgb   vss        sky130_fd_pr__res_high_po w=0.35 l=20
xrgnb gnb   vgb   vss        sky130_fd_pr__res_high_po w=0.35 l=20

* -----------------------------------------------------------------------------
* Varactor gate reference
* -----------------------------------------------------------------------------
* The gate bias is two diode drops fed by a copy of the tail mirror, so it
* follows vdd by about 0.1 V/V, and the bias current's flicker reaches it
* only through the diodes' gm. The diodes' fall with temperature offsets the
* rise of the current, so vga and vgb stay within 70 mV over the corners.
xmpr  vgb   pg    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=2
+ ad=1.74  as=3.48  pd=12.58 ps=25.16 $ 25 uA, a quarter of the mirror input
xmnr2 vgb   vgb   vga   vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2
+ ad=2.32  as=4.64  pd=16.58 ps=33.16 $ low threshold, so vgb stays near 1.5 V
xmnr  vga   vga   vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
+ ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 0.25 V overdrive, where its drift cancels the current's
xcva  vga   vss              sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcvb  vgb   vss              sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* -----------------------------------------------------------------------------
* Varactor well filter
* -----------------------------------------------------------------------------
* The wells draw the tank's second harmonic. Their own capacitance and a
* local MIM return it to ground inside the core, and the series resistor
* keeps it off the loop filter. Together they are the filter's C3, so the
* MIM is only what the wells lack of 0.8 pF.
xrv   vctrl vct   vss        sky130_fd_pr__res_high_po w=1.41 l=2.2
xcv   vct   vss              sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* -----------------------------------------------------------------------------
* Capacitor bank, binary
* -----------------------------------------------------------------------------
* Each bit is a MIM pair with a differential NMOS switch between its bottom
* plates. The plates are pulled through 46 k to the inverted bit, whose
* inverter runs from the lower reference diode (vga, 0.77 to 0.84 V over
* corners), so an open switch's plates swing about vga with their junctions
* reverse-biased and stay under 1.95 V at ff with the tank rail to rail. The smaller bits' MIMs
* are drawn slightly larger to make up for their share of fixed parasitics.
xmpinv0 nb0   b0    vga   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29  as=0.29  pd=2.58  ps=2.58
xmninv0 nb0   b0    vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58  ps=1.58
xcp0  outp  xp0              sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 m=1
xcn0  outn  xn0              sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 m=1
xmns0 xp0   b0    xn0   vss  sky130_fd_pr__nfet_01v8 w=9.6 l=0.18 nf=2
+ ad=1.392 as=2.784 pd=10.18 ps=20.36 $ width follows the MIM, so every bit has one RC
xrp0  xp0   nb0   vss        sky130_fd_pr__res_high_po w=0.35 l=50
xrn0  xn0   nb0   vss        sky130_fd_pr__res_high_po w=0.35 l=50

xmpinv1 nb1   b1    vga   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29  as=0.29  pd=2.58  ps=2.58
xmninv1 nb1   b1    vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58  ps=1.58
xcp1  outp  xp1              sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33 m=2
xcn1  outn  xn1              sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33 m=2
xmns1 xp1   b1    xn1   vss  sky130_fd_pr__nfet_01v8 w=19.2 l=0.18 nf=4
+ ad=2.784 as=4.176 pd=20.36 ps=30.54
xrp1  xp1   nb1   vss        sky130_fd_pr__res_high_po w=0.35 l=50
xrn1  xn1   nb1   vss        sky130_fd_pr__res_high_po w=0.35 l=50

xmpinv2 nb2   b2    vga   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29  as=0.29  pd=2.58  ps=2.58
xmninv2 nb2   b2    vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58  ps=1.58
xcp2  outp  xp2              sky130_fd_pr__cap_mim_m3_1 w=4.17 l=4.17 m=4
xcn2  outn  xn2              sky130_fd_pr__cap_mim_m3_1 w=4.17 l=4.17 m=4
xmns2 xp2   b2    xn2   vss  sky130_fd_pr__nfet_01v8 w=38.4 l=0.18 nf=8
+ ad=5.568 as=6.96  pd=40.72 ps=50.9
xrp2  xp2   nb2   vss        sky130_fd_pr__res_high_po w=0.35 l=50
xrn2  xn2   nb2   vss        sky130_fd_pr__res_high_po w=0.35 l=50

xmpinv3 nb3   b3    vga   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29  as=0.29  pd=2.58  ps=2.58
xmninv3 nb3   b3    vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58  ps=1.58
xcp3  outp  xp3              sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1 m=8
xcn3  outn  xn3              sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1 m=8
xmns3a xp3   b3    xn3   vss  sky130_fd_pr__nfet_01v8 w=38.4 l=0.18 nf=8
+ ad=5.568 as=6.96  pd=40.72 ps=50.9  $ two copies of the bit 2 switch
xmns3b xp3   b3    xn3   vss  sky130_fd_pr__nfet_01v8 w=38.4 l=0.18 nf=8
+ ad=5.568 as=6.96  pd=40.72 ps=50.9
xrp3  xp3   nb3   vss        sky130_fd_pr__res_high_po w=0.35 l=50
xrn3  xn3   nb3   vss        sky130_fd_pr__res_high_po w=0.35 l=50

.ends vco_core
