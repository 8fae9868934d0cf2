* =============================================================================
* cml_buf.spice  CML clock buffer into the serializer
* =============================================================================
.subckt cml_buf inp inn outp outn ibias en vdd vss

* -----------------------------------------------------------------------------
* Input coupling and gate bias
* -----------------------------------------------------------------------------
xcp   inp   gp               sky130_fd_pr__cap_mim_m3_1 w=6.5  l=6.5  $ about 85 fF, the tank sees about 26 fF through it
xcn   inn   gn               sky130_fd_pr__cap_mim_m3_1 w=6.5  l=6.5
xrbp  ibias gp    vss        sky130_fd_pr__res_high_po w=0.35 l=19.2 $ 20 k, high-pass corner near 60 MHz
xrbn  ibias gn    vss        sky130_fd_pr__res_high_po w=0.35 l=19.2
xcb   ibias vss              sky130_fd_pr__cap_mim_m3_1 w=15   l=15   $ holds the gate bias against the common-mode kick

* -----------------------------------------------------------------------------
* Pair and loads
* -----------------------------------------------------------------------------
xmn1  outn  gp    tail  vss  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=6
+ ad=3.48  as=4.64  pd=25.74 ps=34.32 $ lvt for tail headroom, narrow for gate swing
xmn2  outp  gn    tail  vss  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=6
+ ad=3.48  as=4.64  pd=25.74 ps=34.32
xnp   gp    outp             sky130_fd_pr__cap_mim_m3_1 w=2.4  l=2.4  $ about Cgd, cancels the Miller load on the gate
xnn   gn    outn             sky130_fd_pr__cap_mim_m3_1 w=2.4  l=2.4
xrlp  vdd   outp  vss        sky130_fd_pr__res_high_po w=5.73 l=3.4  $ about 265 ohm, settles the 60 fF load in a half period
xrln  vdd   outn  vss        sky130_fd_pr__res_high_po w=5.73 l=3.4

* -----------------------------------------------------------------------------
* Tail mirror, 45 to 1
* -----------------------------------------------------------------------------
* The pair's gates are biased one resistor drop above the diode. The tail node
* then sits near 100 uA times that resistor, clear of the tail's saturation edge
* at every corner, which a divider from vdd would not give at the slow corner.
xrx   ibias nb    vss        sky130_fd_pr__res_high_po w=1.41 l=20   $ about 4.9 k, tail node near 0.4 V
xmnd  nb    nb    vss   vss  sky130_fd_pr__nfet_01v8 w=10  l=0.5 nf=1
+ ad=2.9   as=2.9   pd=20.58  ps=20.58  $ one tail finger
xmnt  tail  nb    vss   vss  sky130_fd_pr__nfet_01v8 w=450 l=0.5 nf=45
+ ad=66.7  as=66.7  pd=473.34 ps=473.34 $ 45 fingers, 4.2 mA at 100 uA

* Enable
xmpinv enb   en    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xmninv enb   en    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnoff nb    enb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the idle diode at vss

* Wire loads
cw_inp  inp  vss 2f
cw_inn  inn  vss 2f
cw_gp   gp   vss 1f
cw_gn   gn   vss 1f
cw_tail tail vss 3f
cw_outp outp vss 5f
cw_outn outn vss 5f
.ends cml_buf
