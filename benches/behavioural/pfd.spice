* =============================================================================
* pfd.spice  Kit-cell stand-in for the phase-frequency detector
* =============================================================================
.subckt pfd ref fb rst up upb dn dnb vdd vss
xfup  ref vdd clrb vss vss vdd vdd up sky130_fd_sc_hd__dfrtp_1
xfdn  fb  vdd clrb vss vss vdd vdd dn sky130_fd_sc_hd__dfrtp_1
xboth up dn vss vss vdd vdd both sky130_fd_sc_hd__and2_1
xd1   both vss vss vdd vdd d1 sky130_fd_sc_hd__buf_1
xd2   d1   vss vss vdd vdd d2 sky130_fd_sc_hd__buf_1
xclr  d2 rst vss vss vdd vdd clrb sky130_fd_sc_hd__nor2_1
xiu   up vss vss vdd vdd upb sky130_fd_sc_hd__inv_1
xid   dn vss vss vdd vdd dnb sky130_fd_sc_hd__inv_1
.ends pfd
