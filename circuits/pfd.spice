* =============================================================================
* pfd.spice  Three-state phase-frequency detector with reset delay
* =============================================================================
.subckt pfd ref fb rst up upb dn dnb vdd vss

* -----------------------------------------------------------------------------
* State flip-flops
* -----------------------------------------------------------------------------
xffup ref vdd rstb vss vss vdd vdd qup sky130_fd_sc_hd__dfrtp_1
xffdn fb  vdd rstb vss vss vdd vdd qdn sky130_fd_sc_hd__dfrtp_1

* -----------------------------------------------------------------------------
* Reset path
* -----------------------------------------------------------------------------
* The AND of both states and the external clear share one AOI gate, whose
* two stacks take qup and qdn in opposite order, so both flip-flops see the
* same load. The RC stage spreads less over corners than gate delay does.
* The outputs are gated with rstb, so a pulse ends one gate after rstb falls
* and the slow clear-to-Q of the kit flip-flop stays out of its width.
xclear  qup qdn rst vss vss vdd vdd clrb sky130_fd_sc_hd__a21oi_2
xdelay1 clrb vss vss vdd vdd clr sky130_fd_sc_hd__inv_2
xrdelay clr clrd vss sky130_fd_pr__res_high_po w=0.35 l=1 $ about 2 k, mostly head resistance
xcdelay clrd vss sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7 $ 6 fF, centres 150 to 350 ps from ff cold to ss cold
xdelay2 clrd vss vss vdd vdd rstb sky130_fd_sc_hd__inv_2

* -----------------------------------------------------------------------------
* Output drivers
* -----------------------------------------------------------------------------
* up
xmu1 qupa qup qups vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate ends the pulse on rstb, ahead of the slow clear-to-Q
xmu2 qups rstb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmu3 qupa qup vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmu4 qupa rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmu5 qupi qupa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverting half of the split
xmu6 qupi qupa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmu7 qupt vdd qupa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate, delay of the inverter beside it
xmu8 qupt vss qupa vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xmu9 upb qupi vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives a pump switch gate
xmu10 upb qupi vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmu11 up qupt vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmu12 up qupt vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmu13 upb up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-coupled pair aligns the crossings
xmu14 upb up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmu15 up upb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmu16 up upb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* dn
xmd1 qdna qdn qdns vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate ends the pulse on rstb, ahead of the slow clear-to-Q
xmd2 qdns rstb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmd3 qdna qdn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmd4 qdna rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmd5 qdni qdna vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverting half of the split
xmd6 qdni qdna vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmd7 qdnt vdd qdna vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate, delay of the inverter beside it
xmd8 qdnt vss qdna vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xmd9 dnb qdni vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives a pump switch gate
xmd10 dnb qdni vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmd11 dn qdnt vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmd12 dn qdnt vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmd13 dnb dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-coupled pair aligns the crossings
xmd14 dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmd15 dn dnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd16 dn dnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire loads
cw_qup  qup  vss 2f
cw_qdn  qdn  vss 2f
cw_rstb rstb vss 3f
cw_up   up   vss 4f
cw_upb  upb  vss 4f
cw_dn   dn   vss 4f
cw_dnb  dnb  vss 4f
.ends pfd

