* =============================================================================
* lpf.spice  Third-order passive loop filter
* =============================================================================
.subckt lpf cp int vctrl vss

* -----------------------------------------------------------------------------
* Zero: R1 and C1
* -----------------------------------------------------------------------------
* R1 is 14 k in four 3.5 k segments of the same width (1.41 um) as the pump
* reference resistor in the bias block, so Icp*R1 holds over the res corner.
xr1a cp  r1a vss sky130_fd_pr__res_high_po w=1.41 l=14.0
xr1b r1a r1b vss sky130_fd_pr__res_high_po w=1.41 l=14.0
xr1c r1b r1c vss sky130_fd_pr__res_high_po w=1.41 l=14.0
xr1d r1c int vss sky130_fd_pr__res_high_po w=1.41 l=14.0
xc1  int vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11   $ 20 pF

* -----------------------------------------------------------------------------
* Ripple poles: C2, R3 and C3
* -----------------------------------------------------------------------------
xc2  cp  vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1     $ 0.3 pF
xr3  cp  vctrl vss sky130_fd_pr__res_high_po w=1.41 l=11.8 $ 3 k
* C3 lies in the oscillator core, at the varactor wells: their well
* capacitance and the core's own MIM give 0.8 pF on vctrl (the model
* bench's varactor load), so none is drawn here.

* wire loads
cw_r1 r1b vss 4f
.ends lpf
