* =============================================================================
* pll_top.spice  Oscillator, divider chain and PLL top levels
* =============================================================================
* Levels above the leaf cells. Leaves come from the netlist that the bench
* includes, so an extracted leaf replaces its schematic here too.

* -----------------------------------------------------------------------------
* Oscillator: core and coil
* -----------------------------------------------------------------------------
.subckt vco outp outn vctrl b3 b2 b1 b0 ibias en vdd vss
xcore outp outn vctrl b3 b2 b1 b0 ibias en vdd vss vco_core
xcoil outp outn vss coil_pi
.ends vco

* -----------------------------------------------------------------------------
* Feedback divider, 32
* -----------------------------------------------------------------------------
* The second TSPC stage and the divide-by-4 are clocked through inverters, so
* their clocks sit low in reset and each first toggle comes half its clock
* period early (2 and 4 oscillator cycles). The first fb rising edge then
* follows rst by 26 oscillator cycles plus the chain latency. The 6 cycles
* taken off offset the release flop delay and the latency at the typical
* corner, and the slow and fast corners leave some of either.
.subckt divchain inp inn fb rst en vdd vss
xcml   inp inn d2p d2n en vdd vss cml_div2
xdiv4  d2p rst d4 vdd vss tspc_div2
xinv4  d4 vss vss vdd vdd d4b sky130_fd_sc_hd__inv_1
xdiv8  d4b rst d8 vdd vss tspc_div2
xinv8  d8 vss vss vdd vdd d8b sky130_fd_sc_hd__inv_1
xdiv32 d8b rst fb vdd vss div4
cw_d2n d2n vss 2f
cw_d4b d4b vss 1f
cw_d8b d8b vss 1f
.ends divchain

* -----------------------------------------------------------------------------
* Release retiming
* -----------------------------------------------------------------------------
* The logic changes rst_fb, preset and cp_en on a clk edge, a TSPC delay
* after a reference edge. Each is released on the next reference edge, so the
* loop closes a fixed flop delay after ref. Entering reset, preset or pump off
* is asynchronous, so a dead reference still holds the PFD clear and vctrl.
.subckt retime ref rst_fb preset cp_en rst_fb_r preset_r pfd_rst vdd vss
xirst  rst_fb vss vss vdd vdd rst_fb_n sky130_fd_sc_hd__inv_1
xipre  preset vss vss vdd vdd preset_n sky130_fd_sc_hd__inv_1
xrrst  ref rst_fb rst_fb_n vss vss vdd vdd rst_fb_r sky130_fd_sc_hd__dfstp_1
xrpre  ref preset preset_n vss vss vdd vdd preset_r sky130_fd_sc_hd__dfstp_1
xrcp   ref cp_en cp_en vss vss vdd vdd cp_en_r sky130_fd_sc_hd__dfrtp_1
* The pump's sources run whenever the loop is powered, so its dump and bias
* nodes have settled before the release. cp_en acts by holding the PFD clear:
* with up and dn low both currents go to the dump and out holds.
xrpfd  rst_fb_r cp_en_r vss vss vdd vdd pfd_rst sky130_fd_sc_hd__or2b_1
cw_rfb rst_fb_r vss 4f
cw_rpf pfd_rst vss 2f
.ends retime

* -----------------------------------------------------------------------------
* PLL
* -----------------------------------------------------------------------------
.subckt pll_top ref ck_p ck_n fb clk cnt_clk vctrl
+ b3 b2 b1 b0 code5 code4 code3 code2 code1 code0
+ preset rst_fb cp_en pwr_en icp1 icp0 vdd vss
xbias  pwr_en ib_cp ib_dac ib_vco ib_buf vdd vss bias
xpfd   ref fb pfd_rst up upb dn dnb vdd vss pfd
xcp    up upb dn dnb cp pwr_en icp1 icp0 ib_cp vdd vss cp
xlpf   cp int vctrl vss lpf
xdac   code5 code4 code3 code2 code1 code0 preset_r int ib_dac vdd vss dac
xvco   tankp tankn vctrl b3 b2 b1 b0 ib_vco pwr_en vdd vss vco
xdiv   tankp tankn fb rst_fb_r pwr_en vdd vss divchain
xbuf   tankp tankn ck_p ck_n ib_buf pwr_en vdd vss cml_buf
xcount fb rst_fb_r cnt_clk vdd vss div4
xret   ref rst_fb preset cp_en rst_fb_r preset_r pfd_rst vdd vss retime

* The reference divider has no reset and runs in standby too, because the
* sequencer that leaves standby runs on clk.
xclk   ref vss clk vdd vss tspc_div2

cw_tankp tankp vss 8f
cw_tankn tankn vss 8f
cw_fb    fb    vss 3f
cw_cp    cp    vss 4f
cw_int   int   vss 6f
cw_vctrl vctrl vss 5f
.ends pll_top
