* =============================================================================
* dac.spice  6-bit current-steering preset DAC with switched R_T
* =============================================================================
.subckt dac code5 code4 code3 code2 code1 code0 preset out ibias vdd vss

* -----------------------------------------------------------------------------
* Mirror input, 20 uA in preset only
* -----------------------------------------------------------------------------
xmpdio pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 m=7 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit sources run at 20/7 uA
xmnsw pg preset ibias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpcl pg preset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate line to vdd, every source off

* -----------------------------------------------------------------------------
* Offset, 56 units
* -----------------------------------------------------------------------------
xmpinv pb preset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmninv pb preset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpsrco ho pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 m=56 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 56 units put code 0 near 0.2 vdd
xmpouto out pb ho vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 m=28 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, so the source node sits low and the sources keep their Vsd
xmpdmpo vss preset ho vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 m=28 ad=0.58 as=0.58 pd=4.58 ps=4.58

* -----------------------------------------------------------------------------
* Binary sources, steered by code AND preset
* -----------------------------------------------------------------------------
* bit 0, 2 units
xmpna0 sb0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpnb0 sb0 preset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnnc0 sb0 code0 nn0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnnd0 nn0 preset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpinv0 s0 sb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmninv0 s0 sb0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpsrc0 h0 pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ binary weight, 2 units an LSB
xmpout0 out sb0 h0 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit switch per two sources
xmpdmp0 vss s0 h0 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 1, 4 units
xmpna1 sb1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpnb1 sb1 preset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnnc1 sb1 code1 nn1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnnd1 nn1 preset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpinv1 s1 sb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmninv1 s1 sb1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpsrc1 h1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpout1 out sb1 h1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpdmp1 vss s1 h1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 2, 8 units
xmpna2 sb2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpnb2 sb2 preset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnnc2 sb2 code2 nn2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnnd2 nn2 preset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpinv2 s2 sb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmninv2 s2 sb2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpsrc2 h2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpout2 out sb2 h2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpdmp2 vss s2 h2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 3, 16 units
xmpna3 sb3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpnb3 sb3 preset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnnc3 sb3 code3 nn3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnnd3 nn3 preset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpinv3 s3 sb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmninv3 s3 sb3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpsrc3 h3 pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpout3 out sb3 h3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpdmp3 vss s3 h3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 4, 32 units
xmpna4 sb4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpnb4 sb4 preset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnnc4 sb4 code4 nn4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnnd4 nn4 preset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpinv4 s4 sb4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmninv4 s4 sb4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpsrc4 h4 pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 m=32 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpout4 out sb4 h4 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpdmp4 vss s4 h4 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 5, 64 units
xmpna5 sb5 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpnb5 sb5 preset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnnc5 sb5 code5 nn5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnnd5 nn5 preset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpinv5 s5 sb5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmninv5 s5 sb5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpsrc5 h5 pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 m=64 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpout5 out sb5 h5 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 m=32 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpdmp5 vss s5 h5 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 m=32 ad=0.58 as=0.58 pd=4.58 ps=4.58

* -----------------------------------------------------------------------------
* R_T, closed by preset
* -----------------------------------------------------------------------------
xrt   out rt  vss sky130_fd_pr__res_high_po w=1.41 l=8.56 $ 2.25 k, one bias segment
xmnrts rt preset vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ Ron ratio matched to the bias block's R_b switch

cw_out   out   vss 10f
cw_pg    pg    vss 20f
cw_ibias ibias vss 10f
.ends dac
