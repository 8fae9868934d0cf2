* =============================================================================
* pfd.spice  Three-state phase-frequency detector with reset delay
* =============================================================================
.subckt pfd ref fb rst up upb dn dnb vdd vss

* -----------------------------------------------------------------------------
* State latches
* -----------------------------------------------------------------------------
* Each state is a single-phase dynamic stage with its input tied high, so
* the clock edge reaches the state node through one wide stack. Kit
* flip-flops are not used because their small devices gave up to 30 ps of
* random clock-to-Q skew at ss and -40 C. qupa and qdna are low while the
* state is set and float for at most one reset pulse.
* ref
xmps1 refp rsth vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmps2 refx ref refp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmns3 refx rsth vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmps4 qupa refx vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ its rise ends the pulse, so it sets the reset width
xmns5 qupa ref refs vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 4 um stack, so mismatch adds under 1 ps to the edge
xmns6 refs refx vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmns7 qup qupa vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmps8 qup qupa vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* fb
xmpf1 fbp rsth vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpf2 fbx fb fbp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnf3 fbx rsth vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpf4 qdna fbx vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ its rise ends the pulse, so it sets the reset width
xmnf5 qdna fb fbs vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 4 um stack, so mismatch adds under 1 ps to the edge
xmnf6 fbs fbx vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmnf7 qdn qdna vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpf8 qdn qdna vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* -----------------------------------------------------------------------------
* Reset path
* -----------------------------------------------------------------------------
* The AND of both states and the external clear share one AOI gate, whose
* two stacks take qup and qdn in opposite order, so both states see the
* same load. The width is five gate delays and no RC stage, which gives
* 175 ps at ff and -40 C and 300 ps at ss and 105 C.
xclear  qup qdn rst vss vss vdd vdd clrb sky130_fd_sc_hd__a21oi_2
xmnr1 rsth clrb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpr2 rsth clrb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* -----------------------------------------------------------------------------
* Output drivers
* -----------------------------------------------------------------------------
* up
xmnu1 qupi qupa vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inverting half of the split, sized so the spill charge changes sign between ss and ff
xmpu2 qupi qupa vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=2 ad=0.6525 as=1.305 pd=5.08 ps=10.16
xmnu3 qupt vdd qupa vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pass gate, delay of the inverter beside it
xmpu4 qupt vss qupa vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnu5 upb qupi vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmpu6 upb qupi vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmnu7 up qupt vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmpu8 up qupt vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmnu9 upb up vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ weak cross-coupled pair
xmpu10 upb up vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmnu11 up upb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmpu12 up upb vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* dn
xmnd1 qdni qdna vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inverting half of the split, sized so the spill charge changes sign between ss and ff
xmpd2 qdni qdna vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=2 ad=0.6525 as=1.305 pd=5.08 ps=10.16
xmnd3 qdnt vdd qdna vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pass gate, delay of the inverter beside it
xmpd4 qdnt vss qdna vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnd5 dnb qdni vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmpd6 dnb qdni vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmnd7 dn qdnt vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmpd8 dn qdnt vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmnd9 dnb dn vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ weak cross-coupled pair
xmpd10 dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmnd11 dn dnb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmpd12 dn dnb vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* wire loads
cw_qupa qupa vss 2f
cw_qdna qdna vss 2f
cw_rsth rsth vss 3f
cw_up   up   vss 4f
cw_upb  upb  vss 4f
cw_dn   dn   vss 4f
cw_dnb  dnb  vss 4f
.ends pfd
